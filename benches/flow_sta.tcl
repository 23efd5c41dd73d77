# ROUTED DESIGN, ONE CORNER
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation

# ENDPOINTS
foreach port [all_outputs] {
  puts "output [get_full_name $port]"
}

report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
