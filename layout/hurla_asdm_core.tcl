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

# driver, one side; the output stage keeps its drawn finger count
set drv_en_n_w 0.42;    set drv_en_p_w 0.84
set drv_level_p_w 1;    set drv_level_n_w 1
set drv_off_w 0.42
set drv_inv_n_w 0.42;   set drv_inv_p_w 0.84
set drv_nand_w 2
set drv_nor_p_w 4;      set drv_nor_n_w 1
set drv_out_p_w 20;     set drv_out_n_w 8;   set drv_out_nf 4

# drawing rules (um)
set finger_max 2.5
set sd 0.34
set gap_same 1.0
set gap_type 1.4
set gap_res 1.6
set track_w 0.3
set track_pitch 0.5
set riser_w 0.26
set spine_w 0.4
set spine_pitch 0.9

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

proc preamp {name inp inn outp outn nbias} {
    global pre_in_w pre_in_l pre_in_fpu pre_tail_w pre_tail_l pre_tail_m pre_tail_fpu pre_deg_l
    global pre_diode_w pre_diode_l pre_diode_fpu pre_cross_w pre_cross_l pre_cross_fpu
    set srcn ${name}_srcn
    set srcp ${name}_srcp
    align
    pair n lvt $pre_in_w $pre_in_l $pre_in_fpu 1 [list $outn $inp $srcn] [list $outp $inn $srcp]
    resistor n $pre_deg_l $srcp $srcn
    pair n std $pre_tail_w $pre_tail_l $pre_tail_fpu $pre_tail_m [list $srcn $nbias vss] [list $srcp $nbias vss]
    pair p lvt $pre_diode_w $pre_diode_l $pre_diode_fpu 1 [list $outn $outn vdd] [list $outp $outp vdd]
    pair p lvt $pre_cross_w $pre_cross_l $pre_cross_fpu 1 [list $outn $outp vdd] [list $outp $outn vdd]
}

proc schmitt {name inp inn outp outn nbias en hys} {
    global sch_in_w sch_in_l sch_in_fpu sch_tail_w sch_tail_l sch_tail_m sch_tail_fpu sch_deg_l
    global sch_diode_w sch_diode_l sch_diode_fpu sch_cross_w sch_cross_l sch_cross_fpu
    global sch_switch_w sch_branch_w sch_code_n_w sch_code_p_w sch_enable_w
    set srcn ${name}_srcn
    set srcp ${name}_srcp
    align
    pair n lvt $sch_in_w $sch_in_l $sch_in_fpu 1 [list $outn $inp $srcn] [list $outp $inn $srcp]
    resistor n $sch_deg_l $srcp $srcn
    pair n std $sch_tail_w $sch_tail_l $sch_tail_fpu $sch_tail_m [list $srcn $nbias vss] [list $srcp $nbias vss]
    pair p std $sch_diode_w $sch_diode_l $sch_diode_fpu 1 [list $outn $outn vdd] [list $outp $outp vdd]
    pair p std $sch_cross_w $sch_cross_l $sch_cross_fpu 1 [list $outn $outp vdd] [list $outp $outn vdd]
    device p std $sch_enable_w 0.15 $outp $en vdd
    device p std $sch_enable_w 0.15 $outn $en vdd
    foreach bit {0 1 2} {
        set code [lindex $hys [expr {2 - $bit}]]
        set code_b ${name}_hys_b$bit
        device n std $sch_code_n_w 0.15 $code_b $code vss
        device p std $sch_code_p_w 0.15 $code_b $code vdd
        device p std [lindex $sch_switch_w $bit] 0.15 ${name}_src${bit}n $code_b vdd
        device p std [lindex $sch_branch_w $bit] 0.15 $outn $outp ${name}_src${bit}n
        device p std [lindex $sch_branch_w $bit] 0.15 $outp $outn ${name}_src${bit}p
        device p std [lindex $sch_switch_w $bit] 0.15 ${name}_src${bit}p $code_b vdd
    }
}

