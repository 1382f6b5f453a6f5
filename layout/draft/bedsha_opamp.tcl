# device sizes as in the schematic: total w and l in um, fingers, then drain gate source bulk
set devices {
    Mb0c  20   0.5  4  ibias     vtc       b0s    vss
    Mb0   20   1    4  b0s       ibias     vss    vss
    Mb1c  20   0.5  4  vbp       vtc       b1s    vss
    Mb1   20   1    4  b1s       ibias     vss    vss
    Mb2   10   1    2  vbp       vbp       vdd    vdd
    Mb5   10   1    2  vbcn      vbp       vdd    vdd
    Mb6   6    0.5  1  vbcn      vbcn      ync    vss
    Mb7   4.5  1    1  ync       vrep      vss    vss
    Mb8   20   1    4  vbcp      ibias     vss    vss
    Mb9   5    0.5  1  vbcp      vbcp      ypc    vdd
    Mb10  12.5 1    5  ypc       vbp       vdd    vdd
    Mb14  10   1    2  vtc       vbp       vdd    vdd
    Ms1   0.15 10   1  vtc       vss       vdd    vdd
    Mb15  3    0.5  1  vtc       vtc       ytc    vss
    Mb16  30   1    6  ytc       ibias     vss    vss
    Mb17  15   1    3  vrep      vbp       vdd    vdd
    Mb18  5    1    1  vrep      vrep      vss    vss
    Mb19c 20   0.5  4  vbr       vtc       b19s   vss
    Mb19  20   1    4  b19s      ibias     vss    vss
    Mb20  20   4    4  vbr       vbr       vdd    vdd
    Mb13  40   4    8  vx        vbr       vdd    vdd
    M0    200  1    40 tailc     ibias     vss    vss
    M0c   200  0.5  40 tail      vtc       tailc  vss
    M1    40   0.5  8  fold_p    inp       tail   vss
    M2    40   0.5  8  fold_n    inn       tail   vss
    Md1   4    0.5  1  fold_p    vcmo      tail   vss
    Md2   4    0.5  1  fold_n    vcmo      tail   vss
    M5    90   0.5  18 fold_p    cmfb1_in  vdd    vdd
    M6    90   0.5  18 fold_n    cmfb1_in  vdd    vdd
    M3    200  0.5  40 o1p       vbcp      fold_p vdd
    M4    200  0.5  40 o1n       vbcp      fold_n vdd
    M7    200  0.5  40 o1p       vbcn      sp     vss
    M8    200  0.5  40 o1n       vbcn      sn     vss
    M9    120  1    24 sp        ibias     vss    vss
    M10   120  1    24 sn        ibias     vss    vss
    Mc1   1    2    1  vdd       vdd       fold_p vss
    Mc2   1    2    1  vdd       vdd       fold_n vss
    Mr1   10   0.13 2  o1p       p1rb      rmid   rmid
    Mr2   10   0.13 2  o1n       p1rb      rmid   rmid
    Mri1  2    0.13 1  p1r       p1rb      vdd    vdd
    Mri2  1    0.13 1  p1r       p1rb      vss    vss
    Mr3   20   0.13 4  o1p       p1r       o1n    vss
    M22   20   0.5  4  vx        vx        vb1    vss
    M18   40   1    8  vb1       vb1       ns     vss
    M15   8    1    2  ns        o1p       vss    vss
    M16   8    1    2  ns        o1n       vss    vss
    M17   40   1    8  d17       vb1       nr     vss
    M19   16   1    4  nr        vrep      vss    vss
    M21   20   0.5  4  cmfb1_out vx        d17    vss
    M20c  20   0.5  4  cmfb1_out vbcp      c20    vdd
    M20   15   0.5  3  c20       cmfb1_out vdd    vdd
    M11   40   1    8  outp      o1p       vss    vss
    M12   40   1    8  outn      o1n       vss    vss
    M13   300  0.5  60 outp      cmfb2_in  vdd    vdd
    M14   300  0.5  60 outn      cmfb2_in  vdd    vdd
    Mc0   10   1    2  ctail     vbp       vdd    vdd
    M23   20   0.5  4  na        cmsen     ctail  vdd
    M24   20   0.5  4  nb        cmref     ctail  vdd
    M25   4    1    2  na        na        vss    vss
    M26   4    1    2  nb        nb        vss    vss
    M27   6    1    3  cmfb2_out na        vss    vss
    M28   25   0.5  5  cmfb2_out cmfb2_out vdd    vdd
    Mt0   0.5  4    1  ttail     vbp       vdd    vdd
    Mt23  16   2    2  ti        cmsen     ttail  vdd
    Mt24  16   2    2  tb        cmref     ttail  vdd
    Mt25  4    8    1  tb        tb        vss    vss
    Mt26  4    8    1  ti        tb        vss    vss
    Mt27  20   2    10 cmfb2_out ti        vss    vss
    Mdum  5    0.5  1  vss       vss       vss    vss
}

