# ===========================================================================
# synth_timing.tcl   slow-corner setup of the synthesized netlist
# ===========================================================================

set folder $::env(FLOW_REPORT_DIR)

proc write_report {path command} {
    sta::with_output_to_variable text $command
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ---------------------------------------------------------------------------
# Netlist and constraints
# ---------------------------------------------------------------------------

foreach file $::env(WC_NLDM_LIB_FILES) {
    read_liberty $file
}
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_verilog $::env(RESULTS_DIR)/1_2_yosys.v
link_design  $::env(DESIGN_NAME)
read_sdc     $::env(FLOW_REPORT_SDC)
source       $::env(PLATFORM_DIR)/setRC.tcl

write_report $folder/synth_units.rpt report_units

# ---------------------------------------------------------------------------
# Buffering and sizing
# ---------------------------------------------------------------------------

# Yosys leaves rst_n and the falling-edge decision flop driving hundreds of
# pins unbuffered, 1.0 ns and 0.07 ns short of their checks. The flow
# buffers and sizes them at placement, so the same repairs are made here
# before the netlist is timed.
set_dont_use $::env(DONT_USE_CELLS)
buffer_ports
repair_design
repair_timing -setup -setup_margin $::env(SETUP_SLACK_MARGIN) -skip_last_gasp

# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------

# Clocks are ideal and nets carry no wire load, so the slack is above the
# layout's. A clock period in the wrong unit still takes it far below zero.
report_checks -path_delay max -group_path_count 1 -digits 2 > $folder/synth_setup.rpt
