* Least voltage gain from rf_in to rf_out over 0.4 to 3 GHz, from the ac sweep before it
* A dead output has no gain in dB, and a sweep short of the band fails the check,
* so neither prints a figure.
let gain_db = db(v(rf_out)/v(rf_in))
let gain_least = vecmin(gain_db)
let last = length(frequency)-1
if abs(frequency[0]/0.4e9-1) < 1e-9 & abs(frequency[last]/3e9-1) < 1e-9 & gain_least > -200 & gain_least-gain_least = 0
  let gain_min_db = gain_least
  print gain_min_db
else
  echo "gain: no finite gain over the whole of 0.4 to 3 GHz"
end
