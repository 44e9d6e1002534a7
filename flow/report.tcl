# worst slack at one liberty corner with a 5% derate, as sign-off times it
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$::env(FLOW_LIB).lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

if {[info exists ::env(FLOW_NETLIST)]} {
    write_verilog -include_pwr_gnd $::env(FLOW_NETLIST)
}
exit
