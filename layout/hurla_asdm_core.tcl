# HURLA ASDM core drawn in Magic: run from the project root by make layout

# preamplifier (two instances)
set pre_in_w 8;      set pre_in_l 0.15;    set pre_in_fpu 2
set pre_tail_w 8;    set pre_tail_l 0.5;   set pre_tail_m 2;   set pre_tail_fpu 4
set pre_deg_l 6
set pre_diode_w 8;   set pre_diode_l 0.35; set pre_diode_fpu 2
set pre_cross_w 1;   set pre_cross_l 0.35; set pre_cross_fpu 1

# Schmitt trigger, hysteresis branches listed from code bit 0 to bit 2
set sch_in_w 4;      set sch_in_l 0.15;    set sch_in_fpu 1
set sch_tail_w 8;    set sch_tail_l 0.5;   set sch_tail_m 3;   set sch_tail_fpu 6
set sch_deg_l 13.9
set sch_diode_w 3;   set sch_diode_l 0.15; set sch_diode_fpu 1
set sch_cross_w 4.5; set sch_cross_l 0.15; set sch_cross_fpu 1
set sch_switch_w {2 4 8}
set sch_branch_w {0.42 0.84 1.68}
set sch_code_n_w 0.42
set sch_code_p_w 0.84
set sch_enable_w 0.42
set sch_logic_l 0.15

# driver, one side; the output stage keeps its drawn finger count
set drv_en_n_w 0.42;    set drv_en_p_w 0.84
set drv_level_p_w 1;    set drv_level_n_w 1
set drv_off_w 0.42
set drv_inv_n_w 0.42;   set drv_inv_p_w 0.84
set drv_nand_w 2
set drv_nor_p_w 4;      set drv_nor_n_w 1
set drv_out_p_w 20;     set drv_out_n_w 8;   set drv_out_nf 4
set drv_l 0.15

# drawing rules (um)
set finger_max 2.5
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

if {![info exists out]} { set out build/layout/hurla_asdm_core.gds }

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [grid $x1]] [format %.3fum [grid $y1]] \
        [format %.3fum [grid $x2]] [format %.3fum [grid $y2]]
    paint $layer
}

# device lists: each row holds islands, left to right
set rows(n) {}
set rows(p) {}

proc island {row type wf l nets gate} {
    global rows
    lappend rows($row) [dict create kind mos type $type wf [grid $wf] l $l nets $nets gate $gate]
}

proc resistor {row l a b} {
    global rows
    lappend rows($row) [dict create kind res type res l $l nets [list $a $b]]
}

proc align {} {
    global rows
    lappend rows(n) [dict create kind align]
    lappend rows(p) [dict create kind align]
}

proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

proc rail {row} { return [expr {$row eq "n" ? "vss" : "vdd"}] }

proc fettype {row flavour} {
    set base [expr {$row eq "n" ? "nfet" : "pfet"}]
    return [expr {$flavour eq "lvt" ? "${base}lvt" : $base}]
}

# one device, folded into fingers no wider than finger_max
proc device {row flavour w l d g s {nf 1}} {
    global finger_max
    set fingers [expr {max($nf, int(ceil($w / $finger_max - 1e-9)))}]
    island $row [fettype $row $flavour] [expr {double($w) / $fingers}] $l [alternate $s $d $fingers] $g
}

# matched pair in ABBA with a dummy at each end, each unit folded into fpu fingers
proc pair {row flavour w l fpu m a b} {
    set type [fettype $row $flavour]
    set wf [expr {double($w) * $m / (2 * $fpu)}]
    set r [rail $row]
    island $row $type $wf $l [list $r $r] $r
    foreach device [list $a $b $b $a] {
        lassign $device d g s
        island $row $type $wf $l [alternate $s $d $fpu] $g
    }
    island $row $type $wf $l [list $r $r] $r
}

# preamplifier parts: input pair, bias (tails and degeneration), loads
proc preamp_input {name inp inn outp outn} {
    global pre_in_w pre_in_l pre_in_fpu
    pair n lvt $pre_in_w $pre_in_l $pre_in_fpu 1 [list $outn $inp ${name}_srcn] [list $outp $inn ${name}_srcp]
}

