read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_spef $::env(REPORT_DIR)/nominal.spef

set ::clock_tree_built 1
source $::env(HORMAC_SDC)

puts "== activity"
read_vcd -scope hormac_ctrl_activity/dut $::env(REPORT_DIR)/activity.vcd
puts "== power"
report_power -digits 6
puts "== end"
