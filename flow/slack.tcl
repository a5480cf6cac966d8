# Worst slack of the routed theda_ctrl at each Liberty corner, each with its own extracted parasitics
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(THEDA_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(SLOW_SPEF)
read_spef -corner fast $::env(FAST_SPEF)

report_units

# worst slack of each path group
foreach corner {slow fast} {
  foreach side {max min} {
    puts "==== $corner $side"
    report_checks -path_delay $side -corner $corner -format slack_only -digits 4
  }
}

# paths behind them
puts "==== paths"
foreach corner {slow fast} {
  foreach side {max min} {
    report_checks -path_delay $side -corner $corner -group_path_count 5 -digits 4
  }
}
puts "==== end"
