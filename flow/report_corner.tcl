# ===========================================================================
# report_corner.tcl   one corner's timing, area and power of the layout
# ===========================================================================
# Run by benches/flow.py through the flow's "make run", which sets the
# Liberty lists and RESULTS_DIR. Only the corner named by FLOW_REPORT_CORNER
# is loaded, so that no latency mixes corners.

set corner  $::env(FLOW_REPORT_CORNER)
set folder  $::env(FLOW_REPORT_DIR)
set library [dict get {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES typical TC_NLDM_LIB_FILES} $corner]

# Some reports can't be redirected, so their text is written here.
proc write_report {path command} {
    sta::with_output_to_variable text $command
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ---------------------------------------------------------------------------
# Final layout and parasitics
# ---------------------------------------------------------------------------

foreach file $::env($library) {
    read_liberty $file
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc  $::env(FLOW_REPORT_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

write_report $folder/${corner}_units.rpt report_units

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

if { $corner != "typical" } {
    report_checks -path_delay max -group_path_count 1 -digits 2 > $folder/${corner}_setup.rpt
    report_checks -path_delay min -group_path_count 1 -digits 2 > $folder/${corner}_hold.rpt
    exit
}

# ---------------------------------------------------------------------------
# Area and power
# ---------------------------------------------------------------------------

write_report $folder/area.rpt  report_design_area
write_report $folder/cells.rpt report_cell_usage

# In lock FB runs at the reference rate, not at the 325 MHz that bounds its
# timing, so power is taken with both clocks at 250 MHz.
create_clock -name fb -period 4000 [get_ports fb]
set_power_activity -input -activity 0.1
report_power -digits 6 > $folder/power.rpt