proc preamp_bias {name nbias} {
    global pre_tail_w pre_tail_l pre_tail_m pre_tail_fpu pre_deg_l
    pair n std $pre_tail_w $pre_tail_l $pre_tail_fpu $pre_tail_m [list ${name}_srcn $nbias vss] [list ${name}_srcp $nbias vss]
    resistor n $pre_deg_l ${name}_srcp ${name}_srcn
}

proc preamp_loads {name outp outn} {
    global pre_diode_w pre_diode_l pre_diode_fpu pre_cross_w pre_cross_l pre_cross_fpu
    pair p lvt $pre_diode_w $pre_diode_l $pre_diode_fpu 1 [list $outn $outn vdd] [list $outp $outp vdd]
    pair p lvt $pre_cross_w $pre_cross_l $pre_cross_fpu 1 [list $outn $outp vdd] [list $outp $outn vdd]
}

# Schmitt trigger parts, the hysteresis branches listed from code bit 0 to bit 2
proc schmitt_input {name inp inn outp outn} {
    global sch_in_w sch_in_l sch_in_fpu
    pair n lvt $sch_in_w $sch_in_l $sch_in_fpu 1 [list $outn $inp ${name}_srcn] [list $outp $inn ${name}_srcp]
}

proc schmitt_bias {name nbias} {
    global sch_tail_w sch_tail_l sch_tail_m sch_tail_fpu sch_deg_l
    pair n std $sch_tail_w $sch_tail_l $sch_tail_fpu $sch_tail_m [list ${name}_srcn $nbias vss] [list ${name}_srcp $nbias vss]
    resistor n $sch_deg_l ${name}_srcp ${name}_srcn
}

proc schmitt_loads {name outp outn en} {
    global sch_diode_w sch_diode_l sch_diode_fpu sch_cross_w sch_cross_l sch_cross_fpu sch_enable_w sch_branch_w sch_logic_l
    pair p std $sch_diode_w $sch_diode_l $sch_diode_fpu 1 [list $outn $outn vdd] [list $outp $outp vdd]
    pair p std $sch_cross_w $sch_cross_l $sch_cross_fpu 1 [list $outn $outp vdd] [list $outp $outn vdd]
    device p std $sch_enable_w $sch_logic_l $outp $en vdd
    device p std $sch_enable_w $sch_logic_l $outn $en vdd
    foreach bit {0 1 2} {
        device p std [lindex $sch_branch_w $bit] $sch_logic_l $outn $outp ${name}_src${bit}n
        device p std [lindex $sch_branch_w $bit] $sch_logic_l $outp $outn ${name}_src${bit}p
    }
}

proc schmitt_code {name hys} {
    global sch_switch_w sch_code_n_w sch_code_p_w sch_logic_l
    foreach bit {0 1 2} {
        set code [lindex $hys [expr {2 - $bit}]]
        set code_b ${name}_hys_b$bit
        device n std $sch_code_n_w $sch_logic_l $code_b $code vss
        device p std $sch_code_p_w $sch_logic_l $code_b $code vdd
        device p std [lindex $sch_switch_w $bit] $sch_logic_l ${name}_src${bit}n $code_b vdd
        device p std [lindex $sch_switch_w $bit] $sch_logic_l ${name}_src${bit}p $code_b vdd
    }
}

