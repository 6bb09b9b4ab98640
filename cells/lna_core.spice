* TheTrimLNA core: cascoded input with a level-holding bleed, rppd load, degenerated source follower, current sink and positive-feedback device
.subckt lna_core in out vdd vss vdd_sf vss_pf vb1 vbc vb4 vb5 vbleed

* input and cascode
xm_input x in vss vss sg13_lv_nmos w=370u l=0.13u ng=74          ; 74 fingers of the bias loop's unit, gm1 RL near 4.6
xm_cascode out vbc x vss sg13_lv_nmos w=360u l=0.13u ng=72       ; 5 um fingers like M1, two fewer to trim the drain capacitance at out
xr_bias in vb1 vss rppd w=1u l=2.438u                            ; Rb 700 ohm, noise share 0.07; larger lets K fall below 1 near 25 MHz
xc_bias_bypass vb1 vss cap_cmim w=36.51u l=36.51u                ; 2 pF puts Rb's far end at RF ground
xc_cascode_bypass vbc vss cap_cmim w=36.51u l=36.51u             ; 2 pF holds the cascode gate at RF ground

* load
xr_load vdd out vss rppd w=40u l=10.486u                         ; RL 70 ohm, gm1 RL near 5; the loop holds its drop at vdd/3

* bleed into the cascode node, gate set by the level loop
xm_bleed x vbleed vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40       ; I_D1 less I_RL, up to 4.7 mA at ff 1.08 V 85 C, still saturated there
xc_bleed_gate vbleed vdd cap_cmim w=36.51u l=36.51u              ; 2 pF holds the bleed's gate to vdd at RF

* source follower, gate tied to vdd through Rg3
xc_follower out g3 cap_cmim w=36.51u l=36.51u                    ; Cg3 2 pF, bottom plate on the gate side, corner with Rg3 below 1 MHz
xr_follower_gate g3 vdd vss rhigh w=0.5u l=30u                   ; Rg3 97 kohm
xm_follower vdd_sf g3 s3 vss sg13_lv_nmos w=28.8u l=0.22u ng=16  ; gm/ID near 7, short for little gate capacitance at out, fb 0.4 V at 1.08 V
xr_follower_source s3 fb vss rppd w=12u l=1.093u                 ; 29.5 ohm makes M3 more linear than M4 with less temperature drift
xm_sink fb vb5 s5 vss sg13_lv_nmos w=100u l=0.5u ng=10           ; I_sink, ratioed to I_D4 from the same reference, gm/ID near 12
xr_sink s5 vss vss rppd w=4u l=1.271u                            ; 100 ohm degeneration, leaves the sink its margin at ss_hot
xc_sink_bypass vb5 vss cap_cmim w=36.51u l=36.51u                ; 2 pF keeps bias noise off fb
xc_feedback in fb cap_cmim w=77.46u l=77.46u                     ; Cfb 9 pF, bottom plate on fb, gm3/(w Cfb) under 0.3 at 0.4 GHz

* positive feedback from the output
xc_pf out g4 cap_cmim w=36.51u l=36.51u                          ; Cg4 2 pF, bottom plate on the gate side
xr_pf_gate g4 vb4 vss rhigh w=0.5u l=30u                         ; Rg4 97 kohm from the DAC reference
xm_pf fb g4 vss_pf vss sg13_lv_nmos w=27.6u l=0.354u ng=10       ; gm/ID near 10, W/L of the 20 um2 device at half its gate area, for less load on out
.ends lna_core