# rows from the bottom up: the device on the axis (a common-centroid pair), then slots outward from it,
# each the right-hand device and the left-hand one; DEV:N is a part of N fingers of DEV
set rows {
    {nmos {Mt25 Mt26} {Mt27:5 Mt27:5} {M25 M26} {M27 Mri2}}
    {nmos {} {M0:20 M0:20} {M9 M10}}
    {nmos {M1 M2} {Mdum:1 Mdum:1} {Md1 Md2} {M0c:20 M0c:20} {M7 M8}}
    {nmos {M15 M16} {M18 M17} {M22 M21} {M19 Mb19} {Mb19c Mb0c} {M11 M12} {Mc1 Mc2}}
    {nmos {Mr1 Mr2} {Mr3:2 Mr3:2} {Mb0 Mb1} {Mb1c Mb8} {Mb16 Mb15} {Mb6 Mb7} {Mb18 {}}}
    {pmos {} {M20c M20} {M28 Mc0} {Mb2 Mb5} {Mb14 Mb17} {M3 M4}}
    {pmos {M23 M24} {Mb10 Mt0} {Mb9 Mri1} {M5 M6}}
    {pmos {Mt23 Mt24} {Mb20 Ms1} {M13:30 M14:30}}
    {pmos {} {Mb13:4 Mb13:4} {M13:30 M14:30}}
}

# metal4 tracks in the channel below each row, and above the last
set channel_tracks {6 7 8 13 13 14 11 8 8 10}

# space between rings, around the rmid wells, and between nmos and pmos rows (um)
set ring_gap 0.6
set well_gap 1.6
set type_gap 1.4
set pitch 0.5
set wire 0.26

proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return [format %.3fum [snap $value]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

set vias {}
proc via {layer x y} { lappend ::vias [list $layer $x $y] }

# wires end 0.15 um beyond their last via and are at least 0.56 um long (minimum area)
proc span {a b} {
    set low [expr {min($a, $b) - 0.15}]
    set high [expr {max($a, $b) + 0.15}]
    set short [expr {0.56 - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2}]
        set high [expr {$high + $short / 2}]
    }
    return [list $low $high]
}

proc hwire {layer x1 x2 y} {
    lassign [span $x1 $x2] low high
    rect $layer $low [expr {$y - $::wire / 2}] $high [expr {$y + $::wire / 2}]
}

proc vwire {layer x y1 y2} {
    lassign [span $y1 $y2] low high
    rect $layer [expr {$x - $::wire / 2}] $low [expr {$x + $::wire / 2}] $high
}

foreach {name w l nf d g s b} $devices {
    set dev($name) [list $w $l $nf $d $g $s $b]
}

# one instance: its fingers, stripe nets from left to right, and the gate of each finger; the numbers
# follow the kit's generator with guard 1: fingers at a pitch of l + 0.38, the ring 0.66 um beyond
# the outer strips and 0.74 um beyond the fingers, gate contacts 0.22 um beyond them
proc instance {name device nf stripes gates {shared 1}} {
    lassign $::dev($device) w l total d g s b
    set wf [expr {double($w) / $total}]
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $p}] }
    set ::inst($name) [dict create device $device type [expr {$b eq "vss" ? "nmos" : "pmos"}] wf $wf l $l nf $nf \
        stripes $stripes gates $gates shared $shared xs $xs ringnet $b ring 1 \
        hx [expr {$nf * $p / 2 + 0.66}] hy [expr {$wf / 2 + 0.74}] gy [expr {$wf / 2 + 0.22}] flip 0]
    if {$wf < 0.3} {
        # too narrow for a via on its contacts: pads hang below, and the well is the row's
        dict set ::inst($name) ring 0
        dict set ::inst($name) xs [list [expr {-$l / 2 - 0.22}] [expr {$l / 2 + 0.22}]]
        dict set ::inst($name) hx [expr {$l / 2 + 0.4}]
        dict set ::inst($name) hy 0.9
        dict set ::inst($name) gy 0.23
    }
    return $name
}

proc alternate {drain source nf} {
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$i % 2 ? $source : $drain}] }
    return $stripes
}

