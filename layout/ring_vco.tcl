drc off
units internal
snap internal
cellname create ring_vco
load ring_vco

# every wire is a horizontal metal2 track of a bus beside a row of devices, or a vertical metal3
# spine in a margin that joins the tracks of one net. Drain and source strips rise in metal1 to
# their track, gate pads fall in metal1 to theirs. Both kinds are kept by hand in the lists below.

set pitch 0.44
set track_half 0.15
set column_pitch 0.7
set strip_left 0.0
set strip_right 0.0

proc ongrid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc place {device params x y} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

# buses, by strip: the nets of each bus in track order, the first nearest its row
proc strip {name base ngate nsd psd pgate nheight pheight} {
    global strips pitch
    set y [expr {$base + 1.1 + ([llength $ngate] - 1) * $pitch}]
    set yn [expr {$y + 0.75}]
    set ysd [expr {$yn + $nheight + 0.45}]
    set ypsd [expr {$ysd + ([llength $nsd] - 1) * $pitch + 1.0}]
    set yp [expr {$ypsd + ([llength $psd] - 1) * $pitch + 0.45 + $pheight}]
    set ypg [expr {$yp + 0.8}]
    set top [expr {$ypg + ([llength $pgate] - 1) * $pitch + 0.55}]
    dict set strips $name [dict create base $base yn $yn yp $yp \
        ngate [list $ngate [expr {$yn - 0.75}] -1] nsd [list $nsd $ysd 1] \
        psd [list $psd [expr {$yp - $pheight - 0.45}] -1] pgate [list $pgate $ypg 1] \
        ntap $top pheight $pheight nheight $nheight cursor_n 0.5 cursor_p 0.5]
    return [expr {$top + 1.3}]
}

proc track_y {name bus net} {
    global strips pitch
    lassign [dict get $strips $name $bus] nets first direction
    set index [lsearch -exact $nets $net]
    if {$index < 0} { error "net $net has no track in $name $bus" }
    return [expr {$first + $direction * $index * $pitch}]
}

proc use {name bus net x} {
    global uses
    dict lappend uses [list $name $bus $net] $x
}

# one transistor of nf fingers; even strips are net a, odd strips net b
proc mos {name kind w l nf gate a b} {
    global strips strip_left
    set finger [expr {$l + 0.29}]
    set half [expr {$nf * $finger / 2.0 + 0.145}]
    set key [expr {$kind eq "n" ? "cursor_n" : "cursor_p"}]
    set x0 [expr {$strip_left + [dict get $strips $name $key] + $half}]
    dict set strips $name $key [expr {$x0 - $strip_left + $half + 0.45}]
    set pad [expr {max($l - 0.04, 0.29) / 2.0}]
    if {$kind eq "n"} {
        set yn [dict get $strips $name yn]
        place sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 0 topc 0 botc 1] $x0 [expr {$yn + $w / 2.0 - 0.155}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + ($k - $nf / 2.0) * $finger}]
            set net [expr {$k % 2 ? $b : $a}]
            set y [track_y $name nsd $net]
            rect m1 [expr {$x - 0.115}] [expr {$yn + $w - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
            via1 $x $y
            use $name nsd $net $x
        }
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $finger}]
            set y [track_y $name ngate $gate]
            rect m1 [expr {$x - $pad}] [expr {$y - 0.16}] [expr {$x + $pad}] [expr {$yn - 0.2}]
            via1 $x $y
            use $name ngate $gate $x
        }
    } else {
        set yp [dict get $strips $name yp]
        place sky130_fd_pr__pfet_01v8 [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x0 [expr {$yp - $w / 2.0 + 0.18}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + ($k - $nf / 2.0) * $finger}]
            set net [expr {$k % 2 ? $b : $a}]
            set y [track_y $name psd $net]
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$yp - $w + 0.1}]
            via1 $x $y
            use $name psd $net $x
        }
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $finger}]
            set y [track_y $name pgate $gate]
            rect m1 [expr {$x - $pad}] [expr {$yp + 0.25}] [expr {$x + $pad}] [expr {$y + 0.16}]
            via1 $x $y
            use $name pgate $gate $x
        }
    }
}

