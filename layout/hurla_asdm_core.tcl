# HURLA ASDM core drawn in Magic: run from the project root by make layout

# preamplifier (two instances)
set pre_in_w 12;     set pre_in_l 0.15;    set pre_in_fpu 1
set pre_tail_w 12;   set pre_tail_l 0.5;   set pre_tail_m 2;   set pre_tail_fpu 2
set pre_deg_l 6
set pre_diode_w 8;   set pre_diode_l 0.35; set pre_diode_fpu 1
set pre_cross_w 1;   set pre_cross_l 0.35; set pre_cross_fpu 1

# Schmitt trigger, hysteresis branches listed from code bit 0 to bit 2
set sch_in_w 4;      set sch_in_l 0.15;    set sch_in_fpu 1
set sch_tail_w 12;   set sch_tail_l 0.5;   set sch_tail_m 3;   set sch_tail_fpu 3
set sch_deg_l 2
set sch_diode_w 3;   set sch_diode_l 0.15; set sch_diode_fpu 1
set sch_cross_w 3.3; set sch_cross_l 0.15; set sch_cross_fpu 1
set sch_switch_w {3 6 12}
set sch_branch_w {0.6 1.3 2.8}
set sch_code_n_w 0.42
set sch_code_p_w 0.84
set sch_enable_w 0.42
set sch_logic_l 0.15

# driver, one side
set drv_en_n_w 0.42;    set drv_en_p_w 0.84
set drv_leg_w 1.5;      set drv_diode_w 0.5
set drv_pull_w 7;       set drv_mirror_w 2
set drv_off_w 0.42
set drv_inv_n_w 1;      set drv_inv_p_w 2
set drv_nand_w 1.5
set drv_nor_p_w 3;      set drv_nor_n_w 0.75
set drv_pwm_p_w 3;      set drv_pwm_n_w 1.5
set drv_fb_p_w 16;      set drv_fb_n_w 4;    set drv_fb_nf 2;   set drv_fb_p_l 0.35
set drv_l 0.15

# drawing rules (um)
set sd 0.34
set gap_same 0.35
set gap_type 1.0
set gap_res 1.6
set track_w 0.3
set track_pitch 0.6
set riser_w 0.26
set wire_w 0.14
set stack_w 0.34
set stack_pitch 0.66
set ring_w 0.42
set pad_h 0.5
set ring_gap 0.2
set well_gap 0.5
set well_margin 0.3
set well_space 1.27
set tap_w 0.42
set tap_h 1.0
# room beside each trim inverter's NMOS, whose gate and drain both climb to channel c
set code_space 0.6

# Rows from the bottom: degeneration resistors and tails face channel a, input pairs,
# driver NMOS and the signal PMOS face channel b, and the trim PMOS face channel c on top.
# Rows back to back share one tap strip.
# The feedback PMOS sit on vfb, so they share the input pairs' band in a well of their own
# with its own tap. Their row has no rail, and vfb runs in channel b like a signal.
set row_names {res tail pair fb p trim}
array set row_kind    {res res  tail n    pair n   fb p    p p     trim p}
array set row_facing  {res up   tail down pair up  fb up   p down  trim up}
array set row_channel {res a    tail a    pair b   fb b    p b     trim c}
array set row_rail    {res {}   tail vss  pair vss fb {}   p vdd   trim vdd}
array set row_band    {res res  tail tail pair pair fb pair p p    trim trim}
array set finger_max  {res 1    tail 6    pair 6   fb 6    p 4     trim 4}

if {![info exists out]} { set out build/layout/hurla_asdm_core.gds }

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [grid $x1]] [format %.3fum [grid $y1]] \
        [format %.3fum [grid $x2]] [format %.3fum [grid $y2]]
    paint $layer
}

# columns of parts: each column holds a list of islands per band, in the order given
set columns {}
set column [dict create]

proc add {row item} {
    global column row_band
    dict lappend column $row_band($row) [dict set item row $row]
}

# An island whose first stripe goes to the rail takes its gate contact beside that stripe,
# on the channel side, where no terminal of its own passes; others take it on the right.
proc island {row type wf l nets gate} {
    set pad [expr {[lindex $nets 0] eq [rail $row] ? "left" : "right"}]
    add $row [dict create kind mos type $type wf [grid $wf] l $l nets $nets gate $gate pad $pad]
}

proc space {row width} {
    add $row [dict create kind space type space width $width]
}

# well or substrate tap that takes its net to the channel like a stripe, spaced as a device
# of its row
proc tap {row net} {
    global tap_h
    add $row [dict create kind tap type [fettype $row std] wf $tap_h l 0 nets [list $net] pad none]
}

proc resistor {l a b} {
    add res [dict create kind res type res l $l nets [list $a $b]]
}

