TheTrimLNA I_D4 DAC span: supply current at code 31 over code 0
* vbp from the bias cell's 80/1 um loop mirror at its 115 uA a branch, which each unit copies at 1/210
vbias bias 0 {vdd}
iref vbp 0 115u
xm_mirror vbp vbp bias bias sg13_lv_pmos w=80u l=1u ng=4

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