proc repeat {count name kind w l gate a b} {
    for {set k 0} {$k < $count} {incr k} { mos $name $kind $w $l 1 $gate $a $b }
}

proc column_x {column} {
    global strip_left strip_right column_pitch
    if {$column < 0} { return [expr {$strip_left - 0.2 + $column * $column_pitch}] }
    return [expr {$strip_right + 0.5 + $column * $column_pitch}]
}

# a spine joins the tracks of one net: each stop is a strip and a bus, or a strip's rail
proc spine {net column stops} {
    global strips
    set x [column_x $column]
    set ys {}
    foreach stop $stops {
        lassign $stop name bus local
        if {$local eq ""} { set local $net }
        if {$bus eq "ptap" || $bus eq "ntap"} {
            set y [expr {$bus eq "ptap" ? [dict get $strips $name base] + 0.3 : [dict get $strips $name ntap] + 0.3}]
            via1 $x $y
        } else {
            set y [track_y $name $bus $local]
        }
        use $name $bus $local $x
        via2 $x $y
        lappend ys $y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    if {$high - $low < 0.8} { set high [expr {$low + 0.8}] }
    rect m3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
    global spines
    dict set spines $net [list $x $low $high]
}

proc pin {net} {
    global spines
    lassign [dict get $spines $net] x low high
    set y [expr {($low + $high) / 2.0}]
    box values [ongrid [expr {$x - 0.17}]]um [ongrid [expr {$y - 0.2}]]um [ongrid [expr {$x + 0.17}]]um [ongrid [expr {$y + 0.2}]]um
    label $net c m3
}

# a metal-insulator-metal capacitor below the strips, its top plate taken up at x by a via
# to metal3, its bottom plate returned to the right by a metal3 tab. Sizes as the generator draws them.
proc mim {w l x top} {
    set xc [expr {$x - $w / 2.0 + 2.0}]
    set yc [expr {$top - $l / 2.0 - 0.2}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $xc $yc
    rect m4 [expr {$x - 0.3}] [expr {$yc + $l / 2.0 - 1.0}] [expr {$x + 0.3}] [expr {$top + 2.0}]
    via3 $x [expr {$top + 1.8}]
    return [list [expr {$xc - $w / 2.0 - 0.93}] [expr {$xc + $w / 2.0 + 0.93}]]
}

# tracks, from the first to the last via on each
proc tracks {} {
    global uses strips track_half strip_left strip_right
    dict for {key xs} $uses {
        lassign $key name bus net
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$bus eq "ptap" || $bus eq "ntap"} {
            set y [expr {$bus eq "ptap" ? [dict get $strips $name base] + 0.3 : [dict get $strips $name ntap] + 0.3}]
            rect m1 [expr {min($low, $strip_left)}] [expr {$y - 0.2}] [expr {max($high, $strip_right)}] [expr {$y + 0.2}]
            continue
        }
        set y [track_y $name $bus $net]
        rect m2 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]
    }
}

