TheTrimLNA core supply current with vb1, vbc and vb5 from the bias cell and vb4 from the DAC at code 16
.include $ROOT/cells/bias_cgm.spice
.include $ROOT/cells/dac_id4.spice

* bias cell and DAC on their own supply, so that only the core's current is read
vbias bias 0 {vdd}
xbias bias 0 vbp vb1 vbc vb5 ibias bias_cgm
xdac bias 0 vbp vb4 0 0 0 0 bias bias 0 dac_id4

vload load 0 {vdd}
vfollower follower 0 {vdd}
xdut in out load 0 follower 0 vb1 vbc vb4 vb5 lna_core

.control
op
.include $ROOT/benches/include/core_current.inc
.endc
.end