# a whole device or a part of it; a part of a switch between the halves has its drain and source
# exchanged on the left, so that the two parts are mirror images
proc single {spec side row} {
    lassign [split $spec :] device nf
    lassign $::dev($device) w l total d g s b
    set name $device
    if {$nf eq {}} {
        set nf $total
    } else {
        set name ${device}_$row$side
        if {$side eq "l" && [string match *p $d] && [string match *n $s]} { lassign [list $s $d] d s }
    }
    return [instance $name $device $nf [alternate $d $s $nf] [lrepeat $nf $g]]
}

# A and B on one diffusion with a common source, their drains at even strips, in the order
# A (BB AA)... ending on the side that is short, ABBA for two each
proc pair {a b} {
    lassign $::dev($a) w l na da ga sa
    lassign $::dev($b) w l nb db gb sb
    if {$sa eq "rmid"} {
        # the reset switches' common source is their own well: s B s A s
        set name ${a}_$b
        instance $name $a [expr {2 * $na}] [list $sa $db $sa $da $sa] [lrepeat [expr {2 * $na}] $ga]
        return $name
    }
    set n $na
    if {$n == 1} { set n 2 }
    set order A
    for {set k 0} {$k < $n - 1} {incr k} { lappend order {*}[expr {$k % 2 ? {A A} : {B B}}] }
    lappend order [expr {($n - 1) % 2 ? "A" : "B"}]
    set gates [lmap f $order { expr {$f eq "A" ? $ga : $gb} }]
    set stripes {}
    for {set i 0} {$i <= 2 * $n} {incr i} {
        if {$i % 2} {
            lappend stripes $sa
        } else {
            set f [lindex $order [expr {$i == 2 * $n ? $i - 1 : $i}]]
            lappend stripes [expr {$f eq "A" ? $da : $db}]
        }
    }
    set name ${a}_$b
    instance $name $a [llength $gates] $stripes $gates [expr {$ga eq $gb}]
    if {$na == 1} {
        # a single finger is drawn as two of half the width
        dict set ::inst($name) wf [expr {[dict get $::inst($name) wf] / 2}]
        dict set ::inst($name) hy [expr {[dict get $::inst($name) wf] / 2 + 0.74}]
        dict set ::inst($name) gy [expr {[dict get $::inst($name) wf] / 2 + 0.22}]
    }
    dict set ::inst($name) gate_a $ga
    dict set ::inst($name) gate_b $gb
    return $name
}

# x placement: the axis device centred, then each slot 0.6 um beyond the last; the rmid wells
# keep well_gap from the rings beside them
set mirror {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set spec [lindex $rows $r]
    set row_type($r) [lindex $spec 0]
    set members($r) {}
    set edge [expr {-$ring_gap / 2}]
    set gap $ring_gap
    set axis [lindex $spec 1]
    if {$axis ne {}} {
        set name [pair {*}$axis]
        dict set inst($name) cx 0.0
        lappend members($r) $name
        dict set mirror $name $name
        set edge [dict get $inst($name) hx]
        if {[dict get $inst($name) ringnet] eq "rmid"} { set gap $well_gap }
    }
    foreach slot [lrange $spec 2 end] {
        lassign $slot right left
        set names {}
        set half 0
        foreach spec_side [list $right $left] side {r l} {
            if {$spec_side eq {}} { lappend names {}; continue }
            set name [single $spec_side $side $r]
            lappend names $name
            set half [expr {max($half, [dict get $inst($name) hx])}]
        }
        set centre [expr {$edge + $gap + $half}]
        set edge [expr {$centre + $half}]
        set gap $ring_gap
        lassign $names rname lname
        dict set inst($rname) cx $centre
        lappend members($r) $rname
        if {$lname ne {}} {
            dict set inst($lname) cx [expr {-$centre}]
            dict set inst($lname) flip 1
            lappend members($r) $lname
            dict set mirror $rname $lname
        }
    }
    set row_edge($r) $edge
}

# y placement: row centres from the ring heights and the channels between them
set y 0.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    set hy 0
    foreach name $members($r) { set hy [expr {max($hy, [dict get $inst($name) hy])}] }
    set row_hy($r) $hy
    set channel_lo($r) [expr {$y}]
    set y [expr {$y + 0.6 + [lindex $channel_tracks $r] * $pitch + 0.4}]
    if {$r > 0 && $row_type($r) ne $row_type([expr {$r - 1}])} { set y [expr {$y + $type_gap}] }
    set row_y($r) [expr {$y + $hy}]
    set y [expr {$y + 2 * $hy}]
    foreach name $members($r) { dict set inst($name) cy $row_y($r) }
}
set top_channel_lo $y

