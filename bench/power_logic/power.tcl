set lib_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
foreach lib {
    asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
    asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
} {
    read_liberty $lib_dir/$lib
}
read_verilog $::env(POWER_NETLIST)
link_design dll_ctrl

# ps and fF, as in the libraries
create_clock -name lclk -period $::env(POWER_LCLK_PS) [get_ports lclk]
create_clock -name reg_clk -period 5000 [get_ports reg_clk]
set_input_transition 20 [all_inputs]
set_load $::env(POWER_LOAD_FF) [all_outputs]

read_vcd -scope activity_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_mw = %.6f" [expr {$total * 1e3}]]