proc next_column {{align centre}} {
    global columns column
    if {[dict size $column]} { lappend columns [list $align $column] }
    set column [dict create]
}

proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

proc rail {row} {
    global row_rail
    return $row_rail($row)
}

proc fettype {row flavour} {
    global row_kind
    set base [expr {$row_kind($row) eq "n" ? "nfet" : "pfet"}]
    return [expr {$flavour eq "lvt" ? "${base}lvt" : $base}]
}

# One device, folded into fingers no taller than its row allows. The width is taken as a
# double because Tcl divides two integers as integers.
proc device {row flavour w l d g s {nf 1}} {
    global finger_max
    set fingers [expr {max($nf, int(ceil(double($w) / $finger_max($row) - 1e-9)))}]
    island $row [fettype $row $flavour] [expr {double($w) / $fingers}] $l [alternate $s $d $fingers] $g
}

# matched pairs side by side, each in ABBA with its two middle units as one island, and
# one dummy at each end of the group
proc pairs {row flavour l specs} {
    set type [fettype $row $flavour]
    set r [rail $row]
    set units {}
    foreach spec $specs {
        lassign $spec w m fpu a b
        set wf [expr {double($w) * $m / (2 * $fpu)}]
        lappend units [list $wf $fpu $a] [list $wf [expr {2 * $fpu}] $b] [list $wf $fpu $a]
    }
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    island $row $type $first $l [list $r $r] $r
    foreach unit $units {
        lassign $unit wf fpu device
        lassign $device d g s
        island $row $type $wf $l [alternate $s $d $fpu] $g
    }
    island $row $type $last $l [list $r $r] $r
}

# preamplifier: tails and degeneration under the input pair, loads above it
proc preamp {name inp inn outp outn nbias} {
    global pre_in_w pre_in_l pre_in_fpu pre_tail_w pre_tail_l pre_tail_m pre_tail_fpu pre_deg_l
    global pre_diode_w pre_diode_l pre_diode_fpu pre_cross_w pre_cross_l pre_cross_fpu
    resistor $pre_deg_l ${name}_srcp ${name}_srcn
    pairs tail std $pre_tail_l [list [list $pre_tail_w $pre_tail_m $pre_tail_fpu \
        [list ${name}_srcn $nbias vss] [list ${name}_srcp $nbias vss]]]
    pairs pair lvt $pre_in_l [list [list $pre_in_w 1 $pre_in_fpu \
        [list $outn $inp ${name}_srcn] [list $outp $inn ${name}_srcp]]]
    pairs p lvt $pre_diode_l [list \
        [list $pre_diode_w 1 $pre_diode_fpu [list $outn $outn vdd] [list $outp $outp vdd]] \
        [list $pre_cross_w 1 $pre_cross_fpu [list $outn $outp vdd] [list $outp $outn vdd]]]
    next_column
}

# Schmitt trigger: input pair under its loads, left aligned to meet the preamplifier, the
# hysteresis branches towards the driver, and the trim code with its switches above them
proc schmitt {name inp inn outp outn nbias en hys} {
    global sch_in_w sch_in_l sch_in_fpu sch_tail_w sch_tail_l sch_tail_m sch_tail_fpu sch_deg_l
    global sch_diode_w sch_diode_l sch_diode_fpu sch_cross_w sch_cross_l sch_cross_fpu
    global sch_switch_w sch_branch_w sch_code_n_w sch_code_p_w sch_enable_w sch_logic_l code_space
    pairs tail std $sch_tail_l [list [list $sch_tail_w $sch_tail_m $sch_tail_fpu \
        [list ${name}_srcn $nbias vss] [list ${name}_srcp $nbias vss]]]
    resistor $sch_deg_l ${name}_srcp ${name}_srcn
    pairs pair lvt $sch_in_l [list [list $sch_in_w 1 $sch_in_fpu \
        [list $outn $inp ${name}_srcn] [list $outp $inn ${name}_srcp]]]
    pairs p std $sch_diode_l [list \
        [list $sch_diode_w 1 $sch_diode_fpu [list $outn $outn vdd] [list $outp $outp vdd]] \
        [list $sch_cross_w 1 $sch_cross_fpu [list $outn $outp vdd] [list $outp $outn vdd]]]
    foreach bit {0 1 2} {
        set branch [lindex $sch_branch_w $bit]
        device p std $branch $sch_logic_l $outn $outp ${name}_src${bit}n
        device p std $branch $sch_logic_l $outp $outn ${name}_src${bit}p
    }
    # The enable pull-ups come last, so that the en track runs beside sp and sn only near
    # the driver.
    device p std $sch_enable_w $sch_logic_l $outp $en vdd
    device p std $sch_enable_w $sch_logic_l $outn $en vdd
    foreach bit {0 1 2} {
        set code [lindex $hys [expr {2 - $bit}]]
        set code_b ${name}_hys_b$bit
        set switch [lindex $sch_switch_w $bit]
        device trim std $switch $sch_logic_l ${name}_src${bit}n $code_b vdd
        device trim std $switch $sch_logic_l ${name}_src${bit}p $code_b vdd
        device trim std $sch_code_p_w $sch_logic_l $code_b $code vdd
        space pair $code_space
        device pair std $sch_code_n_w $sch_logic_l $code_b $code vss
    }
    next_column {left trim right}
}

