* I_D4/I_D3 against r0 = 0.45 from the probed supply pins of xdut, after an op
* I_D3 flows into vdd_sf and I_D4 out of vss_pf; either one missing leaves no figure.
let follower_current = xdut:vdd_sf#branch
let feedback_current = xdut:vss_pf#branch
if follower_current > 0 & feedback_current < 0
  let r0 = 0.45
  let ratio = -feedback_current/follower_current
  let ratio_error_pct = 100*abs(ratio/r0-1)
  print ratio ratio_error_pct
else
  echo "held_ratio: I_D3 or I_D4 does not flow"
end
