# Worst slack of the routed controller with one corner loaded, read by benches/flow.py
foreach name {SLACK_CORNER SLACK_LIBERTY SLACK_ODB SLACK_SPEF SLACK_SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

foreach liberty $::env(SLACK_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

puts "corner $::env(SLACK_CORNER)"
puts "liberty $::env(SLACK_LIBERTY)"
report_units
check_setup -verbose
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# worst slack of each path group
puts "== setup"
report_checks -path_delay max -format slack_only -digits 4
puts "== hold"
report_checks -path_delay min -format slack_only -digits 4
