Two tones through an ideal cubic amplifier, written as the iip3 deck writes its records
* Each tone is 11.2468 mV open circuit from 50 ohm, which is -35 dBm available, and the
* matched input node sees half of it. With a1 = 3, a3 = -100 puts IIP3 at 0.2 V on the
* input node (-3.979 dBm available) and a3 = -400 at 0.1 V (-9.999 dBm available).
.param a3=-100
vtone1 src1 0 dc 0 sin(0 11.2468m 1.425g)
vtone2 src src1 dc 0 sin(0 11.2468m 1.575g)
rsource src in 50
rinput in 0 50
bamp rf_out 0 v = 3 * v(in) + a3 * v(in) * v(in) * v(in)
rload rf_out 0 50
.save v(rf_out)

.control
set num_threads=1
* The default reltol leaves Newton errors close to the level of the IM3 products
option reltol=1e-4
set wr_singlescale
set wr_vecnames
set numdgt=12
let pin_dbm = -35
let tone_stop = 80n
print pin_dbm
print tone_stop
tran 10p $&tone_stop 0 10p
linearize v(rf_out)
wrdata cubic_on.txt v(rf_out)
let off_record = 1
print off_record
alterparam a3 = -400
reset
tran 10p $&tone_stop 0 10p
linearize v(rf_out)
wrdata cubic_off.txt v(rf_out)
.endc
.end