# track j of the channel below row r, or above the last row for r = the number of rows
proc track {r j} {
    if {$r == [llength $::rows]} { return [expr {$::top_channel_lo + 0.6 + $j * $::pitch}] }
    return [expr {$::channel_lo($r) + 0.6 + $j * $::pitch}]
}

# stripe and finger centres of an instance in the cell's um, the left half mirrored
proc stripe_x {name i} {
    set record $::inst($name)
    set x [lindex [dict get $record xs] $i]
    return [expr {[dict get $record cx] + ([dict get $record flip] ? -$x : $x)}]
}

proc finger_x {name f} {
    return [expr {([stripe_x $name $f] + [stripe_x $name [expr {$f + 1}]]) / 2}]
}

# metal2 straps of the source and drain nets at a quarter of the finger width above and below the
# middle, a pair's common source in the middle
proc straps {name} {
    set record $::inst($name)
    set q [snap [expr {[dict get $record wf] / 4}]]
    set nets {}
    foreach net [dict get $record stripes] { if {$net ni $nets} { lappend nets $net } }
    set heights [expr {[llength $nets] == 3 ? [list $q 0.0 -$q] : [list $q -$q]}]
    set list {}
    foreach net $nets y [lrange $heights 0 [llength $nets]-1] { lappend list $net $y }
    return $list
}

proc stripes_of {name net} {
    set list {}
    set i 0
    foreach s [dict get $::inst($name) stripes] {
        if {$s eq $net} { lappend list $i }
        incr i
    }
    return $list
}

# a stale cell from an earlier run would be loaded instead of built afresh
file delete -force bedsha_opamp.mag
load bedsha_opamp

# move a generated cell to its centre; its box is symmetric unless origin_ll says otherwise
proc place_cell {name cx cy {origin_ll {}}} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$origin_ll eq {}} {
        set ox [expr {($x1 + $x2) / 2.0}]
        set oy [expr {($y1 + $y2) / 2.0}]
    } else {
        set ox [expr {$x1 - [lindex $origin_ll 0]}]
        set oy [expr {$y1 - [lindex $origin_ll 1]}]
    }
    set dx [snap [expr {$cx - $ox}]]
    set dy [snap [expr {$cy - $oy}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
    select clear
}

# devices, gate contacts, straps, diodes and sources tied to the ring
foreach name [array names inst] {
    set record $inst($name)
    dict with record {}
    box values 0 0 0 0
    set options [list w $wf l $l nf $nf guard $ring conn_gates [expr {$shared && $nf > 1}] viasrc 0 viadrn 0 viagate 0]
    if {!$ring} { lappend options botc 0 }
    magic::gencell sg13g2::sg13_lv_$type $name {*}$options
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    if {$ring} {
        place_cell $name $cx $cy
    } else {
        place_cell $name $cx $cy [list [expr {-$l / 2 - 0.68}] -0.56]
    }

    # gate contacts widened to hold a via and to pass the metal1 minimum area
    set half [expr {max(0.22, $l / 2 - 0.07)}]
    foreach side [expr {$ring ? {1 -1} : {1}}] {
        set y [expr {$cy + $side * $gy}]
        if {$shared && $nf > 1} {
            rect metal1 [stripe_x $name 0] [expr {$y - 0.105}] [stripe_x $name $nf] [expr {$y + 0.105}]
        }
        for {set f 0} {$f < $nf} {incr f} {
            set fx [finger_x $name $f]
            rect metal1 [expr {$fx - $half}] [expr {$y - 0.105}] [expr {$fx + $half}] [expr {$y + 0.105}]
        }
    }
    # a pair's A gates joined at the top, its B gates at the bottom
    if {!$shared} {
        foreach side {1 -1} net [list $gate_a $gate_b] {
            set xs {}
            for {set f 0} {$f < $nf} {incr f} {
                if {[lindex $gates $f] eq $net} { lappend xs [finger_x $name $f] }
            }
            foreach x $xs { via via1 $x [expr {$cy + $side * $gy}] }
            hwire metal2 [lindex $xs 0] [lindex $xs end] [expr {$cy + $side * $gy}]
        }
    }

    foreach {net dy} [straps $name] {
        set y [expr {$cy + $dy}]
        set is [stripes_of $name $net]
        set xs [lmap i $is { stripe_x $name $i }]
        if {!$ring} {
            set y [expr {$cy - 0.65}]
            foreach x $xs { rect metal1 [expr {$x - 0.13}] [expr {$cy - 0.02}] [expr {$x + 0.13}] [expr {$y - 0.15}] }
        }
        if {$net eq $ringnet && $ring} {
            set xs [concat [expr {$cx - $hx + 0.15}] $xs [expr {$cx + $hx - 0.15}]]
            foreach x [list [lindex $xs 0] [lindex $xs end]] {
                rect metal1 [expr {$x - 0.105}] [expr {$y - 0.2}] [expr {$x + 0.105}] [expr {$y + 0.2}]
            }
        }
        foreach x $xs { via via1 $x $y }
        set xs [lsort -real $xs]
        hwire metal2 [lindex $xs 0] [lindex $xs end] $y
        dict set inst($name) strap_$net $y
        if {$dy > 0 && $shared && [lindex $gates 0] eq $net} {
            set x [finger_x $name 0]
            via via1 $x [expr {$cy + $gy}]
            vwire metal2 $x [expr {$cy + $gy}] $y
            hwire metal2 [stripe_x $name 0] $x $y
        }
    }
}

# rings of neighbours on the same net are bridged on metal1 at the row's centre, and the outermost
# reach the supply spines at both edges
set spine 0
for {set r 0} {$r < [llength $rows]} {incr r} { set spine [expr {max($spine, $row_edge($r) + 1.5)}] }
for {set r 0} {$r < [llength $rows]} {incr r} {
    set order [lsort -real -index 1 [lmap name $members($r) { list $name [dict get $inst($name) cx] }]]
    set previous {}
    foreach item $order {
        set name [lindex $item 0]
        set record $inst($name)
        if {![dict get $record ring]} {
            set previous {}
            continue
        }
        if {$previous ne {} && [dict get $inst($previous) ringnet] eq [dict get $record ringnet]} {
            set x1 [expr {[dict get $inst($previous) cx] + [dict get $inst($previous) hx] - 0.15}]
            set x2 [expr {[dict get $record cx] - [dict get $record hx] + 0.15}]
            rect metal1 $x1 [expr {$row_y($r) - 0.15}] $x2 [expr {$row_y($r) + 0.15}]
        }
        set previous $name
    }
    foreach end {0 end} sign {-1 1} {
        set name [lindex $order $end 0]
        set x [expr {[dict get $inst($name) cx] + $sign * ([dict get $inst($name) hx] - 0.15)}]
        rect metal1 $x [expr {$row_y($r) - 0.15}] [expr {$sign * $spine}] [expr {$row_y($r) + 0.15}]
    }
}
set nmos_top [expr {$row_y(4) + $row_hy(4)}]
set pmos_bottom [expr {$row_y(5) - $row_hy(5)}]
set pmos_top [expr {$row_y(8) + $row_hy(8)}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $spine - 0.5}] [expr {$row_y(0) - 0.5}] [expr {$sign * $spine + 0.5}] $nmos_top
    rect metal1 [expr {$sign * $spine - 0.5}] $pmos_bottom [expr {$sign * $spine + 0.5}] $pmos_top
}

