Least gain of an RC low pass with its corner at 3/sqrt(3) GHz: -6.0206 dB at 3 GHz
vin rf_in 0 dc 0 ac 1
rfilter rf_in rf_out 1k
cfilter rf_out 0 {1/(2*3.14159265358979*1000*3e9/sqrt(3))}
.control
set num_threads=1
ac lin 105 0.4g 3g
.include $ROOT/benches/include/gain.inc
.endc
.end
