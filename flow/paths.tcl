# The March C- controller's timing paths for the 0.6 V check (run by flow/run_flow.py after the flow;
# benches/bistpath.py simulates them). Reads the routed design, its SDC and its SPEF with the two
# Liberty corners as the flow's finish stage does, and prints, in full with nets and fan-out:
#   the worst setup path (slow corner), the worst register-to-register setup path (slow corner) and
#   the worst hold path (fast corner), all in the clock's path group,
# then every net's report (its wire capacitance and load pins).
# Environment: RESULTS (the flow's results folder), PLATFORM_LIB (the platform's Liberty folder).
set results $::env(RESULTS)
set lib $::env(PLATFORM_LIB)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set fields {input_pins fanout cap net}
puts "@@path setup"
report_checks -path_delay max -path_group clk -corner slow -format full_clock_expanded -fields $fields -digits 4
puts "@@path setup_reg"
report_checks -path_delay max -path_group clk -corner slow -from [all_registers -clock_pins] \
    -to [all_registers -data_pins] -format full_clock_expanded -fields $fields -digits 4
puts "@@path hold"
report_checks -path_delay min -path_group clk -corner fast -format full_clock_expanded -fields $fields -digits 4
puts "@@nets"
foreach net [get_nets *] {
  report_net -corner slow -digits 5 [get_full_name $net]
}
puts "@@end"
