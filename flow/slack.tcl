# WORST SLACK AT EACH CORNER
# Both corners are loaded in one session with the flow's own SPEF on each.
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(FLOW_SPEF)
read_spef -corner fast $::env(FLOW_SPEF)

foreach corner {slow fast} {
  puts "slack $corner setup [format %.4f [worst_slack -max -corner $corner]]"
  puts "slack $corner hold [format %.4f [worst_slack -min -corner $corner]]"
}
puts "endpoints [sta::endpoint_count]"
