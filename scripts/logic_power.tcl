# ==============================================================================
# logic_power.tcl  --  power of the routed logic at typical
# ==============================================================================

# Run in openroad with LOGIC_RESULTS (the flow's results) and LOGIC_VCD set.
# The routed database carries the clock tree, and its SDC propagates the
# clock, so the tree's buffers and wires are counted.

set results $::env(LOGIC_RESULTS)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty $liberty
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

read_vcd -scope sar_logic $::env(LOGIC_VCD)
report_power