# each gate's NMOS faces its PMOS across the channel, so every group starts aligned
proc driver {name inp inn en pwmp pwmn} {
    global drv_en_n_w drv_en_p_w drv_level_p_w drv_level_n_w drv_off_w drv_inv_n_w drv_inv_p_w
    global drv_nand_w drv_nor_p_w drv_nor_n_w drv_out_p_w drv_out_n_w drv_out_nf drv_l
    set en_b ${name}_en_b
    align
    device n std $drv_en_n_w $drv_l $en_b $en vss
    device p std $drv_en_p_w $drv_l $en_b $en vdd
    foreach side {a b} in [list $inp $inn] other [list $inn $inp] out [list $pwmp $pwmn] {
        set m ${name}_m$side
        set o ${name}_o$side
        set x ${name}_x$side
        set gp ${name}_gp$side
        set gn ${name}_gn$side
        set nn ${name}_n$side
        set q ${name}_q$side

        # level shift
        align
        device p std $drv_level_p_w $drv_l $m $in vdd
        device p std $drv_level_p_w $drv_l $o $other vdd
        device n std $drv_level_n_w $drv_l $m $m vss
        device n std $drv_level_n_w $drv_l $o $m vss
        if {$side eq "a"} {
            device n std $drv_off_w $drv_l $o $en_b vss
        } else {
            device p std $drv_off_w $drv_l $o $en vdd
        }

        # inverter
        align
        device n std $drv_inv_n_w $drv_l $x $o vss
        device p std $drv_inv_p_w $drv_l $x $o vdd

        # nand and nor that tristate the output stage
        align
        device p std $drv_nand_w $drv_l $gp $x vdd
        device p std $drv_nand_w $drv_l $gp $en vdd
        device n std $drv_nand_w $drv_l $gp $x $nn
        device n std $drv_nand_w $drv_l $nn $en vss
        align
        device p std $drv_nor_p_w $drv_l $q $en_b vdd
        device p std $drv_nor_p_w $drv_l $gn $x $q
        device n std $drv_nor_n_w $drv_l $gn $x vss
        device n std $drv_nor_n_w $drv_l $gn $en_b vss
        align
        device p std $drv_out_p_w $drv_l $out $gp vdd $drv_out_nf
        device n std $drv_out_n_w $drv_l $out $gn vss $drv_out_nf
    }
}

# floorplan: bias and trim code devices on the left, then each stage's input pair under
# its loads, so that the signal nets between stages stay short
preamp_bias xpre1 nbias
preamp_bias xpre2 nbias
schmitt_bias xschmitt nbias
schmitt_code xschmitt {hys_2 hys_1 hys_0}
align
preamp_input xpre1 xp xn a1p a1n
preamp_loads xpre1 a1p a1n
align
preamp_input xpre2 a1p a1n a2p a2n
preamp_loads xpre2 a2p a2n
align
schmitt_input xschmitt a2p a2n sp sn
schmitt_loads xschmitt sp sn en
driver xdriver sp sn en pwmp pwmn

# PMOS terminals rise on metal3 from via stacks, so their pitch must hold a stack
proc sd_width {item} {
    global sd stack_pitch
    if {[dict get $item row] eq "p"} { return [expr {max($sd, $stack_pitch - [dict get $item l])}] }
    return $sd
}

proc contact_offset {row} { return [expr {$row eq "n" ? 0.4 : 0.45}] }

proc island_width {item} {
    if {[dict get $item kind] eq "res"} {
        return [expr {4.32 + [dict get $item l] - 0.16}]
    }
    set nf [expr {[llength [dict get $item nets]] - 1}]
    set width [sd_width $item]
    return [expr {($nf + 1) * $width + $nf * [dict get $item l]}]
}

proc stripe_x {item i} {
    set width [sd_width $item]
    return [expr {[dict get $item x] + $i * ($width + [dict get $item l]) + $width / 2}]
}

proc gate_x {item} {
    return [expr {[dict get $item x] + [island_width $item] + [contact_offset [dict get $item row]]}]
}

# placement in x, both rows walked together so that every part starts at the same x in both
foreach row {n p} {
    set cursor($row) 0.0
    set last($row) ""
    set index($row) 0
    set length($row) [llength $rows($row)]
    set placed($row) {}
}
while {$index(n) < $length(n) || $index(p) < $length(p)} {
    set waiting 0
    foreach row {n p} {
        while {$index($row) < $length($row)} {
            set item [lindex $rows($row) $index($row)]
            if {[dict get $item kind] eq "align"} { incr waiting; break }
            set type [dict get $item type]
            if {$last($row) eq ""} {
                set gap 0.0
            } elseif {$type eq "res" || $last($row) eq "res"} {
                set gap $gap_res
            } elseif {$type ne $last($row)} {
                set gap $gap_type
            } else {
                set gap [expr {$row eq "n" ? $gap_same : $gap_same + 0.15}]
            }
            if {$last($row) ne "" && $last($row) ne "res"} { set gap [expr {$gap + [contact_offset $row]}] }
            dict set item row $row
            dict set item x [grid [expr {$cursor($row) + $gap}]]
            lappend placed($row) $item
            set cursor($row) [expr {[dict get $item x] + [island_width $item]}]
            set last($row) $type
            incr index($row)
        }
        if {$index($row) >= $length($row)} { incr waiting }
    }
    if {$waiting == 2} {
        set start [expr {max($cursor(n), $cursor(p))}]
        foreach row {n p} {
            if {$index($row) < $length($row)} {
                set cursor($row) $start
                incr index($row)
            }
        }
    }
}