# Nand and nor that tristate one side's output stage. The nand PMOS and the nor NMOS take
# the ends next to the output stage, so that both gate nets of the stage stay short.
proc tristate {name side en} {
    global drv_nand_w drv_nor_p_w drv_nor_n_w drv_l
    set en_b ${name}_en_b
    set x ${name}_x$side
    set gp ${name}_gp$side
    set gn ${name}_gn$side
    set nn ${name}_n$side
    set q ${name}_q$side
    device p std $drv_nor_p_w $drv_l $q $en_b vdd
    device p std $drv_nor_p_w $drv_l $gn $x $q
    device p std $drv_nand_w $drv_l $gp $en vdd
    device p std $drv_nand_w $drv_l $gp $x vdd
    device pair std $drv_nand_w $drv_l $nn $en vss
    device pair std $drv_nand_w $drv_l $gp $x $nn
    device pair std $drv_nor_n_w $drv_l $gn $x vss
    device pair std $drv_nor_n_w $drv_l $gn $en_b vss
}

# one side's output stage: the pwm inverter, then the feedback inverter on the same gates
# with its lvt PMOS in a well of its own and that well's tap
proc output_stage {name side pwm vfb fb} {
    global drv_pwm_p_w drv_pwm_n_w drv_fb_p_w drv_fb_n_w drv_fb_nf drv_fb_p_l drv_l
    set gp ${name}_gp$side
    set gn ${name}_gn$side
    device p std $drv_pwm_p_w $drv_l $pwm $gp vdd
    device pair std $drv_pwm_n_w $drv_l $pwm $gn vss
    device pair std $drv_fb_n_w $drv_l $fb $gn vss $drv_fb_nf
    device fb lvt $drv_fb_p_w $drv_fb_p_l $fb $gp $vfb $drv_fb_nf
    tap fb $vfb
}

# driver: level shifts and inverters of both sides share a column each; NMOS under PMOS
proc driver {name inp inn en pwmp pwmn vfb fbp fbn} {
    global drv_en_n_w drv_en_p_w drv_leg_w drv_diode_w drv_pull_w drv_mirror_w drv_off_w drv_inv_n_w drv_inv_p_w
    global drv_l
    set en_b ${name}_en_b
    set sides [list a $inp $inn $pwmp b $inn $inp $pwmn]

    # level shift
    foreach {side in other out} $sides {
        set m ${name}_m$side
        set o ${name}_o$side
        device p std $drv_leg_w $drv_l $m $in vdd
        device p std $drv_pull_w $drv_l $o $other vdd
        device pair std $drv_diode_w $drv_l $m $m vss
        device pair std $drv_mirror_w $drv_l $o $m vss
        if {$side eq "a"} {
            device pair std $drv_off_w $drv_l $o $en_b vss
        } else {
            device p std $drv_off_w $drv_l $o $en vdd
        }
    }
    next_column

    # inverters
    foreach {side in other out} $sides {
        device pair std $drv_inv_n_w $drv_l ${name}_x$side ${name}_o$side vss
        device p std $drv_inv_p_w $drv_l ${name}_x$side ${name}_o$side vdd
    }
    next_column

    # each side's nand, nor and output stage, drawn alike
    foreach {side in other out} $sides fb [list $fbp $fbn] {
        tristate $name $side $en
        output_stage $name $side $out $vfb $fb
        next_column left
    }

    # enable inverter
    device pair std $drv_en_n_w $drv_l $en_b $en vss
    device p std $drv_en_p_w $drv_l $en_b $en vdd
    next_column
}

# floorplan: stages side by side in signal order
preamp xpre1 xp xn a1p a1n nbias
preamp xpre2 a1p a1n a2p a2n nbias
schmitt xschmitt a2p a2n sp sn nbias en {hys_2 hys_1 hys_0}
driver xdriver sp sn en pwmp pwmn vfb fbp fbn

# down-facing rows may drop on metal3 from via stacks, so their pitch must hold a stack
proc sd_width {row l} {
    global sd stack_pitch row_facing
    if {$row_facing($row) eq "down"} { return [expr {max($sd, $stack_pitch - $l)}] }
    return $sd
}

# a gate drop that turns to metal3 must clear a stack on the island's last stripe
proc contact_offset {row} {
    global row_kind row_facing
    if {$row_facing($row) eq "down"} { return 0.5 }
    return [expr {$row_kind($row) eq "p" ? 0.45 : 0.4}]
}

