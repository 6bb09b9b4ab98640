* Trim search figures from the deck's transient: I_D4/I_D3 error at the nominal code and after the search, cycles, code
* The deck saves v(vdd), v(clk), v(test), v(done), the code lines, and the top cell's
* supply-pin probes xdut:vdd_sf#branch (I_D3, into the pin) and xdut:vss_pf#branch (I_D4, out of it).
.control
let r0 = 0.45
let current_floor = 1e-6

* A failed meas leaves no vector in the run's plot, so these values in the constant
* plot stand in for it and the checks below refuse them.
let t_clock_second = -1
let t_clock_third = -1
let t_test_high = -1
let t_done = -1
let t_first_trial = -1
let sf_untrimmed = 0
let pf_untrimmed = 0
let sf_trimmed = 0
let pf_trimmed = 0
let code4_level = -1
let code3_level = -1
let code2_level = -1
let code1_level = -1
let code0_level = -1
let valid = 1

run
let vmid = v(vdd)[0]/2

* clock period, test rising and done rising
meas tran t_clock_second when v(clk)=$&vmid rise=2
meas tran t_clock_third when v(clk)=$&vmid rise=3
meas tran t_test_high when v(test)=$&vmid rise=1
meas tran t_done when v(done)=$&vmid rise=1
if t_clock_second lt 0 or t_clock_third lt 0 or t_test_high lt 0 or t_done lt 0
  echo "trim: no clock, test or done edge"
  let valid = 0
  let t_done = 0
  let t_test_high = 0
end
let period = t_clock_third - t_clock_second
if period le 0
  let period = 1
end

* The nominal code with test high, up to the bit 3 trial, which always raises code3.
* Before test rises the DAC is still leaving the state that the operating point found
* with the logic's outputs not yet driven.
meas tran t_first_trial when v(code3)=$&vmid rise=1 td=$&t_test_high
if t_first_trial lt 0
  echo "trim: no bit 3 trial"
  let valid = 0
  let t_first_trial = t_test_high + 4*period
end
let t_untrimmed_from = t_first_trial - 3.5*period
let t_untrimmed_to = t_first_trial - 0.5*period
meas tran sf_untrimmed avg xdut:vdd_sf#branch from=$&t_untrimmed_from to=$&t_untrimmed_to
meas tran pf_untrimmed avg xdut:vss_pf#branch from=$&t_untrimmed_from to=$&t_untrimmed_to

* final code with test still high, three whole cycles ending half a cycle before done
let t_trimmed_from = t_done - 3.5*period
let t_trimmed_to = t_done - 0.5*period
meas tran sf_trimmed avg xdut:vdd_sf#branch from=$&t_trimmed_from to=$&t_trimmed_to
meas tran pf_trimmed avg xdut:vss_pf#branch from=$&t_trimmed_from to=$&t_trimmed_to

* code lines as done rises, MSB on code4
meas tran code4_level find v(code4) at=$&t_done
meas tran code3_level find v(code3) at=$&t_done
meas tran code2_level find v(code2) at=$&t_done
meas tran code1_level find v(code1) at=$&t_done
meas tran code0_level find v(code0) at=$&t_done

* I_D3 flows into vdd_sf and I_D4 out of vss_pf; either the other way is no ratio
if sf_untrimmed lt current_floor or -pf_untrimmed lt current_floor or sf_trimmed lt current_floor or -pf_trimmed lt current_floor
  echo "trim: a branch current is missing or reversed"
  let valid = 0
  let sf_untrimmed = 1
  let sf_trimmed = 1
end

* every code line at a rail
let code_low = 0.2*v(vdd)[0]
let code_high = 0.8*v(vdd)[0]
let rails = (code4_level lt code_low or code4_level gt code_high)
let rails = rails and (code3_level lt code_low or code3_level gt code_high)
let rails = rails and (code2_level lt code_low or code2_level gt code_high)
let rails = rails and (code1_level lt code_low or code1_level gt code_high)
let rails = rails and (code0_level lt code_low or code0_level gt code_high)
if rails = 0
  echo "trim: a code line is between the rails as done rises"
  let valid = 0
end

let untrimmed_error_pct = 100*abs(-pf_untrimmed/sf_untrimmed/r0 - 1)
let ratio_error_pct = 100*abs(-pf_trimmed/sf_trimmed/r0 - 1)
let cycles = floor((t_done - t_test_high)/period + 0.5)
let code = 16*(code4_level gt vmid) + 8*(code3_level gt vmid) + 4*(code2_level gt vmid) + 2*(code1_level gt vmid) + (code0_level gt vmid)
if valid
  echo "untrimmed_error_pct = $&untrimmed_error_pct"
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "cycles = $&cycles"
  echo "code = $&code"
end
.endc