proc driver {name inp inn en pwmp pwmn} {
    global drv_en_n_w drv_en_p_w drv_level_p_w drv_level_n_w drv_off_w drv_inv_n_w drv_inv_p_w
    global drv_nand_w drv_nor_p_w drv_nor_n_w drv_out_p_w drv_out_n_w drv_out_nf
    set en_b ${name}_en_b
    align
    device n std $drv_en_n_w 0.15 $en_b $en vss
    device p std $drv_en_p_w 0.15 $en_b $en vdd
    foreach side {a b} in [list $inp $inn] other [list $inn $inp] out [list $pwmp $pwmn] {
        set m ${name}_m$side
        set o ${name}_o$side
        set x ${name}_x$side
        set gp ${name}_gp$side
        set gn ${name}_gn$side
        set nn ${name}_n$side
        set q ${name}_q$side

        # level shift into a rail-to-rail inverter
        device p std $drv_level_p_w 0.15 $m $in vdd
        device n std $drv_level_n_w 0.15 $m $m vss
        device p std $drv_level_p_w 0.15 $o $other vdd
        device n std $drv_level_n_w 0.15 $o $m vss
        if {$side eq "a"} {
            device n std $drv_off_w 0.15 $o $en_b vss
        } else {
            device p std $drv_off_w 0.15 $o $en vdd
        }
        device n std $drv_inv_n_w 0.15 $x $o vss
        device p std $drv_inv_p_w 0.15 $x $o vdd

        # nand and nor that tristate the output stage
        device p std $drv_nand_w 0.15 $gp $x vdd
        device p std $drv_nand_w 0.15 $gp $en vdd
        device n std $drv_nand_w 0.15 $gp $x $nn
        device n std $drv_nand_w 0.15 $nn $en vss
        device p std $drv_nor_p_w 0.15 $q $en_b vdd
        device p std $drv_nor_p_w 0.15 $gn $x $q
        device n std $drv_nor_n_w 0.15 $gn $x vss
        device n std $drv_nor_n_w 0.15 $gn $en_b vss

        device p std $drv_out_p_w 0.15 $out $gp vdd $drv_out_nf
        device n std $drv_out_n_w 0.15 $out $gn vss $drv_out_nf
    }
}

# the core
preamp xpre1 xp xn a1p a1n nbias
preamp xpre2 a1p a1n a2p a2n nbias
schmitt xschmitt a2p a2n sp sn nbias en {hys_2 hys_1 hys_0}
driver xdriver sp sn en pwmp pwmn

# placement in x: terminals are {net x} for the channel, rails are painted later
proc island_width {item} {
    global sd
    if {[dict get $item kind] eq "res"} {
        return [expr {4.32 + [dict get $item l] - 0.16}]
    }
    set nf [expr {[llength [dict get $item nets]] - 1}]
    return [expr {($nf + 1) * $sd + $nf * [dict get $item l]}]
}

set cursor(n) 0.0
set cursor(p) 0.0
set last(n) ""
set last(p) ""
set index(n) 0
set index(p) 0
set length(n) [llength $rows(n)]
set length(p) [llength $rows(p)]
set placed(n) {}
set placed(p) {}

# walk both rows together so that every leaf starts at the same x in both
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
                set gap $gap_same
            }
            # the previous island's gate contact sits right of its diffusion
            if {$last($row) ne "" && $last($row) ne "res"} { set gap [expr {$gap + 0.4}] }
            set x [grid [expr {$cursor($row) + $gap}]]
            dict set item x $x
            lappend placed($row) $item
            set cursor($row) [expr {$x + [island_width $item]}]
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

# terminals of each row: risers to the channel and drops to the rail
set terminals(n) {}
set terminals(p) {}
foreach row {n p} {
    set r [rail $row]
    foreach item $placed($row) {
        set x [dict get $item x]
        if {[dict get $item kind] eq "res"} {
            set width [island_width $item]
            lappend terminals($row) [list [lindex [dict get $item nets] 0] [expr {$x + 1.08}]]
            lappend terminals($row) [list [lindex [dict get $item nets] 1] [expr {$x + $width - 1.08}]]
            continue
        }
        set pitch [expr {$sd + [dict get $item l]}]
        set i 0
        foreach net [dict get $item nets] {
            if {$net ne $r} { lappend terminals($row) [list $net [expr {$x + $i * $pitch + $sd / 2}]] }
            incr i
        }
        set gate [dict get $item gate]
        if {$gate ne $r} { lappend terminals($row) [list $gate [expr {$x + [island_width $item] + 0.4}]] }
    }
}

