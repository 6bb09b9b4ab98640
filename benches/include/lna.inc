* TheTrimLNA under test: supply, static control pins and the 150 fF load
.include $ROOT/cells/trimlna.spice

.param enable=1 select=0 supply_start=1 supply_ramp=1n
vdd vdd 0 dc {vdd} pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
xdut rf_in rf_out vdd 0 vdd 0 en_pf test clk rst_n atest_sel atest code0 code1 code2 code3 code4 cmp trimlna

c_load rf_out 0 150f
r_atest atest 0 10meg

* control pins through a tester's 1 kohm
ven en_source 0 {enable*vdd}
ren en_source en_pf 1k
vsel select_source 0 {select*vdd}
rsel select_source atest_sel 1k