# one well for the pmos rows
set left 0
set right 0
for {set r 5} {$r < [llength $rows]} {incr r} {
    foreach name $members($r) {
        set left [expr {min($left, [dict get $inst($name) cx] - [dict get $inst($name) hx])}]
        set right [expr {max($right, [dict get $inst($name) cx] + [dict get $inst($name) hx])}]
    }
}
rect nwell [expr {$left - 0.31}] [expr {$pmos_bottom - 0.31}] [expr {$right + 0.31}] [expr {$pmos_top + 0.31}]

# capacitors by their lower left corner (um), C2 and C4 the mirror images of C1 and C3
set capacitors {
    C1 30  33.3 38.0  12.0
    C3 5.8 5.8  18.0  104.5
    C6 18  18   -9.6  -17.5
}
foreach {name w l x y} $capacitors {
    set plate [list $x $y [expr {$x + $w + 1.2}] [expr {$y + $l + 1.2}]]
    dict set cap_box $name $plate
    set copies [list $name $plate]
    if {$name ne "C6"} {
        lassign $plate x1 y1 x2 y2
        lappend copies [dict get {C1 C2 C3 C4} $name] [list -$x2 $y1 -$x1 $y2]
    }
    foreach {cap box} $copies {
        dict set cap_box $cap $box
        lassign $box x1 y1 x2 y2
        box values 0 0 0 0
        set options [list w $w l $l]
        if {$l > 30} { lappend options lmax $l }
        magic::gencell sg13g2::cap_cmim $cap {*}$options
        place_cell $cap [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
}

# the divider: three rppd arrays of 24 um segments at the generator's pitch of 0.98 um, upside down so
# that the heads face the channel below; each resistor is four segments in series, joined at the far
# end after even segments and at the heads after odd ones. Rr holds R2 then R1 outwards, Rl is its
# mirror image with R4 and R3, and Rc holds R6, R7 and R5 from the left.
set segment 24
set bank_y [expr {[track 9 [lindex $channel_tracks 9]] + 0.5 + $segment / 2 + 1.45}]
foreach {name count cx flip} [list Rc 12 0.0 0 Rr 8 12.25 0 Rl 8 -12.25 1] {
    set xs {}
    for {set k 0} {$k < $count} {incr k} { lappend xs [expr {($k - ($count - 1) / 2.0) * 0.98}] }
    set inst($name) [dict create xs $xs cx $cx cy $bank_y flip $flip head_y [expr {$bank_y - $segment / 2 - 0.24}]]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $segment nx $count bar 0 vias 0 guard 1
    select cell $name
    upsidedown
    if {$flip} { sideways }
    select clear
    place_cell $name $cx $bank_y
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$bank_y + ($k % 2 ? -1 : 1) * ($segment / 2 + 0.24)}]
        set x1 [expr {$cx + ($flip ? -1 : 1) * [lindex $xs $k]}]
        set x2 [expr {$cx + ($flip ? -1 : 1) * [lindex $xs [expr {$k + 1}]]}]
        rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.145}]
    }
    foreach k [list 0 3 7 [expr {$count - 1}]] {
        set x [expr {$cx + ($flip ? -1 : 1) * [lindex $xs $k]}]
        set y [dict get $inst($name) head_y]
        rect metal1 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
        via via1 $x $y
        hwire metal2 $x $x $y
    }
}