# substrate and well taps, and the well over the pmos row
proc taps {name} {
    global strips strip_left strip_right
    set base [dict get $strips $name base]
    set top [dict get $strips $name ntap]
    set x1 [expr {$strip_left + 0.2}]
    set x2 [expr {$strip_right - 0.2}]
    rect psd $x1 $base $x2 [expr {$base + 0.6}]
    rect psc [expr {$x1 + 0.2}] [expr {$base + 0.215}] [expr {$x2 - 0.2}] [expr {$base + 0.385}]
    rect li $x1 [expr {$base + 0.13}] $x2 [expr {$base + 0.47}]
    rect mcon [expr {$x1 + 0.2}] [expr {$base + 0.215}] [expr {$x2 - 0.2}] [expr {$base + 0.385}]
    rect nsd $x1 $top $x2 [expr {$top + 0.6}]
    rect nsc [expr {$x1 + 0.2}] [expr {$top + 0.215}] [expr {$x2 - 0.2}] [expr {$top + 0.385}]
    rect li $x1 [expr {$top + 0.13}] $x2 [expr {$top + 0.47}]
    rect mcon [expr {$x1 + 0.2}] [expr {$top + 0.215}] [expr {$x2 - 0.2}] [expr {$top + 0.385}]
    set yp [dict get $strips $name yp]
    set bottom [expr {$yp - [dict get $strips $name pheight] - 0.35}]
    rect nwell $strip_left $bottom $strip_right [expr {$top + 0.85}]
    use $name ptap vss $x1
    use $name ptap vss $x2
    use $name ntap vdd $x1
    use $name ntap vdd $x2
}

# ring stages, one strip each
set stage_ngate {out en in en_b sel0 sel1 sel2 sel3 vss vnt vnb}
set stage_nsd {out tap sn dn0 dn1 dn2 dn3 dnf dnt vss}
set stage_psd {out tap sp dp0 dp1 dp2 dp3 dpf dpt vdd}
set stage_pgate {out en_b in en sel0_b sel1_b sel2_b sel3_b vdd vpt vpb}

# the switches are drawn as few devices as the row height allows, each a sum of switch units
proc stage {name reset_n reset_p} {
    repeat 4 $name n 2 0.15 in sn out
    mos $name n 1.5 0.15 1 out vss tap
    mos $name n 0.42 0.15 1 $reset_n vss out
    set count 1
    foreach leg {0 1 2 3} widths {{0.7} {1.4} {2.8} {2.8 2.8}} {
        foreach w $widths { mos $name n $w 0.15 1 sel$leg sn dn$leg }
        mos $name n 1 0.35 $count vnb vss dn$leg
        set count [expr {$count * 2}]
    }
    mos $name n 1.4 0.15 1 en sn dnf
    mos $name n 1 0.35 2 vnb vss dnf
    repeat 2 $name n 2.45 0.15 en sn dnt
    mos $name n 1 0.35 7 vnt vss dnt

    repeat 4 $name p 4 0.15 in sp out
    mos $name p 3 0.15 1 out vdd tap
    mos $name p 0.42 0.15 1 $reset_p vdd out
    set count 1
    foreach leg {0 1 2 3} widths {{1.5} {3} {3 3} {4 4 4}} {
        foreach w $widths { mos $name p $w 0.15 1 sel${leg}_b sp dp$leg }
        mos $name p 3 0.35 $count vpb vdd dp$leg
        set count [expr {$count * 2}]
    }
    mos $name p 3 0.15 1 en_b sp dpf
    mos $name p 3 0.35 2 vpb vdd dpf
    repeat 4 $name p 2.625 0.15 en_b sp dpt
    mos $name p 3 0.35 7 vpt vdd dpt
}

# band select and line bypass logic
set logic_ngate {en en_b hold bypass_b band0 band1 band2 band3 sel0_b sel1_b sel2_b sel3_b}
set logic_nsd {vss en_b bypass_b bypass sel0_m sel1_m sel2_m sel3_m sel0_b sel1_b sel2_b sel3_b sel0 sel1 sel2 sel3}
set logic_psd {vdd en_b byp_mid bypass_b bypass sel0_b sel1_b sel2_b sel3_b sel0 sel1 sel2 sel3}
set logic_pgate {en en_b hold bypass_b band0 band1 band2 band3 sel0_b sel1_b sel2_b sel3_b}

