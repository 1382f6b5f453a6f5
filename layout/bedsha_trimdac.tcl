# device sizes (um); w is the width of one finger
set tail_size   {w 0.5 l 2 nf 2}
set pair_size   {w 0.8 l 2 nf 2}
set switch_size {w 0.3 l 0.13 nf 2}
set divider     {R1 5 R2 26.5 R3a 37 R3b 37}
set divider_width 1

# unit array: bit of each slot, D for a dummy slot, E for a single-finger dummy at a row end; each
# bit is point-symmetric about the centre slot, and a row holds few bits so that it needs few tracks
set arrangement {
    {E 4 2 4 4 4 1 4 4 4 2 4 E}
    {E 3 3 D 3 3 0 3 3 D 3 3 E}
    {E 4 2 4 4 4 1 4 4 4 2 4 E}
}
# slots whose tail shares its source with a finger of the bias diode (20 of 0.5 um); the other
# slots tie that finger to vss
set bias_fingers {
    {0 1 1 1 1 1 0 1 1 1 1 1 0}
    {0 0 0 0 0 0 0 0 0 0 0 0 0}
    {0 1 1 1 1 1 0 1 1 1 1 1 0}
}
set pitch 5.4
set end_pitch 4.25

# each row carries metal3 tracks for the bits it holds: band c over the tails, band b over the
# upper half of the pairs, band a above the switches
set track_pitch 0.42
set tracks {}
set row_bases {}
set device_bases {}
set base 0.0
foreach line $arrangement {
    set bits [lsort -unique [lsearch -all -inline -regexp $line {^[0-9]$}]]
    set band_c {tap_hi tap_lo ibias}
    set band_b {}
    set band_a {}
    foreach bit $bits { lappend band_c tail$bit }
    foreach bit $bits { lappend band_b dh$bit }
    foreach bit $bits { lappend band_b dl$bit }
    foreach bit $bits { lappend band_a t$bit }
    foreach bit $bits { lappend band_a tb$bit }
    lappend band_a fold_p fold_n

    set tail_base 0.9
    set c_base 0.6
    set pair_base [expr {max($c_base + ([llength $band_c] - 1) * $track_pitch + 0.51, $tail_base + 1.45)}]
    # the switch sources pass the pair gate vias at 0.2 um, so band b starts above them
    set b_base [expr {$pair_base + 0.605}]
    set switch_base [expr {max($b_base + ([llength $band_b] - 1) * $track_pitch + 0.57, $pair_base + 1.65)}]
    set a_base [expr {$switch_base + 1.45}]
    set height [expr {$a_base + ([llength $band_a] - 1) * $track_pitch + 0.53}]

    set row_tracks {}
    foreach band [list $band_c $band_b $band_a] start [list $c_base $b_base $a_base] {
        foreach net $band {
            dict set row_tracks $net [expr {$base + $start}]
            set start [expr {$start + $track_pitch}]
        }
    }
    lappend tracks $row_tracks
    lappend row_bases $base
    lappend device_bases [list $tail_base $pair_base $switch_base]
    set base [expr {$base + $height}]
}
set array_top $base

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

set vias {}
proc via {layer x y} {
    lappend ::vias [list $layer $x $y]
}

