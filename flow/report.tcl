set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# PARASITICS
# The kit's rules give one nominal extraction, so the slow corner takes it 11 % heavier and the fast corner 11 %
# lighter. Each adjust_rc scales the extraction itself, not the previous adjustment.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(REPORT_DIR)/nominal.spef
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $::env(REPORT_DIR)/slow.spef
adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
write_spef $::env(REPORT_DIR)/fast.spef
read_spef -corner slow $::env(REPORT_DIR)/slow.spef
read_spef -corner fast $::env(REPORT_DIR)/fast.spef

set ::clock_tree_built 1
source $::env(HORMAC_SDC)

# SLACK
foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}

# ELECTRICAL
foreach limit {max_slew max_capacitance max_fanout} {
  puts "== $limit"
  report_check_types -$limit -violators -digits 3
}

# ANTENNA
puts "== antenna"
check_antennas

# UNROUTED NETS
# A signal net with two or more pins and no wire is unrouted.
puts "== unrouted"
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { puts "unrouted [$net getName]" }
}
puts "== end"
