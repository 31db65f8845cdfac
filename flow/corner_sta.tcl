# One Liberty corner on the routed block, with the flow's own parasitics and our SDC
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design rivtoll_trim
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
