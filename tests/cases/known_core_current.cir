Core supply current of 1.2 mA in the input stage and 3 mA in the follower, 4.2 mA in all
vload load 0 1.2
vfollower follower 0 1.2
rload load 0 1k
rfollower follower 0 400

.control
set num_threads=1
op
.include $ROOT/benches/include/core_current.inc
.endc
.end
