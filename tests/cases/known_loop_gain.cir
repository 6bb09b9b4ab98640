Two-pole loop of 60 dB with poles at 10 kHz and 5 MHz: crossover 6.2481 MHz, phase margin 38.76 degrees
vbreak drive control dc 0 ac 1

* inverting stage, gain 10, pole at 5 MHz
g_first first 0 drive 0 10m
r_first first 0 1k
c_first first 0 31.830989e-12

* stage of gain 100, pole at 10 kHz
g_second 0 control first 0 1m
r_second control 0 100k
c_second control 0 159.15494e-12

.control
set num_threads=1
op
.include $ROOT/benches/include/loop_gain.inc
.endc
.end
