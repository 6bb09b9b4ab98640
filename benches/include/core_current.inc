* Core supply current from vload (input stage) and vfollower (M3's drain), after an op
if i(vload) < 0 & i(vfollower) < 0
  let current_ma = -(i(vload)+i(vfollower))*1000
  let input_ma = -i(vload)*1000
  let follower_ma = -i(vfollower)*1000
  print current_ma input_ma follower_ma
else
  echo "core_current: a core supply delivers no current"
end
