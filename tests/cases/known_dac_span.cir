DAC span of 1.5 mA at code 31 over 1 mA at code 0
vzero supply_zero 0 1.2
vfull supply_full 0 1.2
rzero supply_zero 0 1.2k
rfull supply_full 0 800

.control
set num_threads=1
op
.include $ROOT/benches/include/dac_span.inc
.endc
.end