proc island_width {row item} {
    global tap_w
    if {[dict get $item kind] eq "space"} { return [dict get $item width] }
    if {[dict get $item kind] eq "tap"} { return $tap_w }
    if {[dict get $item kind] eq "res"} {
        return [expr {4.32 + [dict get $item l] - 0.16}]
    }
    set nf [expr {[llength [dict get $item nets]] - 1}]
    set width [sd_width $row [dict get $item l]]
    return [expr {($nf + 1) * $width + $nf * [dict get $item l]}]
}

proc stripe_x {row item i} {
    global tap_w
    if {[dict get $item kind] eq "tap"} { return [expr {[dict get $item x] + $tap_w / 2}] }
    set width [sd_width $row [dict get $item l]]
    return [expr {[dict get $item x] + $i * ($width + [dict get $item l]) + $width / 2}]
}

proc gate_x {row item} {
    if {[dict get $item pad] eq "left"} { return [stripe_x $row $item 0] }
    return [expr {[dict get $item x] + [island_width $row $item] + [contact_offset $row]}]
}

# what the gap beside an item depends on: its type, its gate pad and its row
proc kind_of {item} {
    set row [dict get $item row]
    if {[dict get $item kind] eq "res"} { return [list res left $row] }
    if {[dict get $item kind] eq "space"} { return [list space left $row] }
    return [list [dict get $item type] [dict get $item pad] $row]
}

proc gap {previous next} {
    global gap_same gap_type gap_res
    if {$previous eq ""} { return 0.0 }
    lassign $previous previous pad row
    set type [lindex $next 0]
    if {$type eq "space" || $previous eq "space"} {
        set gap 0.0
    } elseif {$type eq "res" || $previous eq "res"} {
        set gap $gap_res
    } elseif {$type ne $previous} {
        set gap $gap_type
    } else {
        set gap $gap_same
    }
    if {$pad eq "right"} { set gap [expr {$gap + [contact_offset $row]}] }
    if {$pad eq "right" && [lindex $next 1] eq "left"} { set gap [expr {$gap + 0.1}] }
    return $gap
}

# placement: every column starts where all its bands are free, each band aligned in it as
# the column asks (centred unless told otherwise)
foreach row $row_names {
    set cursor($row_band($row)) 0.0
    set last($row_band($row)) ""
    set placed($row) {}
}
foreach entry $columns {
    lassign $entry align part
    set start 0.0
    set widest 0.0
    dict for {band items} $part {
        set start [expr {max($start, $cursor($band) + [gap $last($band) [kind_of [lindex $items 0]]])}]
        set previous ""
        set width 0.0
        foreach item $items {
            set width [expr {$width + [gap $previous [kind_of $item]] + [island_width [dict get $item row] $item]}]
            set previous [kind_of $item]
        }
        set band_width($band) $width
        set widest [expr {max($widest, $width)}]
    }
    dict for {band items} $part {
        # alignment: one word for every band, then band and word pairs that differ
        set how [lindex $align 0]
        foreach {name word} [lrange $align 1 end] { if {$name eq $band} { set how $word } }
        set x $start
        if {$how eq "centre"} { set x [expr {$start + ($widest - $band_width($band)) / 2}] }
        if {$how eq "right"} { set x [expr {$start + $widest - $band_width($band)}] }
        set previous ""
        foreach item $items {
            set row [dict get $item row]
            set x [grid [expr {$x + [gap $previous [kind_of $item]]}]]
            dict set item x $x
            lappend placed($row) $item
            set x [expr {$x + [island_width $row $item]}]
            set previous [kind_of $item]
        }
        set cursor($band) $x
        set last($band) $previous
    }
}

# channel terminals: {net x row}; rail terminals are drawn with the devices
set terminals(a) {}
set terminals(b) {}
set terminals(c) {}
foreach row $row_names {
    set r [rail $row]
    set side $row_channel($row)
    foreach item $placed($row) {
        set x [dict get $item x]
        if {[dict get $item kind] eq "space"} { continue }
        if {[dict get $item kind] eq "res"} {
            lassign [dict get $item nets] a b
            lappend terminals($side) [list $a [expr {$x + 1.08}] $row]
            lappend terminals($side) [list $b [expr {$x + [island_width $row $item] - 1.08}] $row]
            continue
        }
        set i 0
        foreach net [dict get $item nets] {
            if {$net ne $r} { lappend terminals($side) [list $net [stripe_x $row $item $i] $row] }
            incr i
        }
        if {[dict get $item kind] eq "tap"} { continue }
        if {[dict get $item gate] ne $r} { lappend terminals($side) [list [dict get $item gate] [gate_x $row $item] $row] }
    }
}

