# ============================================================================
# figures.tcl: slack, antennas and power of the routed block
# ============================================================================

# One corner per session, as sign-off times it: WIGMAT_CORNER names the
# corner, WIGMAT_LIB its Liberty and WIGMAT_RCX its extraction rules.
set corner $::env(WIGMAT_CORNER)
set out    $::env(WIGMAT_OUT)

read_db $::env(WIGMAT_ODB)
read_liberty $::env(WIGMAT_LIB)

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WIGMAT_RCX)
write_spef $out/$corner.spef
file delete wigmat_ctrl.totCap

# The SDC sets port loads, which OpenSTA applies to the parasitics only when
# the SPEF is read after them, so the SPEF is read on both sides of it.
read_spef $out/$corner.spef
set ::clock_tree_built 1
read_sdc $::env(WIGMAT_SDC)
read_spef $out/$corner.spef

puts "corner $corner"
check_setup -verbose > $out/${corner}_check.rpt

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
if { $corner ne "typical" } {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $out/${corner}_setup.rpt
  report_checks -path_delay min -fields {slew cap input_pins} -digits 4 > $out/${corner}_hold.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  exit
}

# ----------------------------------------------------------------------------
# Antennas and power
# ----------------------------------------------------------------------------
check_antennas -report_file $out/antennas.rpt

# EN runs at 10 MHz from its clock. DEC flips every period while the loop
# dithers, and the other inputs toggle once in ten periods.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports DEC] -activity 1.0 -duty 0.5
report_power -digits 6
