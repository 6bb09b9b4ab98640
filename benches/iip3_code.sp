TheTrimLNA two-tone IIP3 at a given code, no search, I_D4 on and off
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

* pin is the available power per tone; the code comes from code.inc's parameter
.param pin=-30
.param tone_amplitude={sqrt(8*50*1e-3*10**(pin/10))}
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 1.425g)
vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 1.575g)
rrf tone2 rf_block 50
cblock rf_block rf_in 1n

* grid, step cap and stop as in the searched two-tone bench at -30 dBm tones
.param tone_step=20p tone_max_step=10p tone_stop=53.34n

* settings read back in the control block
vpin pin_level 0 {pin}
rpin pin_level 0 1meg
vcode code_level 0 {code}
rcode code_level 0 1meg
vstep step_level 0 {tone_step}
rstep step_level 0 1meg
vmaxstep max_step_level 0 {tone_max_step}
rmaxstep max_step_level 0 1meg
vstop stop_level 0 {tone_stop}
rstop stop_level 0 1meg

.save v(vdd) v(rf_out) v(pin_level) v(code_level) v(step_level) v(max_step_level) v(stop_level)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let pin_dbm = v(pin_level)
let forced_code = v(code_level)
let tone_step = v(step_level)
let tone_max_step = v(max_step_level)
let tone_stop = v(stop_level)

* kept in the constant plot, which every transient can read
setplot const
let pin_dbm = op1.pin_dbm
let forced_code = op1.forced_code
let tone_step = op1.tone_step
let tone_max_step = op1.tone_max_step
let tone_stop = op1.tone_stop
print pin_dbm
print forced_code
print tone_stop

* I_D4 on at the given code
tran $&tone_step $&tone_stop 0 $&tone_max_step
linearize v(rf_out)
wrdata iip3_on.txt v(rf_out)

* I_D4 off
let off_record = 1
print off_record
alterparam enable=0
reset
tran $&tone_step $&tone_stop 0 $&tone_max_step
linearize v(rf_out)
wrdata iip3_off.txt v(rf_out)
.endc
.end
