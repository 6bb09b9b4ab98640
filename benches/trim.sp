TheTrimLNA on-chip I_D4 search with the SAR logic in d_cosim, 10 MHz clock
.include $ROOT/benches/include/lna.inc

.param t_release=4.5u
.probe i(xdut,5) i(xdut,6)

* quiet input
vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.include $ROOT/benches/include/sar.inc

.save v(vdd) v(clk) v(done) v(test) v(code0) v(code1) v(code2) v(code3) v(code4) xdut:vdd_sf#branch xdut:vss_pf#branch

* Done rises 37 cycles after test, about 3.95 us, and the run stops just after it,
* since every figure is read by then. Steps are set by the clock edges; a 5 ns cap carries
* the mismatch sample whose step collapsed at 10 ns as the sampling flip-flop met a slow
* decision, at about the same run time (failure notes, Trim run stopped at a slow decision).
.tran 1n 4u 0 5n

.include $ROOT/benches/include/trim_measure.inc
.end
