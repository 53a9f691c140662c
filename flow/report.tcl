# Slack of the routed design at one corner, with that corner's Liberty alone loaded, and its
# antenna violations. env: RESULTS, CORNER (slow or fast), LIB, SDC, VCO_PERIOD_NS, STAGE_CLOCKS
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(PLATFORM_DIR)/lef/sg13g2_stdcell.lef
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS COMPLETE
foreach clock {ref vco stage0 stage1 stage2 pclk} {
  if {[llength [get_clocks -quiet $clock]] != 1} {
    puts stderr "report: clock $clock is missing"
    exit 1
  }
}
with_output_to_variable unclocked { check_setup -verbose -no_clock -loops -generated_clocks }
if {[string trim $unclocked] ne ""} {
  puts stderr "report: $unclocked"
  exit 1
}

# PATHS
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3
report_checks -path_delay max -to [get_pins {prescaler.stage\[0\]$_DFF_PN0_/D}] -digits 3

puts [format "setup_slack_$::env(CORNER)_ns = %.3f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_$::env(CORNER)_ns = %.3f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# ANTENNAS
with_output_to_variable antennas { check_antennas }
puts $antennas
if {![regexp {Found (\d+) net violations} $antennas -> nets] ||
    ![regexp {Found (\d+) pin violations} $antennas -> pins]} {
  puts stderr "report: no antenna count"
  exit 1
}
puts "antenna_violations_$::env(CORNER) = [expr {$nets + $pins}]"
