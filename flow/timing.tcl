# One timing corner of the routed readout, with its own Liberty, SDC and RC
# rules. LIBERTY, SDC, RC_RULES, ODB and SPEF come from the environment.
read_liberty $::env(LIBERTY)
read_db $::env(ODB)

# The clock tree's cells and nets take the port's name unescaped (such as
# clkbuf_0_php[0]), which OpenSTA reads back from SPEF as a bus bit, so they
# would lose their parasitics. Their brackets are replaced before extraction.
proc unbracket {objects} {
  foreach object $objects {
    set name [$object getName]
    if {[regexp {\[} $name] && ![regexp {\\} $name]} {
      $object rename [string map {[ _ ] _} $name]
    }
  }
}
set block [ord::get_db_block]
unbracket [$block getInsts]
foreach net [$block getNets] {
  if {[llength [$net getBTerms]] == 0} {
    unbracket [list $net]
  }
}

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)
report_parasitic_annotation -report_unannotated

# the bench's 5% derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

# in ns; no timed path leaves them at about 1e39
puts "setup_slack_ns = [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns = [expr {[sta::worst_slack_cmd min] * 1e9}]"
