* TheTrimLNA level loop: holds RL's drop at vdd/3 by setting the gate of the core's bleed
.subckt level_loop vdd vss vbp out vbleed
xamplifier vdd vss vbp out control level_amplifier
xdrive vdd vss control vbleed bleed_drive
.ends level_loop

* compares out/2 with vdd/3; a rise at out lowers control
.subckt level_amplifier vdd vss vbp out control

* level from equal rhigh units, so that it is a ratio of vdd on every corner
xr_reference_top_a vdd reference_mid vss rhigh w=0.5u l=33.7u        ; 100 kohm unit, 4 uA at 1.2 V
xr_reference_top_b reference_mid reference vss rhigh w=0.5u l=33.7u
xr_reference_bottom reference vss vss rhigh w=0.5u l=33.7u           ; reference at vdd/3
xr_sense_top out sense vss rhigh w=0.5u l=33.7u                      ; sense at out/2, 4 uA off out
xr_sense_bottom sense vss vss rhigh w=0.5u l=33.7u
xc_sense sense vss cap_cmim w=10u l=10u                              ; 0.15 pF on 50 kohm, a pole near 20 MHz keeps the RF swing off the pair

* PMOS pair, as both inputs sit near 0.4 V
xm_tail tail vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1                 ; 1/40 of the bias loop current
xm_pair_reference mirror reference tail vdd sg13_lv_pmos w=10u l=1u ng=2   ; long, for offset well under the 20 mV of level it would move
xm_pair_sense control sense tail vdd sg13_lv_pmos w=10u l=1u ng=2
xm_mirror_diode mirror mirror vss vss sg13_lv_nmos w=4u l=2u ng=1    ; long, low gm, so the pair sets the gain
xm_mirror_out control mirror vss vss sg13_lv_nmos w=4u l=2u ng=1
xc_compensation control vss cap_cmim w=51.6u l=51.6u                 ; 4 pF, dominant pole well under the 10 MHz where K is judged
.ends level_amplifier

* a diode that the core's 200 um bleed mirrors 100 to 1
.subckt bleed_drive vdd vss control vbleed
xm_drive vbleed control vss vss sg13_lv_nmos w=16u l=1u ng=2         ; up to 55 uA at the largest bleed; no degeneration, as vbleed falls near 0.1 V at ss, 1.08 V, 85 C
xm_bleed_diode vbleed vbleed vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1   ; 1/100 of the bleed's width at its length
.ends bleed_drive