# channel terminals: {net x row}; rail terminals are drawn with the devices
set terminals {}
foreach row {n p} {
    set r [rail $row]
    foreach item $placed($row) {
        set x [dict get $item x]
        if {[dict get $item kind] eq "res"} {
            lassign [dict get $item nets] a b
            lappend terminals [list $a [expr {$x + 1.08}] $row]
            lappend terminals [list $b [expr {$x + [island_width $item] - 1.08}] $row]
            continue
        }
        set i 0
        foreach net [dict get $item nets] {
            if {$net ne $r} { lappend terminals [list $net [stripe_x $item $i] $row] }
            incr i
        }
        if {[dict get $item gate] ne $r} { lappend terminals [list [dict get $item gate] [gate_x $item] $row] }
    }
}

# tracks: a net with more NMOS terminals takes the free track nearest the NMOS row, one
# with more PMOS terminals the free track nearest the PMOS row, busiest nets first
set spread [dict create]
set weight [dict create]
foreach terminal $terminals {
    lassign $terminal net x row
    dict lappend spread $net $x
    if {![dict exists $weight $net]} { dict set weight $net {0 0} }
    set counts [dict get $weight $net]
    lset counts [expr {$row eq "n" ? 0 : 1}] [expr {[lindex $counts [expr {$row eq "n" ? 0 : 1}]] + 1}]
    dict set weight $net $counts
}
set order {}
dict for {net xs} $spread {
    lassign [dict get $weight $net] count_n count_p
    lappend order [list $net [expr {$count_n + $count_p}] [expr {$count_p > $count_n ? "p" : "n"}]]
}
set stacks(n) {}
set stacks(p) {}
set assigned [dict create]
foreach entry [lsort -integer -decreasing -index 1 $order] {
    lassign $entry net count side
    set xs [dict get $spread $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set chosen -1
    for {set k 0} {$k < [llength $stacks($side)]} {incr k} {
        set free 1
        foreach span [lindex $stacks($side) $k] {
            lassign $span a b
            if {$left < $b + 0.3 && $a < $right + 0.3} { set free 0; break }
        }
        if {$free} { set chosen $k; break }
    }
    if {$chosen < 0} { set chosen [llength $stacks($side)]; lappend stacks($side) {} }
    set spans [lindex $stacks($side) $chosen]
    lappend spans [list $left $right]
    lset stacks($side) $chosen $spans
    dict set assigned $net [list $side $chosen $left $right]
}
set tracks [expr {[llength $stacks(n)] + [llength $stacks(p)]}]
set track [dict create]
dict for {net entry} $assigned {
    lassign $entry side k left right
    dict set track $net [list [expr {$side eq "n" ? $k : $tracks - 1 - $k}] $left $right]
}

proc row_height {row} {
    global placed
    set height 0.69
    foreach item $placed($row) {
        if {[dict get $item kind] eq "mos"} { set height [expr {max($height, [dict get $item wf])}] }
    }
    return $height
}

# heights: NMOS row, its ring, the channel, then the PMOS row facing it inside the well
set ring_w 0.42
set base(n) 0.0
set body(n) 1.1
set ring_top(n) [expr {$body(n) + [row_height n] + 0.53 + 0.35}]
set channel [expr {$ring_top(n) + $ring_w + 0.5 + $track_w / 2}]
set well_bottom [expr {$channel + ($tracks - 1) * $track_pitch + $track_w / 2 + 0.5}]
set base(p) [expr {$well_bottom + 0.3}]
set body(p) [expr {$base(p) + $ring_w + 0.35 + 0.53}]
set ring_top(p) [expr {$body(p) + [row_height p] + 0.6}]
set well_top [expr {$ring_top(p) + $ring_w + 0.3}]
set right_edge [expr {max($cursor(n), $cursor(p)) + 1.4}]
set left_edge -1.2

proc track_y {net} {
    global track channel track_pitch
    return [expr {$channel + [lindex [dict get $track $net] 0] * $track_pitch}]
}

load hurla_asdm_core
box values 0 0 0 0
select top cell
erase

# guard rings: substrate taps around the NMOS row, well taps around the PMOS row, each
# tied to its rail on the side away from the channel
foreach row {n p} tap {psd nsd} contact {psc nsc} {
    set y1 $base($row)
    set y2 [expr {$ring_top($row) + $ring_w}]
    set x1 $left_edge
    set x2 $right_edge
    set c1 [expr {($ring_w - 0.17) / 2}]
    set c2 [expr {$c1 + 0.17}]
    foreach layer [list $tap locali] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $ring_w}]
        rect $layer $x1 [expr {$y2 - $ring_w}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $ring_w}] $y2
        rect $layer [expr {$x2 - $ring_w}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y1 + $c2}]
    rect $contact [expr {$x1 + $c1}] [expr {$y2 - $c2}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]
    rect $contact [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x1 + $c2}] [expr {$y2 - $c1}]
    rect $contact [expr {$x2 - $c2}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]
    if {$row eq "n"} {
        rect viali [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y1 + $c2}]
        rect metal1 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y1 + 0.5}]
        set rail_edge(n) [expr {$y1 + 0.5}]
    } else {
        rect viali [expr {$x1 + $c1}] [expr {$y2 - $c2}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]
        rect metal1 $x1 [expr {$y2 - 0.5}] $x2 [expr {$y2 + 0.1}]
        set rail_edge(p) [expr {$y2 - 0.5}]
    }
}
rect nwell [expr {$left_edge - 0.3}] $well_bottom [expr {$right_edge + 0.3}] $well_top

