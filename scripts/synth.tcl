# ==============================================================================
# synth.tcl  --  Yosys synthesis of sar_logic to sg13g2_stdcell
# ==============================================================================

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  $::env(SYNTH_NETLIST)

read_liberty -lib $liberty
read_slang $root/rtl/sar_logic.sv
synth -top sar_logic -flatten
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
