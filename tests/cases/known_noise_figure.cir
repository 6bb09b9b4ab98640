Noise figure of a 50-ohm source into a series 3.1831 pF and a 50-ohm shunt, both resistors at 290 K
* The capacitor's 50 ohm at 1 GHz gives F = 1 + |50 - j50|^2/(50*50) = 3, which is 4.7712 dB.
* The neighbouring points are 5.52 dB at 0.8 GHz and 4.31 dB at 1.2 GHz.
* The measurement holds rrf at 290 K itself, and the shunt is set there through dtemp.
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_series 50
cseries rf_series rf_out 3.1831p
rshunt rf_out 0 50 dtemp=-10.15

.control
set num_threads=1
.include $ROOT/benches/include/noise_figure.inc
.endc
.end
