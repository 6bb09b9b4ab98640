* TheTrimLNA core: cascoded input, tapped rppd load, source-follower and positive-feedback devices
.subckt lna_core in out vdd vss vdd_sf vss_pf vb1 vbc vb4

* input and cascode
xm_input x in vss vss sg13_lv_nmos w=280u l=0.13u ng=28   ; gm/ID 9 at 9 mA, gm1 81 mS for A = 4
xm_cascode out vbc x vss sg13_lv_nmos w=280u l=0.13u ng=28 ; same density as M1, keeps x near 0.3 V
xr_bias in vb1 vss rppd w=2u l=3.6u                         ; Rb 500 ohm, noise share 0.1
xc_bias_bypass vb1 vss cap_cmim w=36u l=36u                 ; 2 pF puts Rb's far end at RF ground
xc_cascode_bypass vbc vss cap_cmim w=36u l=36u              ; 2 pF holds the cascode gate at RF ground

* load, tap at k = RL1/RL = 0.75
xr_load_top vdd tap vss rppd w=40u l=5.5u                   ; RL1 37.5 ohm, 9 mA over 40 um of width
xr_load_bottom tap out vss rppd w=40u l=1.65u               ; RL2 12.5 ohm, RL 50 ohm drops 0.45 V

* source follower
xc_follower out g3 cap_cmim w=36u l=36u                     ; Cg3 2 pF, corner with Rg3 below 1 MHz
xr_follower_gate g3 vdd vss rhigh w=0.5u l=30u              ; Rg3 97 kohm ties the gate to vdd
xm_follower vdd_sf g3 fb vss sg13_lv_nmos w=10u l=0.13u ng=2 ; about 2 mA with M4 on, sets fb near 0.25 V
xr_sink fb vss vss rppd w=4u l=5.1u                          ; Rsink 350 ohm, quieter than a saturated sink
xc_feedback fb in cap_cmim w=77u l=77u                       ; Cfb 9 pF, gm3/(w Cfb) under 0.3 at 0.4 GHz

* positive feedback
xc_pf tap g4 cap_cmim w=36u l=36u                            ; Cg4 2 pF from the load tap
xr_pf_gate g4 vb4 vss rhigh w=0.5u l=30u                     ; Rg4 97 kohm from the DAC reference
xm_pf fb g4 vss_pf vss sg13_lv_nmos w=60u l=0.5u ng=6         ; 1.2 mA at the IIP3 peak (I_D4/I_D3 0.64), L 0.5 um for matching

* wire loads
c_wire_in in vss 20f
c_wire_out out vss 20f
c_wire_fb fb vss 15f
c_wire_tap tap vss 10f
.ends lna_core
