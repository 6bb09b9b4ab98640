* Supply current of the sensing blocks over 1 to 3 us, from their probed pins
* A record that stops early averages to zero, so its end is checked.
meas tran replica_a avg xreplica:vdd#branch from=1u to=3u
meas tran comparator_a avg xcomparator:vdd#branch from=1u to=3u
meas tran comparator_bias_a avg xcomparator:ibias#branch from=1u to=3u
meas tran flip_flop_a avg xsample:vdd#branch from=1u to=3u
meas tran mux_a avg xmux:vdd#branch from=1u to=3u
let record_end = time[length(time)-1]
if record_end >= 3u-1p
  let current_ua = 1e6*(abs(replica_a)+abs(comparator_a)+abs(comparator_bias_a)+abs(flip_flop_a)+abs(mux_a))
  print current_ua
else
  echo "standby: the record stops before 3 us"
end