proc logic {name} {
    mos $name n 0.42 0.15 1 en vss en_b
    mos $name n 0.42 0.15 1 en_b vss bypass_b
    mos $name n 0.42 0.15 1 hold vss bypass_b
    mos $name n 0.42 0.15 1 bypass_b vss bypass
    foreach bit {0 1 2 3} {
        mos $name n 0.84 0.15 1 band$bit sel${bit}_m sel${bit}_b
        mos $name n 0.84 0.15 1 en vss sel${bit}_m
        mos $name n 0.42 0.15 1 sel${bit}_b vss sel$bit
    }
    mos $name p 0.84 0.15 1 en vdd en_b
    mos $name p 1.68 0.15 1 en_b vdd byp_mid
    mos $name p 1.68 0.15 1 hold byp_mid bypass_b
    mos $name p 0.84 0.15 1 bypass_b vdd bypass
    foreach bit {0 1 2 3} {
        mos $name p 0.84 0.15 1 band$bit vdd sel${bit}_b
        mos $name p 0.84 0.15 1 en vdd sel${bit}_b
        mos $name p 0.84 0.15 1 sel${bit}_b vdd sel$bit
    }
}

# band reference, line bypass and V-to-I
set analog_ngate {ibias ref_b en ref_a vnr en_b bypass vtune vcm vnb vt_top vnt}
set analog_nsd {vss ibias vpr bias_s bias_d ref_b vnr vpb vnb vt_s vt_d vt_top vr_s vr_e vr_d vpt vdd vnt}
set analog_psd {vdd vpr ref_a bias_d ref_b vnr vpb vnb vt_top vt_d vr_d vnt}
set analog_pgate {vpr bias_d bypass_b vpt vr_d}

proc analog {name} {
    mos $name n 2 2 1 ibias vss ibias
    mos $name n 2 0.5 2 ref_b vss vpr
    mos $name n 2 2 2 ibias bias_s bias_d
    mos $name n 1 0.15 1 en vss bias_s
    mos $name n 1.68 0.5 1 ref_a vss ref_b
    mos $name n 1 0.35 1 vnr vss vnr
    mos $name n 0.42 0.15 1 en_b vss ref_b
    mos $name n 1 0.15 1 bypass vpr vpb
    repeat 8 $name n 2.5 0.15 bypass vnr vnb
    mos $name n 2.5 0.5 8 vtune vt_s vt_d
    repeat 2 $name n 2.4 3 vnb vss vt_d
    repeat 2 $name n 2 0.15 en vt_d vt_top
    repeat 2 $name n 2 0.3 vt_top vpt vdd
    mos $name n 0.8 1 1 vnb vss vpt
    repeat 2 $name n 2.2 1.05 vnt vss vnt
    mos $name n 2.5 0.5 8 vcm vr_s vr_e
    repeat 2 $name n 2 0.15 en vr_e vr_d

    mos $name p 3 0.35 1 vpr vdd vpr
    mos $name p 3 0.35 1 vpr vdd ref_a
    mos $name p 2 1 2 bias_d vdd bias_d
    mos $name p 2 1 2 bias_d vdd ref_b
    mos $name p 3 0.35 1 vpr vdd vnr
    mos $name p 2 0.15 1 bypass_b vpr vpb
    repeat 8 $name p 2.5 0.15 bypass_b vnr vnb
    mos $name p 3 1.05 3 vpt vdd vt_top
    mos $name p 3 1.05 3 vpt vdd vt_top
    mos $name p 3 1.05 3 vpt vdd vnt
    mos $name p 3 1.05 3 vpt vdd vnt
    mos $name p 3 1.05 3 vpt vdd vnt
    mos $name p 3 1.05 3 vr_d vdd vr_d
    mos $name p 3 1.05 3 vr_d vdd vr_d
    mos $name p 3 1.05 3 vr_d vdd vt_d
    mos $name p 3 1.05 3 vr_d vdd vt_d
}

# band line capacitors, gate to the line and channel to the rail
proc capacitors {name} {
    repeat 6 $name n 10 10 vnb vss vss
    repeat 2 $name n 10 10 vcm vss vss
    repeat 6 $name p 10 10 vpb vdd vdd
    repeat 2 $name p 10 10 vcm vdd vdd
}

