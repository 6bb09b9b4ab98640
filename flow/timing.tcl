# Worst slack of the routed trim_sar at one Liberty corner, run by benches/flow.sh
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# The SPEF is read on both sides of the SDC, so that the reference register is
# chosen with wire delays and set_load reaches the annotated nets.
set ::clock_tree_built 1
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# A slack that leaves out unclocked or unconstrained paths is no figure
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  puts stderr $problems
  puts stderr "timing: check_setup is not clean"
  exit 1
}
report_parasitic_annotation -report_unannotated

set side [dict get {setup max hold min} $::env(TIMING_CHECK)]
report_checks -path_delay $side -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
if { abs($slack) > 1e3 } {
  puts stderr "timing: no constrained $::env(TIMING_CHECK) path"
  exit 1
}
puts "worst_slack_ns = [format %.4f $slack]"
