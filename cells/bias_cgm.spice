* TheTrimLNA constant-gm bias with start-up, mirrors for vb1 and vbc
.subckt bias_cgm vdd vss vbp vb1 vbc ibias

* constant-gm core
xm_ref_diode vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1        ; unit device of the gm loop
xm_ref_wide_a vbp vbn ns vss sg13_lv_nmos w=4u l=1u ng=1        ; four units give K = 4
xm_ref_wide_b vbp vbn ns vss sg13_lv_nmos w=4u l=1u ng=1
xm_ref_wide_c vbp vbn ns vss sg13_lv_nmos w=4u l=1u ng=1
xm_ref_wide_d vbp vbn ns vss sg13_lv_nmos w=4u l=1u ng=1
xr_ref ns vss vss rppd w=1u l=8u                              ; 2.1 kohm for 64 uA, rppd so that gm1 RL tracks the load
xm_mirror_a vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1         ; 1:1 PMOS mirror, L 1 um for output resistance
xm_mirror_b vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* start-up
xm_start_pull su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1      ; weak pull-up, well under 1 uA
xm_start_sense su vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1      ; holds su low once vbn is up
xm_start_kick vbp su vss vss sg13_lv_nmos w=1u l=0.5u ng=1       ; pulls vbp down while the loop is off

* vb1 from a scaled input device
xm_vb1_source vb1 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8       ; 5 x the reference, 320 uA so the external 1 nF block charges within a few us
xm_vb1_diode vb1 vb1 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=4   ; 1/25 of M1 at the same density

* vbc from a diode plus a resistor
xm_vbc_source vbc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1         ; half the reference current
xm_vbc_diode vbc vbc nc vss sg13_lv_nmos w=2.8u l=0.13u ng=1
xr_vbc nc vss vss rppd w=0.5u l=30u                             ; lifts vbc so x sits near 0.35 V

* comparator tail reference
xm_comparator_source ibias vbp vdd vdd sg13_lv_pmos w=1.25u l=1u ng=1 ; 10 uA, off by itself while the comparator is gated
.ends bias_cgm