# nets in two channels climb on metal3 between them; the climb lands inside the net's
# span in channel b, as near the other channel's part as it can
foreach side {a b c} {
    set spread($side) [dict create]
    foreach terminal $terminals($side) {
        lassign $terminal net x row
        dict lappend spread($side) $net $x
    }
}
set jumpers {}
foreach side {a c} {
    dict for {net xs} $spread($side) {
        if {![dict exists $spread(b) $net]} { continue }
        set xb [dict get $spread(b) $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set x [expr {min(max($centre, [tcl::mathfunc::min {*}$xb]), [tcl::mathfunc::max {*}$xb])}]
        lappend jumpers [list $net $side $x]
        dict lappend spread($side) $net $x
    }
}

# tracks: the fewest that the spans allow, busiest nets first, a net with more terminals
# in the lower row on the lowest free track and any other on the highest
proc assign_tracks {spread terminals lower} {
    set weight [dict create]
    foreach terminal $terminals {
        lassign $terminal net x row
        set side [expr {$row eq $lower ? 0 : 1}]
        if {![dict exists $weight $net]} { dict set weight $net {0 0} }
        set counts [dict get $weight $net]
        lset counts $side [expr {[lindex $counts $side] + 1}]
        dict set weight $net $counts
    }
    set order {}
    set ends {}
    dict for {net xs} $spread {
        lassign [dict get $weight $net] count_low count_high
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        lappend order [list $net [expr {$count_low + $count_high}] [expr {$count_high > $count_low}] $left $right]
        lappend ends [list $left 1] [list [expr {$right + 0.3}] -1]
    }
    set count 0
    set open 0
    foreach end [lsort -real -index 0 $ends] {
        incr open [lindex $end 1]
        set count [expr {max($count, $open)}]
    }
    while 1 {
        set used [lrepeat $count {}]
        set result [dict create]
        set failed 0
        foreach entry [lsort -integer -decreasing -index 1 $order] {
            lassign $entry net weight high left right
            set candidates {}
            for {set k 0} {$k < $count} {incr k} { lappend candidates [expr {$high ? $count - 1 - $k : $k}] }
            set chosen -1
            foreach k $candidates {
                set free 1
                foreach span [lindex $used $k] {
                    lassign $span a b
                    if {$left < $b + 0.3 && $a < $right + 0.3} { set free 0; break }
                }
                if {$free} { set chosen $k; break }
            }
            if {$chosen < 0} { set failed 1; break }
            set spans [lindex $used $chosen]
            lappend spans [list $left $right]
            lset used $chosen $spans
            dict set result $net [list $chosen $left $right]
        }
        if {!$failed} { return [list $count $result] }
        incr count
    }
}
lassign [assign_tracks $spread(a) $terminals(a) res] tracks(a) track(a)
lassign [assign_tracks $spread(b) $terminals(b) pair] tracks(b) track(b)
lassign [assign_tracks $spread(c) $terminals(c) trim] tracks(c) track(c)

# the height of the row's whole band
proc row_height {row} {
    global placed row_names row_band
    set height 0.69
    foreach other $row_names {
        if {$row_band($other) ne $row_band($row)} { continue }
        foreach item $placed($other) {
            if {[dict get $item kind] eq "mos"} { set height [expr {max($height, [dict get $item wf])}] }
        }
    }
    return $height
}

# heights: resistors, channel a, tails, the substrate strip, input pairs and feedback PMOS,
# channel b, then inside the well ring the signal PMOS, the well strip, the trim PMOS and
# channel c.
# Channel b lies over the substrate ring's top side and the well ring's bottom side, so
# that risers and drops cross the rings instead of waiting for them.
set base(n) 0.0
set body(res) 1.1
set channel(a) [expr {$body(res) + [row_height res] + 1.0}]
set body(tail) [expr {$channel(a) + ($tracks(a) - 1) * $track_pitch + 1.2}]
set strip [expr {$body(tail) + [row_height tail] + 0.6}]
set rail_edge(tail) [expr {$strip - 0.08}]
set rail_edge(pair) [expr {$strip + 0.5}]
set body(pair) [expr {$strip + 1.1}]
set body(fb) $body(pair)
set ring_top(n) [expr {$body(pair) + [row_height pair] + 0.53 + $ring_gap}]
set well_bottom [expr {$ring_top(n) + $ring_w + $well_gap}]
set base(p) [expr {$well_bottom + 0.3}]
set channel(b) [expr {$body(pair) + [row_height pair] + 1.0}]
set body(p) [expr {max($base(p) + $ring_w + 0.53 + $ring_gap, $channel(b) + ($tracks(b) - 1) * $track_pitch + 1.0)}]
set well_strip [expr {$body(p) + [row_height p] + 0.6}]
set rail_edge(p) [expr {$well_strip - 0.08}]
set rail_edge(trim) [expr {$well_strip + 0.5}]
set body(trim) [expr {$well_strip + 1.1}]
set channel(c) [expr {$body(trim) + [row_height trim] + 1.0}]
set ring_top(p) [expr {$channel(c) + ($tracks(c) - 1) * $track_pitch + $track_w / 2 + 0.5}]
set well_top [expr {$ring_top(p) + $ring_w + 0.3}]
set right_edge [expr {[tcl::mathfunc::max {*}[lmap row $row_names {set cursor($row_band($row))}]] + 1.4}]
set left_edge -1.2

proc track_y {side net} {
    global channel track_pitch
    upvar #0 track($side) tracks_here
    return [expr {$channel($side) + [lindex [dict get $tracks_here $net] 0] * $track_pitch}]
}

load hurla_asdm_core
box values 0 0 0 0
select top cell
erase

proc tap_bar {tap contact x1 y1 x2 y2} {
    global ring_w
    set c1 [expr {($ring_w - 0.17) / 2}]
    rect $tap $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]
}

