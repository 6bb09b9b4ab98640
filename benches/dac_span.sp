TheTrimLNA I_D4 DAC span: supply current at code 31 over code 0
.include $ROOT/cells/bias_cgm.spice

* vbp from the bias cell on its own supply, so that only the DACs' currents are read
vbias bias 0 {vdd}
xbias bias 0 vbp vb1 vbc vb5 ibias bias_cgm

* en_pf high, test low; each DAC has its own supply to read
vzero supply_zero 0 {vdd}
vfull supply_full 0 {vdd}
xdac_zero supply_zero 0 vbp vb4_zero 0 0 0 0 0 bias 0 dac_id4
xdac_full supply_full 0 vbp vb4_full bias bias bias bias bias bias 0 dac_id4

.control
op
.include $ROOT/benches/include/dac_span.inc
.endc
.end
