# ==============================================================================
# logic_power.tcl  --  OpenSTA power of the synthesised logic
# ==============================================================================

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty $liberty
read_verilog $::env(LOGIC_NETLIST)
link_design sar_logic

# Boundary as in the channel: kit buffers on every output
create_clock -name clk -period 2.0 [get_ports clk]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]

read_vcd -scope sar_logic $::env(LOGIC_VCD)
report_power
