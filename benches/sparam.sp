TheTrimLNA input reflection at the searched code, 150 fF load
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

* Port 2 sits on its own 50-ohm resistor, so S11 is that of the input with
* only the 150 fF load on rf_out, as the next stage presents it.
vport1 port1 0 dc 0 ac 1 portnum=1 z0=50
cblock port1 rf_in 1n
vport2 port2 0 dc 0 ac 1 portnum=2 z0=50
rport2 port2 0 50


.control
.include $ROOT/benches/include/search.inc

* measure with test low
sp lin 105 0.4g 3g
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
