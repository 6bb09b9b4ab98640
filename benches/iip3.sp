TheTrimLNA two-tone IIP3 at the searched code, I_D4 on and off
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

* pin is the available power per tone; held searches at 1.2 V and 27 C and holds the code;
* slope adds a record 5 dB lower for the IM3 slope
.param pin=-30 held=0 slope=0
.param tone_amplitude={sqrt(8*50*1e-3*10**(pin/10))}
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 1.425g)
vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 1.575g)
rrf tone2 rf_block 50
cblock rf_block rf_in 1n

* Every transient runs to tone_stop, is linearized on a grid of tone_step, and the last three
* 75 MHz periods are analysed. The simulator's own step is held to tone_max_step: with the
* cancellation at work and -30 dBm tones IM3 lies near 58 dB under the tones, and steps of up
* to 20 ps let the tolerance alone move the improvement at tt, code 16, from 4.76 to 6.22 dB,
* while 10 and 2.5 ps steps agree within 0.01 dB at tt and ff_cold (failure notes, two-tone
* step). With -20 dBm tones IM3 lies about 40 dB under them, and 20 ps steps agree with 10 ps
* within 0.04 dB in IIP3 and improvement and 0.005 dB/dB in slope at tt and ss_cold, so runs
* from -20 dBm up keep 20 ps. The 13.3 ns before the window are for settling, and half of
* that moves the improvement by up to 0.2 dB. The stop is a whole number of steps, so the
* linearized record ends on it.
.param tone_step=20p tone_stop=53.34n
.param tone_max_step={pin >= -20 ? 20p : 10p}

* settings read back in the control block
vpin pin_level 0 {pin}
rpin pin_level 0 1meg
vheld held_level 0 {held}
rheld held_level 0 1meg
vslope slope_level 0 {slope}
rslope slope_level 0 1meg
vstep step_level 0 {tone_step}
rstep step_level 0 1meg
vmaxstep max_step_level 0 {tone_max_step}
rmaxstep max_step_level 0 1meg
vstop stop_level 0 {tone_stop}
rstop stop_level 0 1meg

.save v(vdd) v(rf_out) v(xdut.decision) v(pin_level) v(held_level) v(slope_level)
.save v(step_level) v(max_step_level) v(stop_level)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let pin_dbm = v(pin_level)
let held = v(held_level)
let slope = v(slope_level)
let tone_step = v(step_level)
let tone_max_step = v(max_step_level)
let tone_stop = v(stop_level)

* the search keeps its vectors in the constant plot, so these move there too
setplot const
let pin_dbm = op1.pin_dbm
let held = op1.held
let slope = op1.slope
let tone_step = op1.tone_step
let tone_max_step = op1.tone_max_step
let tone_stop = op1.tone_stop
print pin_dbm
print tone_stop
if held > 0.5
  set search_vdd = 1.2
  set search_temp = 27
end
.include $ROOT/benches/include/search.inc

* two tones with test low, I_D4 on
tran $&tone_step $&tone_stop 0 $&tone_max_step
linearize v(rf_out)
wrdata iip3_on.txt v(rf_out)

if slope > 0.5
  let pin_low_dbm = pin_dbm - 5
  print pin_low_dbm
  alterparam pin = $&pin_low_dbm
  reset
  tran $&tone_step $&tone_stop 0 $&tone_max_step
  linearize v(rf_out)
  wrdata iip3_low.txt v(rf_out)
  alterparam pin = $&pin_dbm
end

* I_D4 off; a held code bears only on the figure with I_D4 on
if held < 0.5
  let off_record = 1
  print off_record
  alterparam enable=0
  reset
  tran $&tone_step $&tone_stop 0 $&tone_max_step
  linearize v(rf_out)
  wrdata iip3_off.txt v(rf_out)
end
.endc
.end
