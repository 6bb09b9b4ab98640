I_D4/I_D3 of 0.36 mA over 1 mA, which is 20 % under r0 = 0.45
.subckt branches rf_in rf_out vdd vss vdd_sf vss_pf
r_follower vdd_sf vss 1k
r_feedback vss_pf vss 1k
.ends branches

vfollower follower 0 1
vfeedback feedback 0 -0.36
xdut 0 0 0 0 follower feedback branches
.probe i(xdut,5) i(xdut,6)

.control
set num_threads=1
op
.include $ROOT/benches/include/held_ratio.inc
.endc
.end
