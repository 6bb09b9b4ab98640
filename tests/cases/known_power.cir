Supply power of 1 kohm across 1.2 V, which is 1.44 mW
.param vdd=1.2
vdd vdd 0 {vdd}
rload vdd 0 1k

.save i(vdd)
.tran 10n 20u 0 10n
.control
set num_threads=1
run
.include $ROOT/benches/include/power.inc
.endc
.end
