# Sign-off timing of the routed trim_ctrl at one corner
set results $::env(TRIM_RESULTS)

read_liberty $::env(TRIM_LIBERTY)
read_db $results/6_final.odb

# The SDC goes before the SPEF, because a load set after it is timed without the parasitics.
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path: worst slack $slack"
  }
}

set antennas [check_antennas]

set figures [open $::env(TRIM_FIGURES) w]
puts $figures "setup $setup"
puts $figures "hold $hold"
puts $figures "antennas $antennas"
close $figures