# guard rings: substrate taps around the NMOS rows, well taps around the PMOS rows, each
# with a strip between its two rows that carries the rail on metal1
set ring(n) [list $base(n) [expr {$ring_top(n) + $ring_w}]]
set ring(p) [list $base(p) [expr {$ring_top(p) + $ring_w}]]
foreach kind {n p} tap {psd nsd} contact {psc nsc} {
    lassign $ring($kind) y1 y2
    tap_bar $tap $contact $left_edge $y1 $right_edge [expr {$y1 + $ring_w}]
    tap_bar $tap $contact $left_edge [expr {$y2 - $ring_w}] $right_edge $y2
    tap_bar $tap $contact $left_edge $y1 [expr {$left_edge + $ring_w}] $y2
    tap_bar $tap $contact [expr {$right_edge - $ring_w}] $y1 $right_edge $y2
}
tap_bar psd psc $left_edge $strip $right_edge [expr {$strip + $ring_w}]
tap_bar nsd nsc $left_edge $well_strip $right_edge [expr {$well_strip + $ring_w}]
set c1 [expr {($ring_w - 0.17) / 2}]
rect viali [expr {$left_edge + $c1}] [expr {$base(n) + $c1}] [expr {$right_edge - $c1}] [expr {$base(n) + $ring_w - $c1}]
rect metal1 $left_edge [expr {$base(n) - 0.1}] $right_edge [expr {$base(n) + 0.5}]
foreach y [list $strip $well_strip] {
    rect viali [expr {$left_edge + $c1}] [expr {$y + $c1}] [expr {$right_edge - $c1}] [expr {$y + $ring_w - $c1}]
    rect metal1 $left_edge [expr {$y - 0.08}] $right_edge [expr {$y + 0.5}]
}
rect nwell [expr {$left_edge - 0.3}] $well_bottom [expr {$right_edge + 0.3}] $well_top