# a terminal: INST.NET.k is the k-th stripe of a source or drain net on its strap, INST.g.k and
# INST.gl.k the k-th finger's gate contact at the top and at the bottom (a pair's A and B gates)
proc terminal {ref} {
    lassign [split $ref .] name what k
    if {$k < 0} { set k end-[expr {-1 - $k}] }
    set record $::inst($name)
    set cy [dict get $record cy]
    if {$what in {g gl}} {
        set fingers {}
        set net [lindex [dict get $record gates] 0]
        if {![dict get $record shared]} { set net [dict get $record [expr {$what eq "g" ? "gate_a" : "gate_b"}]] }
        for {set f 0} {$f < [dict get $record nf]} {incr f} {
            if {[lindex [dict get $record gates] $f] eq $net} { lappend fingers $f }
        }
        set y [expr {$cy + ($what eq "g" ? 1 : -1) * [dict get $record gy]}]
        return [list [finger_x $name [lindex $fingers $k]] $y 1]
    }
    if {$what eq "h"} {
        set x [lindex [dict get $record xs] $k]
        return [list [expr {[dict get $record cx] + ([dict get $record flip] ? -$x : $x)}] [dict get $record head_y] 0]
    }
    set is [stripes_of $name $what]
    if {$is eq {}} { error "$name has no stripe on $what" }
    return [list [stripe_x $name [lindex $is $k]] [dict get $record strap_$what] 0]
}

# metal3 from a terminal to a metal4 track
proc drop {ref ty} {
    lassign [terminal $ref] x y gate
    if {$gate} {
        via via1 $x $y
        hwire metal2 $x $x $y
    }
    via via2 $x $y
    vwire metal3 $x $y $ty
    via via3 $x $ty
    return $x
}

