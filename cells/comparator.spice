* Trim comparator: five-transistor OTA, mirror gain stage and NOR output with test gating
*
* Offset sigma from the kit's mismatch values (delvto per device 3.9 mV um NMOS, 2.2 mV um PMOS)
*   input pair          3.9 mV um * sqrt(2) / sqrt(118.8 um2)                      0.51 mV
*   mirror load         2.2 mV um * sqrt(2) / sqrt(100 um2) * gm/ID 25.7 / 14.4     0.55 mV
*   load length         2 nm * sqrt(2) / 1 um / gm/ID 14.4 * 25.7 / 14.4           0.20 mV
*   gain stage          2.0 mV at stage1 over a stage-1 gain of 12                  0.16 mV
*   pair current factor, width and length                                          0.06 mV
*   total                                                                           0.80 mV
.subckt comparator inp inn out ibias test vdd vss

* bias diode and tail
xm_bias ibias ibias bias_s vss sg13_lv_nmos w=16u l=2u ng=2        ; gm/ID 14 to 20 at 10 uA, ibias under 0.35 V leaves the bias PMOS 0.7 V
xm_bias_sw bias_s test vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; minimum length leaks least when off, 6 to 11 mV at 10 uA
xm_tail tail ibias tail_s vss sg13_lv_nmos w=16u l=2u ng=2         ; 1:1 with the diode, 10 to 13 uA as the tail Vds rises, Vdsat 0.14 V
xm_tail_sw tail_s test vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; same drop as the bias switch

* input pair, diode side on inp
xm_inp mirror inp tail vss sg13_lv_nmos w=18u l=6.6u ng=2          ; WL 119 um2 for 0.51 mV, gm/ID 14 lifts Vgs to 0.35 V for drain headroom
xm_inn stage1 inn tail vss sg13_lv_nmos w=18u l=6.6u ng=2          ; matched to xm_inp, Vds 0.13 V or more, about Vdsat, at vdd - 0.15 V

* mirror load
xm_load_diode mirror mirror vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; gm/ID 26 holds Vsg near 0.34 V, WL 100 um2 for 0.55 mV
xm_load_out stage1 mirror vdd vdd sg13_lv_pmos w=100u l=1u ng=10   ; matched to the diode
xm_damp mirror vss stage1 vdd sg13_lv_pmos w=0.3u l=8u ng=1        ; triode, 0.3 to 1 Mohm, stage-1 gain 19 to 28 dB for a fast recovery

* The OTA output cannot fall below the tail node, which reaches 0.85 V at the top of the common-mode
* range, so a mirror stage and a NOR follow it. The stage compares stage1 with mirror, which keeps
* the trip point at stage1 = mirror without a ratioed bias current.

* mirror gain stage
xm_sense_ref sense_ref mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; load density, 0.38 uA, small Miller load on stage1
xm_sense stage2 stage1 vdd vdd sg13_lv_pmos w=6u l=1u ng=1         ; matched to xm_sense_ref
xm_sink_diode sense_ref sense_ref vss vss sg13_lv_nmos w=0.3u l=6u ng=1 ; gm/ID 9 for low current mismatch, 1.4 mV at stage1
xm_sink stage2 sense_ref vss vss sg13_lv_nmos w=0.3u l=6u ng=1     ; matched to xm_sink_diode

* output NOR with test_n
xm_nor_stage2 nor_mid stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic, minimum length
xm_nor_test out test_n nor_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; off with test low, so out has no path to vdd
xm_nor_pull out stage2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; logic, minimum length
xm_clamp out test_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; out to vss with test low

* test inverter and idle state
xm_inv_p test_n test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; logic, minimum length
xm_inv_n test_n test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; logic, minimum length
xm_pull_stage1 stage1 test vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds stage1, and mirror through xm_damp, at vdd
.ends comparator