# nets in both channels get a metal3 spine across the PMOS row
foreach row {n p} {
    foreach terminal $terminals($row) {
        lassign $terminal net x
        dict lappend spread($row) $net $x
    }
}
set spines {}
foreach net [dict keys $spread(n)] {
    if {![dict exists $spread(p) $net]} continue
    set xs [concat [dict get $spread(n) $net] [dict get $spread(p) $net]]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set step 0
    while 1 {
        set candidate [grid [expr {$centre + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]]
        set free 1
        foreach spine $spines {
            if {abs([lindex $spine 1] - $candidate) < $spine_pitch - 1e-6} { set free 0; break }
        }
        if {$free} break
        incr step
    }
    lappend spines [list $net $candidate]
    dict lappend spread(n) $net $candidate
    dict lappend spread(p) $net $candidate
}

# tracks: left-edge assignment of each net's span
foreach row {n p} {
    set segments {}
    dict for {net xs} $spread($row) {
        lappend segments [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set segments [lsort -real -index 1 $segments]
    set ends {}
    set track($row) [dict create]
    foreach segment $segments {
        lassign $segment net left right
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.3 < $left} { set chosen $k; break }
        }
        if {$chosen < 0} { set chosen [llength $ends]; lappend ends $right } else { lset ends $chosen $right }
        dict set track($row) $net [list $chosen $left $right]
    }
    set tracks($row) [llength $ends]
}

# heights
proc row_height {row} {
    global placed
    set height 0.69
    foreach item $placed($row) {
        if {[dict get $item kind] eq "mos"} { set height [expr {max($height, [dict get $item wf])}] }
    }
    return $height
}

set ring_w 0.42
set base(n) 0.0
set body(n) [expr {$base(n) + 1.1}]
set ring_top(n) [expr {$body(n) + [row_height n] + 0.2 + 0.33 + 0.35}]
set channel(n) [expr {$ring_top(n) + $ring_w + 0.75}]
set well_bottom [expr {$channel(n) + ($tracks(n) - 1) * $track_pitch + 0.9}]
set base(p) [expr {$well_bottom + 0.3}]
set body(p) [expr {$base(p) + 1.1}]
set ring_top(p) [expr {$body(p) + [row_height p] + 0.2 + 0.33 + 0.35}]
set well_top [expr {$ring_top(p) + $ring_w + 0.3}]
set channel(p) [expr {$well_top + 0.75}]
set right_edge [expr {max($cursor(n), $cursor(p)) + 1.4}]
set left_edge -1.2

proc track_y {row net} {
    global track channel track_pitch
    return [expr {$channel($row) + [lindex [dict get $track($row) $net] 0] * $track_pitch}]
}

load hurla_asdm_core
box values 0 0 0 0
select top cell
erase

# guard rings: substrate taps around the NMOS row, well taps around the PMOS row
foreach row {n p} tap {psd nsd} contact {psc nsc} {
    set y1 $base($row)
    set y2 [expr {$ring_top($row) + $ring_w}]
    set x1 $left_edge
    set x2 $right_edge
    rect $tap $x1 $y1 $x2 [expr {$y1 + $ring_w}]
    rect $tap $x1 [expr {$y2 - $ring_w}] $x2 $y2
    rect $tap $x1 $y1 [expr {$x1 + $ring_w}] $y2
    rect $tap [expr {$x2 - $ring_w}] $y1 $x2 $y2
    rect locali $x1 $y1 $x2 [expr {$y1 + $ring_w}]
    rect locali $x1 [expr {$y2 - $ring_w}] $x2 $y2
    rect locali $x1 $y1 [expr {$x1 + $ring_w}] $y2
    rect locali [expr {$x2 - $ring_w}] $y1 $x2 $y2
    set c1 [expr {($ring_w - 0.17) / 2}]
    set c2 [expr {$c1 + 0.17}]
    rect $contact [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y1 + $c2}]
    rect $contact [expr {$x1 + $c1}] [expr {$y2 - $c2}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]
    rect $contact [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x1 + $c2}] [expr {$y2 - $c1}]
    rect $contact [expr {$x2 - $c2}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]
    rect viali [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y1 + $c2}]
    rect metal1 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y1 + 0.5}]
}
rect nwell [expr {$left_edge - 0.3}] $well_bottom [expr {$right_edge + 0.3}] $well_top