# via stack from metal1 to metal3, centred at x y
proc stack {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# devices: straps and terminals on the side that faces the row's channel
array set diff  {n ndiff p pdiff}
array set diffc {n ndiffc p pdiffc}
array set tap_layer   {n psd p nsd}
array set tap_contact {n psc p nsc}
set risers {}
foreach row $row_names {
    set r [rail $row]
    set kind $row_kind($row)
    set facing $row_facing($row)
    set side $row_channel($row)
    foreach item $placed($row) {
        set x [dict get $item x]
        set y0 $body($row)
        if {[dict get $item kind] eq "space"} { continue }
        if {[dict get $item kind] eq "res"} {
            set body_l [expr {[dict get $item l] - 0.16}]
            set y1 [expr {$y0 + 0.69}]
            set heads [list $x [expr {$x + 2.16 + $body_l}]]
            foreach head $heads net [dict get $item nets] {
                rect xpc $head $y0 [expr {$head + 2.16}] $y1
                rect viali [expr {$head + 0.085}] [expr {$y0 + 0.08}] [expr {$head + 2.075}] [expr {$y1 - 0.08}]
                rect metal1 [expr {$head + 0.025}] [expr {$y0 + 0.05}] [expr {$head + 2.135}] [expr {$y1 - 0.05}]
                lappend risers [list up $side $net [expr {$head + 1.08}] $y0]
            }
            rect xhrpoly [expr {$x + 2.16}] $y0 [expr {$x + 2.16 + $body_l}] $y1
            continue
        }
        set wf [dict get $item wf]
        if {[dict get $item kind] eq "tap" && $facing eq "up"} { set y0 [expr {$y0 + [row_height $row] - $wf}] }
        set l [dict get $item l]
        set nets [dict get $item nets]
        set nf [expr {[llength $nets] - 1}]
        set width [island_width $row $item]
        set pitch [expr {[sd_width $row $l] + $l}]
        set top [expr {$y0 + $wf}]
        if {$facing eq "up"} {
            set strap [expr {$top + 0.2}]
            set far [expr {$y0 - 0.13}]
        } else {
            set strap [expr {$y0 - 0.53}]
            set far [expr {$top + 0.13}]
        }
        set contact $diffc($kind)
        if {[dict get $item kind] eq "tap"} {
            set contact $tap_contact($kind)
            rect $tap_layer($kind) $x $y0 [expr {$x + $width}] $top
        } else {
            set xc [gate_x $row $item]
            rect $diff($kind) $x $y0 [expr {$x + $width}] $top
            for {set i 0} {$i < $nf} {incr i} {
                set xg [expr {$x + [sd_width $row $l] + $i * $pitch}]
                rect poly $xg [expr {min($far, $y0)}] [expr {$xg + $l}] [expr {max($far, $top)}]
                if {$facing eq "up"} {
                    rect poly $xg $top [expr {$xg + $l}] $strap
                } else {
                    rect poly $xg [expr {$strap + 0.33}] [expr {$xg + $l}] $y0
                }
                rect [dict get $item type] $xg $y0 [expr {$xg + $l}] $top
            }
            set first_gate [expr {$x + [sd_width $row $l]}]
            set last_gate [expr {$x + $width - [sd_width $row $l]}]
            rect poly [expr {min($first_gate, $xc - 0.165)}] $strap [expr {max($last_gate, $xc + 0.165)}] [expr {$strap + 0.33}]
            rect pc [expr {$xc - 0.085}] [expr {$strap + 0.08}] [expr {$xc + 0.085}] [expr {$strap + 0.25}]
            rect locali [expr {$xc - 0.165}] [expr {$strap + 0.04}] [expr {$xc + 0.165}] [expr {$strap + 0.29}]
            rect viali [expr {$xc - 0.085}] [expr {$strap + 0.08}] [expr {$xc + 0.085}] [expr {$strap + 0.25}]
            rect metal1 [expr {$xc - 0.145}] [expr {$strap + 0.05}] [expr {$xc + 0.145}] [expr {$strap + 0.28}]
            set gate [dict get $item gate]
            set pad [expr {$strap + 0.165}]
            if {$gate eq $r} {
                rect metal1 [expr {$xc - $riser_w / 2}] [expr {min($rail_edge($row), $pad)}] [expr {$xc + $riser_w / 2}] [expr {max($rail_edge($row), $pad)}]
            } elseif {$facing eq "up"} {
                lappend risers [list up $side $gate $xc [expr {$strap + 0.05}]]
            } else {
                lappend risers [list down $side $gate $xc $pad]
            }
        }
        set i 0
        foreach net $nets {
            set xs [stripe_x $row $item $i]
            rect $contact [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$top - 0.06}]
            rect locali [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$top + 0.02}]

            # metal1 only at the stripe's end that faces where the net goes
            set toward_top [expr {($net eq $r) == ($facing eq "down")}]
            set pad [expr {min($pad_h, $wf)}]
            set p1 [expr {$toward_top ? $top - $pad : $y0}]
            set p2 [expr {$toward_top ? $top : $y0 + $pad}]
            rect viali [expr {$xs - 0.085}] [expr {$p1 + 0.06}] [expr {$xs + 0.085}] [expr {$p2 - 0.06}]
            rect metal1 [expr {$xs - 0.115}] $p1 [expr {$xs + 0.115}] $p2
            if {$net eq $r} {
                rect metal1 [expr {$xs - $riser_w / 2}] [expr {min($rail_edge($row), $p1)}] [expr {$xs + $riser_w / 2}] [expr {max($rail_edge($row), $p2)}]
            } elseif {$facing eq "up"} {
                lappend risers [list up $side $net $xs $p1]
            } else {
                set y [expr {$y0 - 0.25}]
                rect metal1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $y0
                lappend risers [list down $side $net $xs $y]
            }
            incr i
        }
    }
}

# wells of their own around rows with no rail, one for each run of islands that lie closer
# than the well spacing
foreach row $row_names {
    if {[rail $row] ne "" || $row_kind($row) ne "p"} { continue }
    set wells {}
    foreach item $placed($row) {
        set x1 [expr {[dict get $item x] - $well_margin}]
        set x2 [expr {[dict get $item x] + [island_width $row $item] + $well_margin}]
        if {[llength $wells] && $x1 < [lindex $wells end 1] + $well_space} {
            lset wells end 1 $x2
        } else {
            lappend wells [list $x1 $x2]
        }
    }
    foreach well $wells {
        lassign $well x1 x2
        rect nwell $x1 [expr {$body($row) - $well_margin}] $x2 [expr {$body($row) + [row_height $row] + $well_margin}]
    }
}

