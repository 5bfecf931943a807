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

# Counter window
# The SDC bounds each counter path without clock latencies. The decoder needs
# more: the counter it reads must have settled at its sampling flop before
# stage 0's next edge reaches stage 0's sampling flop. Here the latencies
# count, from the ring's edge at the port. The race on the other side (the
# counter's next edge against stage 0's, without the flop's hold time) is
# printed too.
proc single_pin {pattern} {
  set pins [get_pins $pattern]
  if {[llength $pins] != 1} {
    error "$pattern matches [llength $pins] pins"
  }
  return $pins
}

proc counter_window {ring} {
  set period [get_property [get_clocks ring_$ring] period]
  set stage0 [single_pin "ring_$ring.sampled_phases\[0\]*/D"]
  set window 1e9
  set race 1e9

  # The rise counter is read while stage 0 is low, so it must settle before
  # stage 0's fall is seen and hold until its rise is seen; the fall counter
  # likewise with the edges swapped, a period later.
  foreach counter {rise fall} \
      edge {rise fall} \
      seen [list [get_property $stage0 arrival_min_fall] \
                 [expr {[get_property $stage0 arrival_min_rise] + $period}]] \
      next [list [get_property $stage0 arrival_max_rise] [get_property $stage0 arrival_max_fall]] {
    for {set bit 0} {$bit < 8} {incr bit} {
      set clock_pin [single_pin "ring_$ring.${counter}_count\[$bit\]*/CLK*"]
      set data_pin [single_pin "ring_$ring.sampled_${counter}\[$bit\]*/D"]
      set settled [expr {[get_property $clock_pin arrival_max_$edge] \
                         + $::counter_bound - [get_property $data_pin slack_max]}]
      set window [expr {min($window, $seen - $settled)}]
      set earliest [expr {min([get_property $data_pin arrival_min_rise], \
                              [get_property $data_pin arrival_min_fall])}]
      set race [expr {min($race, $earliest - $next)}]
    }
  }
  puts "ring $ring: counter window slack [format %.3f $window] ns, race margin [format %.3f $race] ns"
  return $window
}

puts "window_slack_ns = [expr {min([counter_window p], [counter_window n])}]"

# Phase alignment
# Each phase is sampled at its flop's clk edge, so the instant in the ring's
# phase that a flop sees is its D arrival less its clk arrival, both from the
# ports. The decoder takes the half cycle from stages 1 to 14 and stage 0 only
# where they tie, so stage 0 may lie up to six ring steps (a fifth of the
# declared ring period) out of line with the others; the margin left is
# printed, with the late arrivals at this corner's derate. The spread of
# stages 1 to 14, which the stage count tolerates to a step, is printed too.
proc sampled_at {ring stage} {
  set data_pin [single_pin "ring_$ring.sampled_phases\[$stage\]*/D"]
  set clock_pin [single_pin "ring_$ring.sampled_phases\[$stage\]*/CLK*"]
  set data [expr {([get_property $data_pin arrival_max_rise] + [get_property $data_pin arrival_max_fall]) / 2}]
  # stage 0 is the ring clock, whose fall is launched half a period after its rise
  if {$stage == 0} {
    set data [expr {$data - [get_property [get_clocks ring_$ring] period] / 4}]
  }
  set clock [get_property $clock_pin arrival_max_rise]
  return [expr {$data - $clock}]
}

proc phase_alignment {ring} {
  set period [get_property [get_clocks ring_$ring] period]
  set others {}
  for {set stage 1} {$stage < 15} {incr stage} {
    lappend others [sampled_at $ring $stage]
  }
  set mean [expr {[tcl::mathop::+ {*}$others] / 14.0}]
  set skew [expr {[sampled_at $ring 0] - $mean}]
  set spread [expr {[tcl::mathfunc::max {*}$others] - [tcl::mathfunc::min {*}$others]}]
  set margin [expr {6.0 * $period / 30.0 - abs($skew)}]
  puts "ring $ring: stage 0 sampled [format %.3f $skew] ns after the mean of stages 1 to 14,\
        whose spread is [format %.3f $spread] ns; [format %.3f $margin] ns left of six ring steps"
  puts "stage0_skew_ns_$ring = [format %.4f $skew]"
  return $margin
}

puts "stage0_margin_ns = [expr {min([phase_alignment p], [phase_alignment n])}]"

# in ns; no timed path leaves them at about 1e39
puts "setup_slack_ns = [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns = [expr {[sta::worst_slack_cmd min] * 1e9}]"