# via stack from metal1 to metal3, centred at x y
proc stack {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# devices: NMOS straps above the diffusion, PMOS straps below it, both facing the channel
set diff(n) ndiff
set diff(p) pdiff
set diffc(n) ndiffc
set diffc(p) pdiffc
set risers {}
foreach row {n p} {
    set r [rail $row]
    set y0 $body($row)
    foreach item $placed($row) {
        set x [dict get $item x]
        if {[dict get $item kind] eq "res"} {
            set body_l [expr {[dict get $item l] - 0.16}]
            set y1 [expr {$y0 + 0.69}]
            set heads [list $x [expr {$x + 2.16 + $body_l}]]
            foreach head $heads net [dict get $item nets] {
                rect xpc $head $y0 [expr {$head + 2.16}] $y1
                rect viali [expr {$head + 0.085}] [expr {$y0 + 0.08}] [expr {$head + 2.075}] [expr {$y1 - 0.08}]
                rect metal1 [expr {$head + 0.025}] [expr {$y0 + 0.05}] [expr {$head + 2.135}] [expr {$y1 - 0.05}]
                lappend risers [list $row $net [expr {$head + 1.08}] $y0]
            }
            rect xhrpoly [expr {$x + 2.16}] $y0 [expr {$x + 2.16 + $body_l}] $y1
            continue
        }
        set wf [dict get $item wf]
        set l [dict get $item l]
        set nets [dict get $item nets]
        set nf [expr {[llength $nets] - 1}]
        set width [island_width $item]
        set pitch [expr {[sd_width $item] + $l}]
        set top [expr {$y0 + $wf}]
        if {$row eq "n"} {
            set strap [expr {$top + 0.2}]
            set far [expr {$y0 - 0.13}]
        } else {
            set strap [expr {$y0 - 0.53}]
            set far [expr {$top + 0.13}]
        }
        set xc [gate_x $item]
        rect $diff($row) $x $y0 [expr {$x + $width}] $top
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$x + [sd_width $item] + $i * $pitch}]
            rect poly $xg [expr {min($far, $y0)}] [expr {$xg + $l}] [expr {max($far, $top)}]
            if {$row eq "n"} {
                rect poly $xg $top [expr {$xg + $l}] $strap
            } else {
                rect poly $xg [expr {$strap + 0.33}] [expr {$xg + $l}] $y0
            }
            rect [dict get $item type] $xg $y0 [expr {$xg + $l}] $top
        }
        rect poly [expr {$x + [sd_width $item]}] $strap [expr {$xc + 0.165}] [expr {$strap + 0.33}]
        rect pc [expr {$xc - 0.085}] [expr {$strap + 0.08}] [expr {$xc + 0.085}] [expr {$strap + 0.25}]
        rect locali [expr {$xc - 0.165}] [expr {$strap + 0.04}] [expr {$xc + 0.165}] [expr {$strap + 0.29}]
        rect viali [expr {$xc - 0.085}] [expr {$strap + 0.08}] [expr {$xc + 0.085}] [expr {$strap + 0.25}]
        rect metal1 [expr {$xc - 0.145}] [expr {$strap + 0.05}] [expr {$xc + 0.145}] [expr {$strap + 0.28}]
        set gate [dict get $item gate]
        set pad [expr {$strap + 0.165}]
        if {$gate eq $r} {
            rect metal1 [expr {$xc - $riser_w / 2}] [expr {min($rail_edge($row), $pad)}] [expr {$xc + $riser_w / 2}] [expr {max($rail_edge($row), $pad)}]
        } elseif {$row eq "n"} {
            lappend risers [list n $gate $xc [expr {$strap + 0.05}]]
        } else {
            lappend risers [list p $gate $xc $pad]
        }
        set i 0
        foreach net $nets {
            set xs [stripe_x $item $i]
            rect $diffc($row) [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$top - 0.06}]
            rect locali [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$top + 0.02}]
            rect viali [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$top - 0.06}]
            rect metal1 [expr {$xs - 0.115}] $y0 [expr {$xs + 0.115}] $top
            if {$net eq $r} {
                rect metal1 [expr {$xs - $riser_w / 2}] [expr {min($rail_edge($row), $y0)}] [expr {$xs + $riser_w / 2}] [expr {max($rail_edge($row), $top)}]
            } elseif {$row eq "n"} {
                lappend risers [list n $net $xs $y0]
            } else {
                set y [expr {$y0 - 0.25}]
                rect metal1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] $y0
                lappend risers [list p $net $xs $y]
            }
            incr i
        }
    }
}

