L-pad two-port for the S-parameter export
* Series 50 ohm then shunt 50 ohm at port 2, so S11 = 0.2, S22 = -0.2 and S21 = S12 = 0.4
vp1 p1 0 dc 0 ac 1 portnum=1 z0=50
vp2 p2 0 dc 0 ac 1 portnum=2 z0=50
rseries p1 p2 50
rshunt p2 0 50

.control
set num_threads=1
sp dec 20 10meg 30g
* wrs2p needs the reference resistance as a vector, which the sp analysis does not create
let Rbase = 50
wrs2p lpad_sparam.s2p
.endc
.end
