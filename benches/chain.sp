TheTrimLNA whole chain: on-chip search, then two-tone IIP3 at the code found, in one transient
.include $ROOT/benches/include/lna.inc

* test falls once the search is done, and the tones start 0.5 us later
.param t_release=4.2u t_tones=4.7u
.include $ROOT/benches/include/sar.inc

* -30 dBm available per tone from 50 ohm
vtone1 tone1 0 dc 0 sin(0 20m 1.425g {t_tones})
vtone2 tone2 tone1 dc 0 sin(0 20m 1.575g {t_tones})
rrf tone2 rf_block 50
cblock rf_block rf_in 1n

* The search needs steps of nanoseconds and the tones steps of picoseconds. Every
* corner of this idle PWL is a breakpoint, and ngspice takes about five steps between
* two of them, so the step stays near 4 ps once the tones are on and the search keeps the coarse step.
vstep step_pace 0 pwl(0 0 20p 1 40p 0) r=0 td={t_tones}
rstep step_pace 0 1meg

.save v(rf_out) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let tone_stop = 4.76667u
print tone_stop
tran 5p $&tone_stop 4.72667u 2n
linearize v(rf_out)
wrdata chain.txt v(rf_out)
.endc
.end
