TheTrimLNA bias start-up from a supply ramp of 100 ns and of 100 us
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.save v(vdd) i(vdd) v(rf_out) v(xdut.vbleed)

.control
set wr_singlescale
set wr_vecnames
alterparam supply_start=0
alterparam supply_ramp=100n
reset
tran 10n 40u 0 20n
wrdata startup_fast.txt v(vdd) i(vdd) v(rf_out) v(xdut.vbleed)
alterparam supply_ramp=100u
reset
tran 50n 140u 0 100n
wrdata startup_slow.txt v(vdd) i(vdd) v(rf_out) v(xdut.vbleed)
.endc
.end
