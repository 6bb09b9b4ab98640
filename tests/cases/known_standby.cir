Sensing-block currents of 100, 20, 30, 50 and 7 nA with mixed signs, which sum to 0.207 uA
.subckt replica_load vdd
r_load vdd 0 12meg
.ends replica_load
.subckt comparator_load a b c ibias e vdd
r_load vdd 0 60meg
r_bias ibias 0 40meg
.ends comparator_load
.subckt flip_flop_load a b c d e vdd
r_load vdd 0 24meg
.ends flip_flop_load
.subckt mux_load a b c d e vdd
r_load vdd 0 {1.2/7n}
.ends mux_load

vpositive positive 0 1.2
vnegative negative 0 -1.2
xreplica positive replica_load
xcomparator 0 0 0 negative 0 positive comparator_load
xsample 0 0 0 0 0 positive flip_flop_load
xmux 0 0 0 0 0 negative mux_load
.probe i(xreplica,1) i(xcomparator,4) i(xcomparator,6) i(xsample,6) i(xmux,6)

.save xreplica:vdd#branch xcomparator:vdd#branch xcomparator:ibias#branch xsample:vdd#branch xmux:vdd#branch
.tran 1n 3u 0 2n
.control
set num_threads=1
run
.include $ROOT/benches/include/standby.inc
.endc
.end