# resistor units in series, entered at the top of the first unit
proc resistors {name device w l count first last} {
    global strips strip_left
    set step [expr {$w > 1 ? 1.89 : 0.83}]
    set pad [expr {$w > 1 ? 0.655 : 0.125}]
    set xc [expr {$strip_left + [dict get $strips $name cursor_n] + ($count - 1) * $step / 2.0 + $pad + 0.4}]
    dict set strips $name cursor_n [expr {$xc - $strip_left + ($count - 1) * $step / 2.0 + $pad + 1.2}]
    set yc [expr {[dict get $strips $name yn] + $l / 2.0 + 2.2}]
    place $device [list w $w l $l nx $count snake 0 guard 0] $xc $yc
    set top [list [expr {$yc + $l / 2.0 - 0.055}] [expr {$yc + $l / 2.0 + 2.05}]]
    set bottom [list [expr {$yc - $l / 2.0 - 2.05}] [expr {$yc - $l / 2.0 + 0.055}]]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$xc + ($k - ($count - 1) / 2.0) * $step - $pad}]
        set x2 [expr {$x1 + $step + 2 * $pad}]
        lassign [expr {$k % 2 ? $top : $bottom}] y1 y2
        rect m1 $x1 $y1 $x2 [expr {$y1 + 0.5}]
    }
    set x [expr {$xc - ($count - 1) * $step / 2.0}]
    set y [track_y $name nsd $first]
    rect m1 [expr {$x - 0.115}] [lindex $top 0] [expr {$x + 0.115}] [expr {$y + 0.16}]
    via1 $x $y
    use $name nsd $first $x
    set x [expr {$xc + ($count - 1) * $step / 2.0}]
    if {($count - 1) % 2} {
        set y [track_y $name nsd $last]
        rect m1 [expr {$x - 0.115}] [lindex $top 0] [expr {$x + 0.115}] [expr {$y + 0.16}]
        via1 $x $y
        use $name nsd $last $x
    } else {
        set y [expr {[dict get $strips $name base] + 0.3}]
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex $bottom 1]
    }
}

set strips [dict create]
set uses [dict create]
set spines [dict create]
set base 0.0
set base [strip capacitors_n $base {vnb vcm} {vss} {vdd} {vpb vcm} 10 10]
set base [strip capacitors_p $base {vnb vcm} {vss} {vdd} {vpb vcm} 10 10]
set base [strip filters $base {} {vpr vpb vnr vnb vdd vcm vss} {vdd} {} 29.6 0]
set base [strip references $base {} {ref_a vt_s vr_s vss} {vdd} {} 8.8 0]
set base [strip analog $base $analog_ngate $analog_nsd $analog_psd $analog_pgate 2.5 3]
set base [strip logic $base $logic_ngate $logic_nsd $logic_psd $logic_pgate 0.84 1.68]
foreach name {stage1 stage5 stage2 stage4 stage3} {
    set base [strip $name $base $stage_ngate $stage_nsd $stage_psd $stage_pgate 2.8 4]
}
stage stage1 en_b vdd
stage stage2 vss en
stage stage3 en_b vdd
stage stage4 vss en
stage stage5 en_b vdd
logic logic
analog analog
capacitors capacitors_n
capacitors capacitors_p
resistors filters sky130_fd_pr__res_high_po_0p35 0.35 25 24 vpr vpb
resistors filters sky130_fd_pr__res_high_po_0p35 0.35 25 24 vnr vnb
resistors references sky130_fd_pr__res_high_po_1p41 1.41 4.2 16 ref_a vss
resistors references sky130_fd_pr__res_high_po_1p41 1.41 4.2 4 vt_s vss
resistors references sky130_fd_pr__res_high_po_1p41 1.41 4.2 4 vr_s vss
resistors filters sky130_fd_pr__res_high_po_0p35 0.35 25 24 vdd vcm
resistors filters sky130_fd_pr__res_high_po_0p35 0.35 25 24 vcm vss
dict for {name strip} $strips {
    set strip_right [expr {max($strip_right, [dict get $strip cursor_n], [dict get $strip cursor_p]) + 0.2}]
}
dict for {name strip} $strips { taps $name }