# a short stub grows past its track, away from its terminal, to reach the minimum metal2 area
proc stub {x from to} {
    set low [expr {min($from, $to) - 0.145}]
    set high [expr {max($from, $to) + 0.145}]
    if {$high - $low < 0.75} {
        if {$to < $from} {
            set low [expr {$high - 0.75}]
        } else {
            set high [expr {$low + 0.75}]
        }
    }
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

proc track_y {row net} {
    return [dict get [lindex $::tracks $row] $net]
}

# terminal at (x, y) already on metal2 through via1, taken to its track
proc to_track {row net x y} {
    set ty [track_y $row $net]
    stub $x $y $ty
    via via2 $x $ty
}

# a via stack from metal1 up to metal4 with landings wide enough for the minimum areas
proc stack {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
}

proc device {type name size x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$size guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
}

# kit inverter, kept as the library draws it
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# a stale cell from an earlier run would be loaded instead of built afresh
file delete -force bedsha_trimdac.mag
load bedsha_trimdac
set columns [llength [lindex $arrangement 0]]
set rows [llength $arrangement]
set left 0.2
set centres {}
set x 2.5
foreach kind [lindex $arrangement 0] {
    if {[llength $centres]} {
        set x [expr {$x + ($kind eq "E" || $previous eq "E" ? $end_pitch : $pitch)}]
    }
    lappend centres $x
    set previous $kind
}
set right [expr {$x + 2.22}]
set array_right [expr {$right - 1.0}]

# unit slots
for {set row 0} {$row < $rows} {incr row} {
    set base [lindex $row_bases $row]
    lassign [lindex $device_bases $row] tail_base pair_base switch_base
    for {set column 0} {$column < $columns} {incr column} {
        set bit [lindex $arrangement $row $column]
        set x [lindex $centres $column]
        set name "u${row}_${column}"
        set yt [expr {$base + $tail_base + 0.525}]
        set yp [expr {$base + $pair_base + 0.675}]
        set ys [expr {$base + $switch_base + 0.425}]

        if {$bit eq "E"} {
            device sg13_lv_nmos ${name}_tail [dict replace $tail_size nf 1] [expr {$x - 1.34}] [expr {$base + $tail_base}] topc 1 botc 0
            device sg13_lv_nmos ${name}_pair [dict replace $pair_size nf 1] [expr {$x - 1.34}] [expr {$base + $pair_base}] topc 0 botc 1
            device sg13_lv_nmos ${name}_switch $switch_size [expr {$x - 0.66}] [expr {$base + $switch_base}] topc 1 botc 0
            rect metal1 [expr {$x - 1.32}] [expr {$yt - 0.275}] [expr {$x + 1.32}] [expr {$yt + 0.455}]
            rect metal1 [expr {$x - 1.32}] [expr {$yp - 0.605}] [expr {$x + 1.32}] [expr {$yp + 0.425}]
            rect metal1 [expr {$x - 0.64}] [expr {$ys - 0.175}] [expr {$x + 0.64}] [expr {$ys + 0.355}]
            rect metal1 [expr {$x - 0.15}] [expr {$base + 0.2}] [expr {$x + 0.15}] [expr {$ys}]
            continue
        }
        set bias [lindex $bias_fingers $row $column]
        device sg13_lv_nmos ${name}_tail $tail_size [expr {$x - 2.53}] [expr {$base + $tail_base}] topc 1 botc 0 conn_gates $bias
        device sg13_lv_nmos ${name}_pair $pair_size [expr {$x - 2.53}] [expr {$base + $pair_base}] topc 0 botc 1
        device sg13_lv_nmos ${name}_left $switch_size [expr {$x - 1.5 - 0.66}] [expr {$base + $switch_base}] topc 1 botc 0
        device sg13_lv_nmos ${name}_right $switch_size [expr {$x + 1.5 - 0.66}] [expr {$base + $switch_base}] topc 1 botc 0

        if {$bit eq "D"} {
            # dummies: every terminal on vss through one metal1 plate per device and a spine to the rail
            rect metal1 [expr {$x - 2.51}] [expr {$yt - 0.275}] [expr {$x + 2.51}] [expr {$yt + 0.455}]
            rect metal1 [expr {$x - 2.51}] [expr {$yp - 0.605}] [expr {$x + 2.51}] [expr {$yp + 0.425}]
            rect metal1 [expr {$x - 2.14}] [expr {$ys - 0.175}] [expr {$x + 2.14}] [expr {$ys + 0.355}]
            rect metal1 [expr {$x - 0.15}] [expr {$base + 0.2}] [expr {$x + 0.15}] [expr {$ys}]
            continue
        }

        # hi on the left in one half, on the right in the mirrored half
        set hi_left [expr {$column < 6 || ($column == 6 && $row == 0)}]
        if {$hi_left} {
            set left_drain dh$bit; set right_drain dl$bit; set left_gate tap_hi; set right_gate tap_lo
        } else {
            set left_drain dl$bit; set right_drain dh$bit; set left_gate tap_lo; set right_gate tap_hi
        }

        # tail: source down to the rail, drain and gate to band c; the right finger is a diode or tied off
        rect metal1 [expr {$x - 0.13}] [expr {$base + 0.2}] [expr {$x + 0.13}] [expr {$yt - 0.275}]
        via via1 [expr {$x - 2.38}] [expr {$yt - 0.095}]
        to_track $row tail$bit [expr {$x - 2.38}] [expr {$yt - 0.095}]
        rect metal1 [expr {$x - 1.045}] [expr {$yt + 0.295}] [expr {$x - 0.755}] [expr {$yt + 0.585}]
        via via1 [expr {$x - 0.9}] [expr {$yt + 0.44}]
        to_track $row ibias [expr {$x - 0.9}] [expr {$yt + 0.44}]
        if {$bias} {
            rect metal1 [expr {$x + 2.25}] [expr {$yt + 0.085}] [expr {$x + 2.51}] [expr {$yt + 0.455}]
        } else {
            rect metal1 [expr {$x + 2.25}] [expr {$base + 0.2}] [expr {$x + 2.51}] [expr {$yt + 0.455}]
            rect metal1 [expr {$x + 2.1}] [expr {$yt + 0.295}] [expr {$x + 2.51}] [expr {$yt + 0.455}]
        }

        # pair: source and gates down to band c, drains to band b
        via via1 $x [expr {$yp + 0.095}]
        to_track $row tail$bit $x [expr {$yp + 0.095}]
        foreach side {-1 1} gate [list $left_gate $right_gate] drain [list $left_drain $right_drain] {
            set xg [expr {$x + $side * 1.7}]
            rect metal1 [expr {$xg - 0.145}] [expr {$yp - 0.735}] [expr {$xg + 0.145}] [expr {$yp - 0.445}]
            via via1 $xg [expr {$yp - 0.59}]
            to_track $row $gate $xg [expr {$yp - 0.59}]
            set xd [expr {$x + $side * 2.38}]
            via via1 $xd [expr {$yp + 0.095}]
            to_track $row $drain $xd [expr {$yp + 0.095}]
        }

        # switches: each serves the pair drain on its side
        foreach side {-1 1} drain [list $left_drain $right_drain] {
            set xs [expr {$x + $side * 1.5}]
            if {[string match dh* $drain]} {
                set outer0 fold_p; set outer2 fold_n
            } else {
                set outer0 fold_n; set outer2 fold_p
            }
            set yv [expr {$ys - 0.16}]
            rect metal1 [expr {$xs - 0.13}] [expr {$ys - 0.415}] [expr {$xs + 0.13}] [expr {$ys - 0.015}]
            via via1 $xs $yv
            to_track $row $drain $xs $yv
            foreach finger {0 1} gate [list t$bit tb$bit] {
                set xg [expr {$xs + ($finger ? 0.255 : -0.255)}]
                rect metal1 [expr {$xg - 0.13}] [expr {$ys + 0.195}] [expr {$xg + 0.13}] [expr {$ys + 0.575}]
                via via1 $xg [expr {$ys + 0.39}]
                to_track $row $gate $xg [expr {$ys + 0.39}]
            }
            # outer drains jog sideways on metal1 to leave room beside the gate vias
            foreach offset {-0.51 0.51} net [list $outer0 $outer2] {
                set xd [expr {$xs + $offset}]
                set xj [expr {$xs + ($offset < 0 ? -0.95 : 0.95)}]
                rect metal1 [expr {min($xd, $xj) - 0.145}] [expr {$ys - 0.305}] [expr {max($xd, $xj) + 0.145}] [expr {$ys - 0.015}]
                via via1 $xj $yv
                to_track $row $net $xj $yv
            }
        }
    }

    # substrate rail and tracks
    rect psd $left [expr {$base + 0.0}] $right [expr {$base + 0.4}]
    rect psc [expr {$left + 0.1}] [expr {$base + 0.12}] [expr {$right - 0.1}] [expr {$base + 0.28}]
    rect metal1 $left [expr {$base + 0.0}] $right [expr {$base + 0.4}]
    dict for {net ty} [lindex $tracks $row] {
        rect metal3 [expr {$left + 0.7}] [expr {$ty - 0.1}] $array_right [expr {$ty + 0.1}]
    }
}

# vss straps joining the rails
set top_rail [expr {[lindex $row_bases end] + 0.4}]
rect metal1 $left 0 [expr {$left + 0.6}] $top_rail
rect metal1 [expr {$right - 0.6}] 0 $right [expr {$array_top + 0.12}]
set straps {}

# divider above the array on three lines: R3b, R3a, then R2 and R1, all from the left edge
proc resistor {name length x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $::divider_width l $length guard 0 bar 0 vias 0
    select cell $name
    rotate 90
    select clear
    return [list [expr {$x + 0.15}] [expr {$x + $length + 0.71}] [expr {$y + 0.5}]]
}
# the first line sits over the margin above the last tracks, which holds no other layer
set line [expr {$array_top - 0.3}]
set line_pitch 1.75
lassign [resistor R3b [dict get $divider R3b] 1.0 $line] r3b_vcmo r3b_middle line1
lassign [resistor R3a [dict get $divider R3a] 1.0 [expr {$line + $line_pitch}]] r3a_tap_lo r3a_middle line2
lassign [resistor R2 [dict get $divider R2] 1.0 [expr {$line + 2 * $line_pitch}]] r2_tap_lo r2_tap_hi line3
lassign [resistor R1 [dict get $divider R1] [expr {$r2_tap_hi + 1.2}] [expr {$line + 2 * $line_pitch}]] r1_tap_hi r1_vcmi
rect metal1 [expr {$r3b_middle - 0.08}] $line1 [expr {$r3b_middle + 0.08}] $line2
rect metal1 [expr {$r3a_tap_lo - 0.08}] $line2 [expr {$r3a_tap_lo + 0.08}] $line3
rect metal1 $r2_tap_hi [expr {$line3 - 0.3}] $r1_tap_hi [expr {$line3 + 0.3}]
set tap_lo_y [expr {($line2 + $line3) / 2}]
set tap_hi_x [expr {($r2_tap_hi + $r1_tap_hi) / 2}]
stack $r3a_tap_lo $tap_lo_y
stack $tap_hi_x $line3
lappend straps [list tap_lo $r3a_tap_lo $tap_lo_y] [list tap_hi $tap_hi_x $line3]

# kit inverters beside the divider, vss rail joined to the right vss strap
set inverter_x [expr {$right - 1.0 - 1.44 * 5}]
set inverter_rail [expr {$array_top - 0.1}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$inverter_x + 1.44 * $bit}]
    box values [um $x] [um $inverter_rail] [um $x] [um $inverter_rail]
    getcell sg13g2_inv_1 child 0 0 parent [um $x] [um $inverter_rail]
    identify inv$bit
    stack [expr {$x + 0.47}] [expr {$inverter_rail + 1.685}]
    stack [expr {$x + 0.97}] [expr {$inverter_rail + 2.6}]
    lappend straps [list t$bit [expr {$x + 0.47}] [expr {$inverter_rail + 1.685}]]
    lappend straps [list tb$bit [expr {$x + 0.97}] [expr {$inverter_rail + 2.6}]]
}
set inverter_right [expr {$inverter_x + 1.44 * 5}]
rect metal1 $inverter_x [expr {$inverter_rail - 0.22}] $right [expr {$inverter_rail + 0.22}]
rect metal1 $inverter_x [expr {$inverter_rail + 3.56}] $inverter_right [expr {$inverter_rail + 4.0}]

