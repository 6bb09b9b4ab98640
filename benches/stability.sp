TheTrimLNA Rollett K between 50-ohm ports at a fixed code
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc

vport1 port1 0 dc 0 ac 1 portnum=1 z0=50
cblock port1 rf_in 1n
vport2 port2 0 dc 0 ac 1 portnum=2 z0=50
cblock_out port2 rf_out 1n

.control
sp dec 20 10meg 30g
let Rbase = 50
wrs2p stability.s2p
.endc
.end
