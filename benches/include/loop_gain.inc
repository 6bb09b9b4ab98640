* Loop gain across vbreak, which drives the gate side, as T = -v(control)/v(drive)
ac dec 40 1k 1g
let loop_gain = -v(control)/v(drive)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_real loop_imag
