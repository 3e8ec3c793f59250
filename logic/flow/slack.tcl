# Worst setup and hold slack of the routed block at one Liberty corner
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# The decision latch borrows while pd is open, which OpenSTA counts as zero slack.
# Its margin is the borrow left before pd closes, given in these reports.
foreach pin [all_registers -level_sensitive -data_pins] {
    report_checks -path_delay max -to $pin -digits 4
}
