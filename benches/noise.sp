TheTrimLNA noise figure at 1 GHz and over 0.4 to 3 GHz, source resistor at 290 K
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_block 50
cblock rf_block rf_in 1n


.control
.include $ROOT/benches/include/search.inc

* measure with test low
.include $ROOT/benches/include/noise_figure.inc

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf_curve_db
.endc
.end
