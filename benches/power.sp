TheTrimLNA supply power with TEST low
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.save i(vdd)
.tran 10n 20u 0 10n
.control
run
.include $ROOT/benches/include/power.inc
.endc
.end
