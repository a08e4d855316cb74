# ==============================================================================
# flow_paths.tcl  --  clock-to-port paths of the routed logic
# ==============================================================================

# Run in openroad with FLOW_RESULTS and FLOW_PATHS set. Writes the latest
# path to every control port at each Liberty corner, as JSON, into FLOW_PATHS.

set results  $::env(FLOW_RESULTS)
set paths    $::env(FLOW_PATHS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow typical fast
read_liberty -corner slow    $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner typical $platform/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner fast    $platform/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

set controls [get_ports {en_r en_s sel_a sel_b clr_a clr_b en_a en_b ptr_a[*] ptr_b[*]}]

file mkdir $paths
foreach corner {slow typical fast} {
    sta::redirect_file_begin [file join $paths $corner.json]
    report_checks -corner $corner -path_delay max -to $controls \
        -group_path_count 100 -endpoint_path_count 1 -format json
    sta::redirect_file_end
}
