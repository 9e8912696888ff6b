# Encoder timing at one Liberty corner, one line for each timed endpoint
set corner $env(ENCODER_CORNER)
read_liberty $env(ENCODER_LIBERTY)
read_verilog $env(ENCODER_NETLIST)
link_design encoder_clocked
source $env(ENCODER_WIRES)
read_sdc $env(ENCODER_SDC)

check_setup -verbose

set endpoints [concat [all_registers -data_pins] [get_ports {D0 D1 D2 D3}]]
foreach endpoint $endpoints {
  set name [get_full_name $endpoint]
  puts "endpoint $corner $name [get_property $endpoint slack_max] [get_property $endpoint slack_min]"
}

report_checks -path_delay max -group_path_count 4 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3
