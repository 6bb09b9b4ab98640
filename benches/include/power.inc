* Supply power of the vdd source over 15 to 20 us
* A record that stops early averages to zero, so its end is checked.
meas tran supply_current avg i(vdd) from=15u to=20u
let record_end = time[length(time)-1]
if record_end >= 20u-1p & supply_current < 0
  let power_mw = -supply_current*@vdd[dc]*1000
  print power_mw
else
  echo "power: the record stops before 20 us or vdd delivers no current"
end
