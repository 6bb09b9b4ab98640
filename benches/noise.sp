TheTrimLNA noise figure at 1 GHz, source resistor at 290 K
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_block 50 temp=16.85
cblock rf_block rf_in 1n


.control
.include $ROOT/benches/include/search.inc

* measure with test low
noise v(rf_out) vrf lin 1 1g 1g
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(factor)
print nf_db
.endc
.end
