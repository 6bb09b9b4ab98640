Non-reciprocal two-port for the Touchstone column order
* Y11 = 10 mS, Y22 = 20 mS + j w 1 pF, Y21 = 30 mS, Y12 = 2 mS
vp1 p1 0 dc 0 ac 1 portnum=1 z0=50
vp2 p2 0 dc 0 ac 1 portnum=2 z0=50
r1 p1 0 100
r2 p2 0 50
c2 p2 0 1p
gforward p2 0 p1 0 30m
greverse p1 0 p2 0 2m

.control
set num_threads=1
sp lin 5 1g 5g
let Rbase = 50
wrs2p active_sparam.s2p
.endc
.end
