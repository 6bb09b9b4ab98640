Two tones through ideal cubic amplifiers for the IIP3 post
* Each tone is 11.2468 mV open circuit from 50 ohm, which is -35 dBm available.
* The matched input node sees half of it. Both stages have a1 = 3, so a3 = -100
* puts IIP3 at 0.2 V on the input node (-3.979 dBm available) and a3 = -400 at 0.1 V
* (-9.999 dBm available).
vtone1 src1 0 dc 0 sin(0 11.2468m 1.425g)
vtone2 src src1 dc 0 sin(0 11.2468m 1.575g)
rsource src in 50
rinput in 0 50
bon on 0 v = 3 * v(in) - 100 * v(in) * v(in) * v(in)
boff off 0 v = 3 * v(in) - 400 * v(in) * v(in) * v(in)
rloadon on 0 50
rloadoff off 0 50

.control
set num_threads=1
* The default reltol leaves Newton errors close to the level of the IM3 products
option reltol=1e-4
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 80n 0 10p
linearize v(on) v(off)
wrdata cubic_on.txt v(on)
wrdata cubic_off.txt v(off)
.endc
.end