# channels: metal2 tracks, metal1 risers from the row below, metal1 or metal3 drops from
# the row above
set metal3 {}
# A drop stays on metal1 unless a riser at the same x climbs past its track, where it
# changes to metal3 through a via stack.
set climbs {}
set blocked_count 0
foreach riser $risers {
    lassign $riser facing side net x y
    if {$facing eq "up"} { lappend climbs [list $side $x [track_y $side $net]] }
}
foreach riser $risers {
    lassign $riser facing side net x y
    set yt [track_y $side $net]
    if {$facing eq "up"} {
        rect metal1 [expr {$x - $wire_w / 2}] $y [expr {$x + $wire_w / 2}] [expr {$yt + 0.2}]
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        continue
    }
    set blocked 0
    foreach climb $climbs {
        lassign $climb cs xn yn
        if {$cs eq $side && abs($xn - $x) < 0.45 && $yn > $yt - 0.5} { set blocked 1; break }
    }
    if {$blocked} {
        incr blocked_count
        stack $x $y
        set box [list [expr {$x - $stack_w / 2}] [expr {$yt - 0.2}] [expr {$x + $stack_w / 2}] [expr {$y + 0.17}]]
        rect metal3 {*}$box
        lappend metal3 $box
        rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    } else {
        rect metal1 [expr {$x - $wire_w / 2}] [expr {$yt - 0.2}] [expr {$x + $wire_w / 2}] $y
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    }
}

# climbs between the channels on metal3, moved along their tracks until clear
proc clear {x1 y1 x2 y2} {
    global metal3
    foreach shape $metal3 {
        lassign $shape a1 b1 a2 b2
        if {$x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} { return 0 }
    }
    return 1
}
# A climb may stretch both of its tracks by a few um to find a clear place.
proc stretch {side net x} {
    upvar #0 track($side) tracks_here
    lassign [dict get $tracks_here $net] k left right
    set left [expr {min($left, $x - 0.25)}]
    set right [expr {max($right, $x + 0.25)}]
    dict for {other span} $tracks_here {
        lassign $span k2 a b
        if {$other ne $net && $k2 == $k && $left < $b + 0.3 && $a < $right + 0.3} { return {} }
    }
    return [list $k $left $right]
}
foreach jumper $jumpers {
    lassign $jumper net side x
    set ya [track_y $side $net]
    set yb [track_y b $net]
    set found 0
    for {set step 0} {$step < 80 && !$found} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            set span_a [stretch $side $net $candidate]
            set span_b [stretch b $net $candidate]
            if {$span_a eq "" || $span_b eq ""} { continue }
            set box [list [expr {$candidate - $stack_w / 2}] [expr {min($ya, $yb) - 0.2}] [expr {$candidate + $stack_w / 2}] [expr {max($ya, $yb) + 0.2}]]
            if {[clear {*}$box]} { set found 1; break }
        }
    }
    if {!$found} { puts "no clear climb for $net"; quit -noprompt }
    dict set track($side) $net $span_a
    dict set track(b) $net $span_b
    rect metal3 {*}$box
    lappend metal3 $box
    foreach y [list $ya $yb] {
        rect via2 [expr {$candidate - 0.14}] [expr {$y - 0.14}] [expr {$candidate + 0.14}] [expr {$y + 0.14}]
    }
}

foreach side {a b c} {
    dict for {net span} $track($side) {
        lassign $span k left right
        set y [track_y $side $net]
        rect metal2 $left [expr {$y - $track_w / 2}] $right [expr {$y + $track_w / 2}]
    }
}

# ports
proc port_label {name layer x y} {
    box values [format %.3fum [grid $x]] [format %.3fum [grid $y]] [format %.3fum [grid $x]] [format %.3fum [grid $y]]
    label $name c $layer
}
set order 1
foreach name {vdd vss vfb xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn fbp fbn} {
    if {$name eq "vss"} {
        port_label vss metal1 [expr {$left_edge + 0.5}] [expr {$base(n) + 0.2}]
    } elseif {$name eq "vdd"} {
        port_label vdd metal1 [expr {$left_edge + 0.5}] [expr {$well_strip + 0.2}]
    } else {
        set side [lindex [lmap side {b a c} {expr {[dict exists $track($side) $name] ? $side : [continue]}}] 0]
        port_label $name metal2 [expr {[lindex [dict get $track($side) $name] 1] + 0.03}] [track_y $side $name]
    }
    port make $order
    incr order
}

select top cell
set width [expr {$right_edge - $left_edge}]
set height [expr {$well_top - $base(n) + 0.1}]
puts "hurla_asdm_core: [format %.2f $width] um by [format %.2f $height] um, tracks $tracks(a), $tracks(b) and $tracks(c), $blocked_count drops and [llength $jumpers] climbs on metal3"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