# channel: metal2 tracks, metal1 risers from the NMOS row, metal3 drops from the PMOS row
dict for {net span} $track {
    lassign $span k left right
    set y [track_y $net]
    rect metal2 $left [expr {$y - $track_w / 2}] $right [expr {$y + $track_w / 2}]
}
# A PMOS drop stays on metal1 unless an NMOS riser at the same x climbs past its track,
# where it changes to metal3 through a via stack.
set climbs {}
set blocked_count 0
foreach riser $risers {
    lassign $riser row net x y
    if {$row eq "n"} { lappend climbs [list $x [track_y $net]] }
}
foreach riser $risers {
    lassign $riser row net x y
    set yt [track_y $net]
    if {$row eq "n"} {
        rect metal1 [expr {$x - $wire_w / 2}] $y [expr {$x + $wire_w / 2}] [expr {$yt + 0.2}]
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        continue
    }
    set blocked 0
    foreach climb $climbs {
        lassign $climb xn yn
        if {abs($xn - $x) < 0.45 && $yn > $yt - 0.5} { set blocked 1; break }
    }
    if {$blocked} {
        incr blocked_count
        stack $x $y
        rect metal3 [expr {$x - $stack_w / 2}] [expr {$yt - 0.2}] [expr {$x + $stack_w / 2}] [expr {$y + 0.17}]
        rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    } else {
        rect metal1 [expr {$x - $wire_w / 2}] [expr {$yt - 0.2}] [expr {$x + $wire_w / 2}] $y
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    }
}

# ports
proc port_label {name layer x y} {
    box values [format %.3fum [grid $x]] [format %.3fum [grid $y]] [format %.3fum [grid $x]] [format %.3fum [grid $y]]
    label $name c $layer
}
set order 1
foreach name {vdd vss xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn} {
    if {$name eq "vss"} {
        port_label vss metal1 [expr {$left_edge + 0.5}] [expr {$base(n) + 0.43}]
    } elseif {$name eq "vdd"} {
        port_label vdd metal1 [expr {$left_edge + 0.5}] [expr {$well_top - 0.3 - 0.03}]
    } else {
        port_label $name metal2 [expr {[lindex [dict get $track $name] 1] + 0.03}] [track_y $name]
    }
    port make $order
    incr order
}

select top cell
puts "hurla_asdm_core: [format %.2f [expr {$right_edge - $left_edge}]] um by [format %.2f [expr {$well_top - $base(n) + 0.1}]] um, $tracks tracks, $blocked_count PMOS drops on metal3"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
