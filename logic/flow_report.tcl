# Worst setup and hold slack of the routed sequencer at each corner, with its extracted parasitics
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "== $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
