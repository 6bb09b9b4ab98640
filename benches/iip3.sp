TheTrimLNA two-tone IIP3 at the searched code, I_D4 on and off
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

* -30 dBm available per tone from 50 ohm
vtone1 tone1 0 dc 0 sin(0 20m 1.425g)
vtone2 tone2 tone1 dc 0 sin(0 20m 1.575g)
rrf tone2 rf_block 50
cblock rf_block rf_in 1n

.save v(vdd) v(rf_out) v(xdut.decision)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
.include $ROOT/benches/include/search.inc

* two tones with test low, I_D4 on, then off
tran 5p 53.333n 0 5p
linearize v(rf_out)
wrdata iip3_on.txt v(rf_out)
alterparam enable=0
reset
tran 5p 53.333n 0 5p
linearize v(rf_out)
wrdata iip3_off.txt v(rf_out)
.endc
.end
