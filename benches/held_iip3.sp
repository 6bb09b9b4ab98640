TheTrimLNA two-tone IIP3 with the code searched at 1.2 V and 27 C, then held
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

* -30 dBm available per tone from 50 ohm
vtone1 tone1 0 dc 0 sin(0 20m 1.425g)
vtone2 tone2 tone1 dc 0 sin(0 20m 1.575g)
rrf tone2 rf_block 50
cblock rf_block rf_in 1n

.save v(vdd) v(rf_out) v(xdut.decision)

.control
set search_vdd = 1.2
set search_temp = 27
set wr_singlescale
set wr_vecnames
set numdgt=12
.include $ROOT/benches/include/search.inc

* two tones at the run's own supply and temperature, code held
tran 5p 53.333n 0 5p
linearize v(rf_out)
wrdata held_iip3.txt v(rf_out)
.endc
.end
