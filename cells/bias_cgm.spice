* TheTrimLNA bias: constant-gm loop of M1 fingers, with references for the input, cascode, sink and comparator
.subckt bias_cgm vdd vss vbp vb1 vbc vb5 ibias

* constant-gm loop, cascoded so that both devices sit at M1's drain voltage
xm_unit_cascode vbn vbc unit_drain vss sg13_lv_nmos w=5u l=0.13u ng=1    ; one M2 finger
xm_unit unit_drain vbn vss vss sg13_lv_nmos w=5u l=0.13u ng=1            ; one M1 finger, so gm1 is 74 times its gm
xm_wide_cascode vbp vbc wide_drain vss sg13_lv_nmos w=20u l=0.13u ng=4
xm_wide wide_drain vbn wide_source vss sg13_lv_nmos w=20u l=0.13u ng=4   ; K = 4
xr_ref wide_source vss vss rppd w=2u l=6.442u                            ; 870 ohm rppd like RL, so gm1 RL holds over process
xm_mirror_a vbp vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=4                 ; gm/ID near 15 keeps Vsg low at 1.08 V
xm_mirror_b vbn vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=4

* start-up
xm_start_pull start vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1           ; weak pull-up, well under 1 uA
xm_start_sense start vbc vss vss sg13_lv_nmos w=2u l=0.5u ng=1           ; holds start low once vbc, and with it the cascodes, is up
xm_start_kick vbp start vss vss sg13_lv_nmos w=1u l=0.5u ng=1            ; pulls vbp down while the loop is off

* vbc feed: a copy of a quarter of the loop current, turned round twice so that the
* source of vbc runs in weak inversion and keeps its margin at 1.08 V and 85 C
xm_feed_copy feed_n vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=1             ; a quarter of the loop current
xm_feed_diode feed_n feed_n vss vss sg13_lv_nmos w=4u l=2u ng=1
xm_feed_mirror feed_p feed_n vss vss sg13_lv_nmos w=4u l=2u ng=1
xm_feed_p feed_p feed_p vdd vdd sg13_lv_pmos w=160u l=1u ng=8             ; weak inversion, Vsg well under vbp's
xm_vbc_source vbc feed_p vdd vdd sg13_lv_pmos w=160u l=1u ng=8           ; Vdsat near 4 kT/q

* vbc from a diode at M2's density on an rppd, so x tracks Vdsat
xm_vbc_diode vbc vbc vbc_source vss sg13_lv_nmos w=1.225u l=0.13u ng=1   ; M2's density at a quarter of the unit current
xr_vbc vbc_source vss vss rppd w=0.5u l=15.08u                           ; 7.9 kohm: x near 0.23 V at ss_cold, the most of the vbc feed's and M1's margins (r_vbc sweep, make margins)

* vb1 from a cascoded two-finger copy of M1 and M2
xm_vb1_source vb1 vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=8              ; twice the unit current charges the external block in a few us
xm_vb1_cascode vb1 vbc vb1_drain vss sg13_lv_nmos w=9.8u l=0.13u ng=2
xm_vb1_diode vb1_drain vb1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* vb5 from one finger of the sink on ten times its degeneration
xm_vb5_source vb5 vbp vdd vdd sg13_lv_pmos w=40.5u l=1u ng=10            ; I_sink / 10
xm_vb5_diode vb5 vb5 vb5_source vss sg13_lv_nmos w=10u l=0.5u ng=1
xr_vb5 vb5_source vss vss rppd w=1u l=3.598u                             ; 1 kohm

* comparator tail reference
xm_comparator_source ibias vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1       ; 10 uA, off by itself while the comparator is gated
.ends bias_cgm
