TheTrimLNA core supply current with vb1, vbc and vb5 from the bias cell, vb4 from the DAC at code 16 and vbleed from the level loop
.include $ROOT/cells/bias_cgm.spice
.include $ROOT/cells/dac_id4.spice
.include $ROOT/cells/level_loop.spice

* bias cell, DAC and level loop on their own supply, so that only the core's current is read
vbias bias 0 {vdd}
xbias bias 0 vbp vb1 vbc vb5 ibias bias_cgm
xdac bias 0 vbp vb4 0 0 0 0 bias bias 0 dac_id4

vload load 0 {vdd}
vfollower follower 0 {vdd}
xlevel bias 0 vbp out vbleed level_loop
xdut in out load 0 follower 0 vb1 vbc vb4 vb5 vbleed lna_core

.control
op
.include $ROOT/benches/include/core_current.inc
.endc
.end
