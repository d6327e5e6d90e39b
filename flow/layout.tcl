read_db $::env(FLOW_ODB)

check_placement -verbose
check_antennas -report_file $::env(FLOW_OUT)/antenna.rpt
drt::check_drc -output_file $::env(FLOW_OUT)/drc.rpt