# one net: {riser X} a metal5 riser through its tracks, {channel track terminals-or-x...} a metal4
# trunk in the channel below that row, {to Y} a riser end, {top CAP Y} a TopMetal1 strap from a
# capacitor's top plate to the riser, {plate X channel track} a via4 into a bottom plate above
proc route {net items} {
    if {$::side < 0} { set net [string map {_p _n o1p o1n sp sn outp outn} $net] }
    set riser {}
    set ys {}
    foreach item $items {
        switch [lindex $item 0] {
            riser { set riser [expr {$::side * [lindex $item 1]}] }
        }
    }
    foreach item $items {
        lassign $item kind
        switch $kind {
            riser {}
            to { lappend ys [lindex $item 1] }
            top {
                lassign $item - cap y
                lassign [dict get $::cap_box [mirror_name $cap]] x1 y1 x2 y2
                set cx [expr {($x1 + $x2) / 2}]
                rect metal6 $cx [expr {$y - 1.0}] [expr {$riser + ($riser > $cx ? 0.8 : -0.8)}] [expr {$y + 1.0}]
                via via5 $riser $y
                lappend ys $y
            }
            plate {
                lassign $item - x r j
                set x [expr {$::side * $x}]
                set y [track $r $j]
                via via4 $x $y
                hwire metal4 $x $x $y
            }
            default {
                lassign $item r j
                set y [track $r $j]
                set xs {}
                foreach ref [lrange $item 2 end] {
                    if {[string is double $ref]} {
                        lappend xs [expr {$::side * $ref}]
                    } else {
                        lappend xs [drop [mirror_ref $ref] $y]
                    }
                }
                if {$riser ne {}} {
                    lappend xs $riser
                    via via4 $riser $y
                    lappend ys $y
                }
                hwire metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
                dict lappend ::trunks $net [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        }
    }
    if {$riser ne {}} { vwire metal5 $riser [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] }
}

# the right half as written, then its mirror: x to -x, each device to its counterpart, p and n swapped
set side 1
proc mirror_name {name} {
    if {$::side > 0} { return $name }
    if {[dict exists $::mirror $name]} { return [dict get $::mirror $name] }
    return [dict get {C1 C2 C3 C4 Rr Rl} $name]
}
proc mirror_ref {ref} {
    if {$::side > 0} { return $ref }
    lassign [split $ref .] name what k
    set what [string map {_p _n o1p o1n sp sn outp outn} $what]
    return [mirror_name $name].$what.$k
}
proc half {script} {
    foreach ::side {1 -1} { uplevel 1 $script }
    set ::side 1
}

# the differential path, drawn once and mirrored
half {
    route sp {
        {2 0 M9.sp.8 M7.sp.8} {plate 50.0 2 0}
    }
    route o1p {
        {riser 35.0} {3 1 M7.o1p.0 M11.gl.0} {5 0 M3.o1p.0}
    }
    route fold_p {
        {riser 36.0} {3 2 Md1.fold_p.0 Mc1.fold_p.0 5.28} {5 1 M3.fold_p.0} {6 0 M5.fold_p.0}
    }
    route outp {
        {riser 37.0} {4 3 M11.outp.0} {8 1 M13_7r.outp.-1 M13_8r.outp.-1} {top C1 29.0} {9 0 Rr.h.7} {top C3 108.0}
    }
    route ibias { {2 1 M9.g.0 M0_1r.g.0 0} }
    route tailc { {2 2 M0_1r.tailc.0 M0c_2r.tailc.0 0} }
    route vbcn { {3 3 M7.g.0 0} }
    route tail { {3 5 M0c_2r.tail.0 Md1.tail.0 M1_M2.tail.4 0} }
    route vbcp { {6 1 M3.g.0 0} }
    route cmfb1_in { {7 0 M5.g.0 0} }
    route cmfb2_in { {8 2 M13_7r.g.0 M13_8r.gl.0 0} }
    route vdd { {riser 34.0} {4 12 Mc1.vdd.0 0} {5 11 Mb14.vdd.0} }
}

# the input pair and the reset switches, whose halves cross the axis
route inp { {3 0 M1_M2.g.0 -3.0 3.0} }
route inn { {2 3 M1_M2.gl.0 -3.0 3.0} }
route fold_p { {3 2 M1_M2.fold_p.-1} }
route fold_n { {3 2 M1_M2.fold_n.0} }
route o1p { {riser 35.0} {4 0 M15_M16.g.0 Mr1_Mr2.o1p.0 Mr3_4r.o1p.0 Mr3_4l.o1p.0} }
route o1n { {riser -35.0} {4 1 Mr1_Mr2.o1n.0 Mr3_4l.o1n.0 Mr3_4r.o1n.0} {3 6 M15_M16.gl.0} }

# bias and common-mode loops about the axis
route ibias { {riser -29.5} {2 1} {4 2 Mb19.g.0 Mb0c.ibias.0 Mb1.gl.0 Mb8.gl.0 Mb0.gl.0 Mb16.gl.0} }
route vtc {
    {riser -28.0} {3 4 M0c_2r.g.0 M0c_2l.g.0 Mb19c.gl.0 Mb0c.gl.0} {4 6 Mb1c.gl.0 Mb15.vtc.0}
    {5 5 Mb14.vtc.0} {7 1 Ms1.vtc.0}
}
route vbcn { {riser 33.0} {3 3} {4 11 Mb6.vbcn.0} {5 6 Mb5.vbcn.0} }
route d17 { {3 7 M17.d17.0 M21.d17.0} }
route nr { {3 8 M17.nr.0 M19.nr.0} }
route b19s { {3 9 Mb19.b19s.0 Mb19c.b19s.0} }
route ns { {3 10 M15_M16.ns.0 M18.ns.0} }
route vx { {riser 30.5} {3 11 M22.vx.0 M21.gl.0} {9 1 Mb13_8r.vx.0 Mb13_8l.vx.0} }
route vb1 { {4 4 M18.vb1.0 M22.vb1.0 M17.g.0} }
route vrep { {riser -33.5} {4 5 M19.g.0 Mb7.gl.0 Mb18.vrep.0} {5 4 Mb17.vrep.0} }
route b0s { {4 7 Mb0c.b0s.0 Mb0.b0s.0} }
route b1s { {4 8 Mb1.b1s.0 Mb1c.b1s.0} }
route ytc { {4 9 Mb16.ytc.0 Mb15.ytc.0} }
route ync { {4 10 Mb6.ync.0 Mb7.ync.0} }
route p1r { {riser -31.0} {1 0 Mri2.p1r.0} {5 2 Mr3_4r.g.0 Mr3_4l.g.0} {7 2 Mri1.p1r.0} }
route p1rb { {riser -32.0} {0 2 Mri2.gl.0} {5 3 Mr1_Mr2.g.0} {6 10 Mri1.gl.0} }
route vbcp { {riser -12.0} {5 7 Mb8.vbcp.0} {6 1 Mb9.vbcp.0} }
route vbp {
    {riser -5.5} {5 8 Mb1c.vbp.0 Mb2.vbp.0 Mb5.gl.0 Mb14.gl.0 Mb17.gl.0 Mc0.gl.0} {6 2 Mb10.gl.0 Mt0.gl.0}
}
route ypc { {6 3 Mb10.ypc.0 Mb9.ypc.0} }
route cmfb1_out { {riser -22.5} {3 7 M21.cmfb1_out.-1} {5 9 M20c.cmfb1_out.0 M20.gl.0} }
route c20 { {5 10 M20c.c20.0 M20.c20.0} }
route ctail { {6 4 Mc0.ctail.0 M23_M24.ctail.0} }
route na { {riser 28.5} {1 2 M25.na.0 M27.g.0} {6 5 M23_M24.na.0} }
route nb { {riser -28.5} {1 3 M26.nb.0} {6 6 M23_M24.nb.0} }
route cmfb2_out { {riser 27.5} {1 4 Mt27_0r.cmfb2_out.0 Mt27_0l.cmfb2_out.0 M27.cmfb2_out.0} {6 7 M28.cmfb2_out.0} }
route ttail { {7 4 Mt0.ttail.0 Mt23_Mt24.ttail.0} }
route tb { {riser -27.0} {1 5 Mt25_Mt26.tb.0} {7 5 Mt23_Mt24.tb.0} }
route ti { {riser 26.5} {0 0 Mt25_Mt26.ti.0 Mt27_0r.gl.0 Mt27_0l.gl.0} {8 3 Mt23_Mt24.ti.0} {top C6 -6.0} }
route cmsen {
    {riser 3.0} {6 8 M23_M24.g.0} {8 4 Mt23_Mt24.g.0} {9 2 Rr.h.0 Rl.h.0 Rc.h.11 -21.5 21.5}
    {plate 21.5 9 2} {plate -21.5 9 2}
}
route cmref { {riser -3.0} {6 9 M23_M24.gl.0} {8 5 Mt23_Mt24.gl.0} {9 3 Rc.h.3} }
route vcmo { {riser -24.0} {3 12 Md1.g.0 Md2.g.0} {9 4 Rc.h.0} }
route vdd { {7 7 Ms1.vdd.0 Mt0.vdd.0} }
route vss { {riser -26.0} {0 1 Mt25_Mt26.vss.0} {plate 0.0 0 1} {7 6 Ms1.g.0} {9 5 Rc.h.7} }

# contacts last, so that no later metal paint splits them
foreach item $vias {
    lassign $item layer x y
    set h [expr {$layer eq "via5" ? 0.32 : 0.105}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ports on a trunk of each signal net, the supplies on their spines
foreach net {inp inn outp outn vcmo ibias p1rb fold_p fold_n cmfb1_out cmfb1_in cmfb2_out cmfb2_in} {
    lassign [lindex [dict get $trunks $net] 0] y x1 x2
    box values [um [expr {$x1 + 0.05}]] [um [expr {$y - 0.1}]] [um [expr {$x1 + 0.25}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0 0 0 0 c metal4
    port make
}
foreach net {vss vdd} y [list $row_y(0) $row_y(5)] {
    box values [um [expr {$spine - 0.4}]] [um $y] [um [expr {$spine + 0.4}]] [um [expr {$y + 0.4}]]
    label $net FreeSans 0 0 0 0 c metal1
    port make
}

select top cell
puts "bedsha_opamp: [box values]"
save bedsha_opamp
gds write bedsha_opamp.gds
quit -noprompt
