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
let r0 = 0.45
let ratio = abs(xdut:vss_pf#branch/xdut:vdd_sf#branch)
let ratio_error_pct = 100*abs(ratio/r0-1)
print ratio ratio_error_pct
.endc
.end