# the remaining nets join the rows only; ibias, fold_p and fold_n also reach the bottom edge
set x 44.0
foreach net {ibias fold_p fold_n} {
    lappend straps [list $net $x 0.0]
    set x [expr {$x + 0.84}]
}
foreach net {tail0 tail1 tail2 tail3 tail4 dh0 dh1 dh2 dh3 dh4 dl0 dl1 dl2 dl3 dl4} {
    lappend straps [list $net $x {}]
    set x [expr {$x + 0.84}]
}

# metal4 straps with a via3 on the track of every row
foreach strap $straps {
    lassign $strap net x end
    set ys {}
    for {set row 0} {$row < $rows} {incr row} {
        if {[dict exists [lindex $tracks $row] $net]} {
            lappend ys [track_y $row $net]
        }
    }
    if {$end ne {}} { lappend ys $end }
    # a net held by one row only needs no strap
    if {[llength $ys] < 2} { continue }
    foreach y $ys {
        if {$y ne $end} { via via3 $x $y }
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# contacts last, so that no later metal paint splits them
foreach item $vias {
    lassign $item layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ports
proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0 0 0 0 c $layer
    port make
}
port_label vdd metal1 $inverter_x [expr {$inverter_rail + 3.56}] [expr {$inverter_x + 0.5}] [expr {$inverter_rail + 4.0}]
port_label vss metal1 $left 0 [expr {$left + 0.5}] 0.4
port_label ibias metal4 43.9 -0.1 44.1 0.1
port_label fold_p metal4 44.74 -0.1 44.94 0.1
port_label fold_n metal4 45.58 -0.1 45.78 0.1
port_label vcmi metal1 [expr {$r1_vcmi - 0.05}] [expr {$line3 - 0.3}] [expr {$r1_vcmi + 0.05}] [expr {$line3 + 0.3}]
port_label vcmo metal1 [expr {$r3b_vcmo - 0.05}] [expr {$line1 - 0.3}] [expr {$r3b_vcmo + 0.05}] [expr {$line1 + 0.3}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$inverter_x + 1.44 * $bit + 0.47}]
    port_label t$bit metal1 [expr {$x - 0.1}] [expr {$inverter_rail + 1.585}] [expr {$x + 0.1}] [expr {$inverter_rail + 1.785}]
}

select clear
save bedsha_trimdac
gds write bedsha_trimdac.gds
quit -noprompt
