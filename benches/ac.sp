TheTrimLNA voltage gain, input pin to output, at the searched code
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.save v(vdd) v(rf_in) v(rf_out) v(xdut.decision)

.control

.include $ROOT/benches/include/search.inc

* measure with test low
ac lin 105 0.4g 3g
.include $ROOT/benches/include/gain.inc

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain_db
.endc
.end
