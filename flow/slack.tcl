read_liberty $::env(KOTRX_LIBERTY)
read_verilog $::env(KOTRX_NETLIST)
link_design kotrx_seq
read_spef $::env(KOTRX_SPEF)
set ::clock_tree_built 1
read_sdc $::env(KOTRX_SDC)
check_setup -verbose

set check $::env(KOTRX_CHECK)
report_checks -path_delay $check -format full_clock_expanded -digits 4
report_check_types -violators

# An empty timing graph reports an infinite slack.
set slack [worst_slack -$check]
if {abs($slack) > 1e6} {
  puts "Error: no constrained path"
  exit 1
}
puts "worst_slack [format %.4f $slack]"
