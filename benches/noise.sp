TheTrimLNA noise figure at 1 GHz and over 0.4 to 3 GHz, source resistor at 290 K
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_block 50 temp=16.85
cblock rf_block rf_in 1n


.control
.include $ROOT/benches/include/search.inc

* measure with test low
* 0.4 to 3 GHz in 200 MHz steps, so that 1 GHz is the fourth point
noise v(rf_out) vrf lin 14 0.4g 3g
* a sweep leaves its totals plot current, with the spectra in the plot before it
setplot previous
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_curve_db = 10*log10(factor)
let nf_db = nf_curve_db[3]
print nf_db

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf_curve_db
.endc
.end