# the ring, each stage output to the next input
set order {stage1 stage2 stage3 stage4 stage5 stage1}
for {set k 0} {$k < 5} {incr k} {
    set from [lindex $order $k]
    set to [lindex $order [expr {$k + 1}]]
    spine n[expr {$k + 1}] [expr {-1 - 2 * $k}] [list "$from nsd out" "$from psd out" "$from ngate out" "$from pgate out" "$to ngate in" "$to pgate in"]
    spine [expr {$k < 4 ? "tap[expr {$k + 1}]" : "osc"}] -11 [list "$from nsd tap" "$from psd tap"]
}

# nets of several buses, each on its own spine
set column 0
foreach net {vss vdd vnb vnt vpb vpt en en_b sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b bypass bypass_b vpr vnr ref_a ref_b vt_s vt_d vr_s vr_d vcm ibias bias_d hold band0 band1 band2 band3} {
    set stops {}
    dict for {name strip} $strips {
        foreach bus {ngate nsd psd pgate} {
            lassign [dict get $strip $bus] nets
            if {[lsearch -exact $nets $net] >= 0} { lappend stops [list $name $bus] }
        }
        if {$net eq "vss"} { lappend stops [list $name ptap] }
        if {$net eq "vdd"} { lappend stops [list $name ntap] }
    }
    if {[llength $stops] > 1} {
        spine $net $column $stops
        incr column
    }
}

# the compensation capacitor under the right margin, the shift loop's capacitor beside it
set vss_x [lindex [dict get $spines vss] 0]
set ref_x [lindex [dict get $spines ref_b] 0]
set stops {}
dict for {name strip} $strips {
    if {[lsearch -exact [lindex [dict get $strip ngate] 0] vt_top] >= 0} { lappend stops [list $name ngate] [list $name nsd] [list $name psd] }
}
set tab [expr {$ref_x + 8.0}]
spine vt_top [expr {round(($tab + 4.0 - [column_x 0]) / $column_pitch)}] $stops
set top_x [lindex [dict get $spines vt_top] 0]
set mim_top -2.5
lassign [mim 40 50 $ref_x $mim_top] left right
rect m3 [expr {$ref_x - 0.17}] [expr {$mim_top + 1.6}] [expr {$ref_x + 0.17}] [lindex [dict get $spines ref_b] 1]
rect m3 [expr {$vss_x - 0.17}] [expr {$mim_top - 0.3}] [expr {$vss_x + 0.17}] 0.5
lassign [mim 5 5 $top_x $mim_top] small_left small_right
rect m3 [expr {$top_x - 0.17}] [expr {$mim_top + 1.6}] [expr {$top_x + 0.17}] [lindex [dict get $spines vt_top] 1]
rect m3 [expr {$right - 0.5}] [expr {$mim_top - 4.0}] [expr {$small_left + 0.5}] [expr {$mim_top - 3.0}]
tracks

foreach net {vdd vss en hold band0 band1 band2 band3 ibias} { pin $net }
set y [track_y analog ngate vtune]
set x [expr {[lindex [dict get $uses [list analog ngate vtune]] 0]}]
box values [ongrid [expr {$x - 0.15}]]um [ongrid [expr {$y - 0.15}]]um [ongrid [expr {$x + 0.15}]]um [ongrid [expr {$y + 0.15}]]um
label vtune c m2
pin osc

# inner nets that benches probe, named so that the project's extraction keeps their names
foreach net {n1 n2 n3 n4 n5 vnb vpb vnt vpt vcm} { pin $net }
box values 0 0 0 0

gds write ring_vco.gds
quit -noprompt