# devices
set diff(n) ndiff
set diff(p) pdiff
set diffc(n) ndiffc
set diffc(p) pdiffc
set risers {}
foreach row {n p} {
    set r [rail $row]
    set rail_top [expr {$base($row) + 0.5}]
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
        set top [expr {$y0 + $wf}]
        set strap [expr {$top + 0.2}]
        set xc [expr {$x + $width + 0.4}]
        rect $diff($row) $x $y0 [expr {$x + $width}] $top
        for {set i 0} {$i < $nf} {incr i} {
            set xg [expr {$x + $sd + $i * ($sd + $l)}]
            rect poly $xg [expr {$y0 - 0.13}] [expr {$xg + $l}] $y0
            rect poly $xg $top [expr {$xg + $l}] $strap
            rect [dict get $item type] $xg $y0 [expr {$xg + $l}] $top
        }
        rect poly [expr {$x + $sd}] $strap [expr {$xc + 0.165}] [expr {$strap + 0.33}]
        rect pc [expr {$xc - 0.085}] [expr {$strap + 0.08}] [expr {$xc + 0.085}] [expr {$strap + 0.25}]
        rect locali [expr {$xc - 0.165}] [expr {$strap + 0.04}] [expr {$xc + 0.165}] [expr {$strap + 0.29}]
        rect viali [expr {$xc - 0.085}] [expr {$strap + 0.08}] [expr {$xc + 0.085}] [expr {$strap + 0.25}]
        rect metal1 [expr {$xc - 0.145}] [expr {$strap + 0.05}] [expr {$xc + 0.145}] [expr {$strap + 0.28}]
        set gate [dict get $item gate]
        if {$gate eq $r} {
            rect metal1 [expr {$xc - $riser_w / 2}] $rail_top [expr {$xc + $riser_w / 2}] [expr {$strap + 0.28}]
        } else {
            lappend risers [list $row $gate $xc [expr {$strap + 0.05}]]
        }
        set i 0
        foreach net $nets {
            set xs [expr {$x + $i * ($sd + $l) + $sd / 2}]
            rect $diffc($row) [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$top - 0.06}]
            rect locali [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$top + 0.02}]
            rect viali [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$top - 0.06}]
            if {$net eq $r} {
                rect metal1 [expr {$xs - $riser_w / 2}] $rail_top [expr {$xs + $riser_w / 2}] $top
            } else {
                lappend risers [list $row $net $xs $y0]
            }
            incr i
        }
    }
}

# channels
foreach row {n p} {
    dict for {net span} $track($row) {
        lassign $span k left right
        set y [track_y $row $net]
        rect metal2 $left [expr {$y - $track_w / 2}] $right [expr {$y + $track_w / 2}]
    }
}
foreach riser $risers {
    lassign $riser row net x y
    set yt [track_y $row $net]
    rect metal1 [expr {$x - $riser_w / 2}] $y [expr {$x + $riser_w / 2}] [expr {$yt + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
}
foreach spine $spines {
    lassign $spine net x
    set y1 [track_y n $net]
    set y2 [track_y p $net]
    rect metal3 [expr {$x - $spine_w / 2}] [expr {$y1 - 0.2}] [expr {$x + $spine_w / 2}] [expr {$y2 + 0.2}]
    foreach y [list $y1 $y2] {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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
        port_label vdd metal1 [expr {$left_edge + 0.5}] [expr {$base(p) + 0.43}]
    } else {
        set row [expr {[dict exists $track(n) $name] ? "n" : "p"}]
        port_label $name metal2 [expr {[lindex [dict get $track($row) $name] 1] + 0.03}] [track_y $row $name]
    }
    port make $order
    incr order
}

select top cell
puts "hurla_asdm_core: [format %.2f [expr {$right_edge - $left_edge}]] um by [format %.2f [expr {[track_y p [lindex [dict keys $track(p)] end]] - $base(n)}]] um, tracks $tracks(n) and $tracks(p), spines [llength $spines]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
