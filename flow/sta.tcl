# Clovane control logic routed timing

# Load the final design with one corner's Liberty and its extracted parasitics
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# Name the corner and its Liberty
puts "corner $::env(CORNER)"
puts "liberty $::env(LIBERTY)"

# Show that every driver carries routed parasitics
report_parasitic_annotation

# Print each output's worst setup and hold slack, in ns
set outputs [get_ports -filter "direction == output"]
puts "endpoints [llength $outputs]"
foreach check {setup hold} property {slack_max slack_min} {
  foreach port $outputs {
    puts [format "%s %s %s" $check [get_full_name $port] [get_property $port $property]]
  }
}

# Append the worst paths for the reader
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
