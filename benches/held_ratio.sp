TheTrimLNA I_D4/I_D3 with the code searched at 1.2 V and 27 C, then held
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc
.probe i(xdut,5) i(xdut,6)

vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.control
set search_vdd = 1.2
set search_temp = 27
.include $ROOT/benches/include/search.inc

* the run's own supply and temperature, code held
op
.include $ROOT/benches/include/held_ratio.inc
.endc
.end
