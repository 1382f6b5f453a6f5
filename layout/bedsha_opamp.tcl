# device sizes as in the schematic: total w and l in um, fingers, then drain gate source bulk
set devices {
    Mb0c  20   0.5  4  ibias     vtc       b0s    vss
    Mb0   20   1    4  b0s       ibias     vss    vss
    Mb1c  20   0.5  4  vbp       vtc       b1s    vss
    Mb1   20   1    4  b1s       ibias     vss    vss
    Mb2   10   1    2  vbp       vbp       vdd    vdd
    Mb5   10   1    2  vbcn      vbp       vdd    vdd
    Mb6   4    0.5  1  vbcn      vbcn      ync    vss
    Mb7   4.5  1    1  ync       vrep      vss    vss
    Mb8   20   1    4  vbcp      ibias     vss    vss
    Mb9   5    0.5  1  vbcp      vbcp      ypc    vdd
    Mb10  11   1    5  ypc       vbp       vdd    vdd
    Mb14  10   1    2  vtc       vbp       vdd    vdd
    Ms1   0.15 10   1  vtc       vss       vdd    vdd
    Mb15  3    0.5  1  vtc       vtc       ytc    vss
    Mb16  30   1    6  ytc       ibias     vss    vss
    Mb17  20   1    4  vrep      vbp       vdd    vdd
    Mb18  5    1    1  vrep      vrep      vss    vss
    Mb19c 20   0.5  4  vbr       vtc       b19s   vss
    Mb19  20   1    4  b19s      ibias     vss    vss
    Mb20  20   4    4  vbr       vbr       vdd    vdd
    Mb13  40   4    8  vx        vbr       vdd    vdd
    Mb21  20   1    4  b21s      ibias     vss    vss
    Mb21c 20   0.5  4  vbf       vtc       b21s   vss
    Mb22  20   2    2  vbf       vbf       vdd    vdd
    Mb23  28   2    4  b23s      vbs       vss    vss
    Mb23c 45   0.5  9  vbs       vbcn      b23s   vss
    Mb24  15   1    3  vbs       vbp       vdd    vdd
    M0    200  1    40 tailc     ibias     vss    vss
    M0c   200  0.5  40 tail      vtc       tailc  vss
    M1    40   0.5  8  fold_p    inp       tail   vss
    M2    40   0.5  8  fold_n    inn       tail   vss
    Md1   4    0.5  1  fold_p    vcmo      tail   vss
    Md2   4    0.5  1  fold_n    vcmo      tail   vss
    M5    70   1    14 fold_p    cmfb1_in  vdd    vdd
    M6    70   1    14 fold_n    cmfb1_in  vdd    vdd
    M5a   220  2    22 fold_p    vbf       vdd    vdd
    M6a   220  2    22 fold_n    vbf       vdd    vdd
    M3    150  0.5  30 o1p       vbcp      fold_p vdd
    M4    150  0.5  30 o1n       vbcp      fold_n vdd
    M7    200  0.5  40 o1p       vbcn      sp     vss
    M8    200  0.5  40 o1n       vbcn      sn     vss
    M9    196  2    28 sp        vbs       vss    vss
    M10   196  2    28 sn        vbs       vss    vss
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
    M20   24   1    4  c20       cmfb1_out vdd    vdd
    M11   40   1    8  outp      o1p       vss    vss
    M12   40   1    8  outn      o1n       vss    vss
    M13   400  0.5  80 outp      cmfb2_in  vdd    vdd
    M14   400  0.5  80 outn      cmfb2_in  vdd    vdd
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
    Mt25  2    16   1  tb        tb        vss    vss
    Mt26  2    16   1  ti        tb        vss    vss
    Mt27  10   2    5  cmfb2_out ti        vss    vss
}

# rows from the bottom up: the ring type, the instance on the axis, then slots outward from it, each the
# right-hand device and its left-hand mirror image; DEV:N is a part of N fingers of DEV, and | moves the
# next slot out to the column of the differential devices
#   pair NAME A B FINGERS ?PARTS?: A and B on one diffusion, the fingers from left to right, D a dummy;
#     PARTS instances share the devices' width (Mt25_Mt26a and b form a common-centroid quad)
#   single NAME DEV N: N fingers of DEV centred on the axis
set rows {
    {nmos {single M0a M0 20} | {M9:14 M10:14}}
    {nmos {single M0b M0 20} | {M9:14 M10:14}}
    {nmos {single M0c M0c 40} | {M7 M8}}
    {nmos {pair M1_M2 M1 M2 DAABBBBAABBAAAABBD} {Md1 Md2} {Mc1 Mc2} | {M11 M12} {Mb0c Mb1c} {Mb0 Mb1} {Mb8 M19}}
    {nmos {pair M15_M16 M15 M16 ABBABAAB} {M18 M17} | {M22 M21} {Mb19c Mb21c} {Mb19 Mb21} {Mb16 Mb23}}
    {nmos {pair Mr1_Mr2 Mr1 Mr2 BBAA} {Mr3:2 Mr3:2} {Mb23c Mri2} | {Mb18 Mb7} {Mb15 Mb6}}
    {nmos {pair Mt25_Mt26b Mt25 Mt26 BA 2} {M25 M26} {M27 Mt27}}
    {nmos {pair Mt25_Mt26a Mt25 Mt26 AB 2}}
    {pmos {pair Mt23_Mt24 Mt23 Mt24 AABBBBAA} | {M3 M4}}
    {pmos {pair M23_M24 M23 M24 AABBBBAA} {M28 M20c} {M20 Mc0} | {M5 M6} {Mb2 Mb5} {Mb14 Mb24}}
    {pmos {single Mb22 Mb22 2} {Mb17 Mb10} {Mb9 Mri1} | {M5a:11 M6a:11}}
    {pmos {} {Mt0 Ms1} | {M5a:11 M6a:11}}
    {pmos {} {Mb13:4 Mb13:4} | {M13:40 M14:40}}
    {pmos {single Mb20 Mb20 4} | {M13:40 M14:40}}
}

# metal4 tracks in the channel below each row, and above the last
set channel_tracks {1 3 3 5 8 10 4 4 3 10 9 5 1 3 4}

# space between rings, around the rmid well, and between nmos and pmos rows; the inner edge of the
# differential devices' column (um)
set ring_gap 0.6
set well_gap 1.6
set type_gap 1.4
set column 20.0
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

# one instance: finger width, stripe nets from left to right, the gate of each finger, and the source and
# drain nets from the top strap down; the numbers follow the kit's generator with guard 1: fingers at a
# pitch of l + 0.38, the ring 0.66 um beyond the outer strips and 0.74 um beyond the fingers, gate
# contacts 0.22 um beyond them
proc instance {name type wf l stripes gates ringnet straps} {
    set nf [llength $gates]
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $p}] }
    set shared [expr {[llength [lsort -unique $gates]] == 1}]
    set ::inst($name) [dict create type $type wf $wf l $l nf $nf stripes $stripes gates $gates shared $shared \
        xs $xs ringnet $ringnet ring 1 straps $straps hx [expr {$nf * $p / 2 + 0.66}] hy [expr {$wf / 2 + 0.74}] \
        gy [expr {$wf / 2 + 0.22}] flip 0 tie 1]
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

proc type_of {device} { return [expr {[lindex $::dev($device) 6] eq "vss" ? "nmos" : "pmos"}] }

# nf fingers of a device; a part of a switch between the halves has its drain and source exchanged on
# the left, so that the two parts are mirror images
proc single {name device nf {side r}} {
    lassign $::dev($device) w l total d g s b
    if {$side eq "l" && [string match *p $d] && [string match *n $s]} { lassign [list $s $d] d s }
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$i % 2 ? $s : $d}] }
    set wf [expr {double($w) / $total}]
    # under 1 um the source joins its ring on metal1 at the end, which leaves room for the drain's strap
    set straps [expr {$wf >= 0.3 && $wf < 1 && $s eq $b ? [list $d] : [list $d $s]}]
    return [instance $name [type_of $device] $wf $l $stripes [lrepeat $nf $g] $b $straps]
}

# A and B on one diffusion with a common source; strips alternate between source and drain, and a drain
# strip serves the fingers of one device on both sides. Dummies at the ends sit between two source strips.
# A device drawn in several instances (parts) has its width shared among them.
proc pair {name a b fingers {parts 1}} {
    lassign $::dev($a) wa l na da ga sa ba
    lassign $::dev($b) wb lb nb db gb sb bb
    set core [split [string trim $fingers D] {}]
    set count [llength [lsearch -all $core A]]
    foreach start {s d} {
        set stripes {}
        for {set i 0} {$i <= [llength $core]} {incr i} {
            if {($i % 2 == 0) == ($start eq "s")} {
                lappend stripes $sa
                continue
            }
            set nets [lsort -unique [lmap f [list [lindex $core $i-1] [lindex $core $i]] {
                expr {$f eq {} ? [continue] : ($f eq "A" ? $da : $db)}
            }]]
            if {[llength $nets] > 1} { break }
            lappend stripes $nets
        }
        if {[llength $stripes] == [llength $core] + 1} { break }
    }
    if {[llength $stripes] != [llength $core] + 1} { error "pair $name: no strip order for $fingers" }
    set gates [lmap f $core { expr {$f eq "A" ? $ga : $gb} }]
    set dummies {}
    if {[string index $fingers 0] eq "D"} {
        set stripes [list $sa {*}$stripes $sa]
        set gates [list $sa {*}$gates $sa]
        set dummies [list 0 [expr {[llength $gates] - 1}]]
    }
    set straps [expr {$da eq $db ? [list $da $sa] : [list $da $sa $db]}]
    set wf [expr {double($wa) / $count / $parts}]
    instance $name [type_of $a] $wf $l $stripes $gates $ba $straps
    dict set ::inst($name) dummies $dummies
    # too narrow for three straps: each net has a single strip, and the source is routed to a ring
    if {$wf < 1.4} { dict set ::inst($name) tie 0 }
    return $name
}

# x placement: the axis instance centred, then each slot 0.6 um beyond the last; the rmid well keeps
# well_gap from the rings beside it
set mirror {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set spec [lindex $rows $r]
    set row_type($r) [lindex $spec 0]
    set members($r) {}
    set edge [expr {-$ring_gap / 2}]
    set gap $ring_gap
    set axis [lindex $spec 1]
    if {$axis ne {}} {
        set name [{*}$axis]
        dict set inst($name) cx 0.0
        lappend members($r) $name
        dict set mirror $name $name
        set edge [dict get $inst($name) hx]
        if {[dict get $inst($name) ringnet] eq "rmid"} { set gap $well_gap }
    }
    foreach slot [lrange $spec 2 end] {
        if {$slot eq "|"} {
            set edge [expr {max($edge, $column - $ring_gap)}]
            continue
        }
        set names {}
        set half 0
        foreach device_spec $slot side {r l} {
            if {$device_spec eq {}} { lappend names {}; continue }
            lassign [split $device_spec :] device nf
            set name $device
            if {$nf eq {}} {
                set nf [lindex $dev($device) 2]
            } else {
                set name ${device}_$r$side
            }
            lappend names [single $name $device $nf $side]
            set half [expr {max($half, [dict get $inst($name) hx])}]
        }
        set centre [expr {$edge + $gap + $half}]
        set edge [expr {$centre + $half}]
        set gap $ring_gap
        lassign $names right left
        dict set inst($right) cx $centre
        lappend members($r) $right
        if {$left ne {}} {
            dict set inst($left) cx [expr {-$centre}]
            dict set inst($left) flip 1
            lappend members($r) $left
            dict set mirror $right $left
            dict set mirror $left $right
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
    set channel_lo($r) $y
    set y [expr {$y + 0.6 + [lindex $channel_tracks $r] * $pitch + 0.4}]
    if {$r > 0 && $row_type($r) ne $row_type([expr {$r - 1}])} { set y [expr {$y + $type_gap}] }
    set row_y($r) [expr {$y + $hy}]
    set y [expr {$y + 2 * $hy}]
    foreach name $members($r) { dict set inst($name) cy $row_y($r) }
}
set channel_lo([llength $rows]) $y

# track j of the channel below row r, or above the last row for r = the number of rows
proc track {r j} { return [expr {$::channel_lo($r) + 0.6 + $j * $::pitch}] }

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
# middle, a pair's common source in the middle and at least 0.5 um from the others
proc straps {name} {
    set nets [dict get $::inst($name) straps]
    set q [snap [expr {max([dict get $::inst($name) wf] / 4, [llength $nets] > 2 ? 0.5 : 0.0)}]]
    set heights [dict get [dict create 1 {0.0} 2 [list $q -$q] 3 [list $q 0.0 -$q]] [llength $nets]]
    if {![dict get $::inst($name) tie]} { set heights [lrepeat [llength $nets] 0.0] }
    set list {}
    foreach net $nets y $heights { lappend list $net $y }
    return $list
}

proc stripes_of {name net} { return [lsearch -all -exact [dict get $::inst($name) stripes] $net] }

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

    # a dummy's gate tied to its outer strip, the pair's source, so that the dummy is shorted
    foreach f [expr {[dict exists $record dummies] ? $dummies : {}}] {
        set outer [stripe_x $name [expr {$f == 0 ? 0 : $nf}]]
        set x [finger_x $name $f]
        set inward [expr {$x > $outer ? 1 : -1}]
        rect metal1 [expr {$outer - $inward * 0.13}] [expr {$cy + $wf / 2 - 0.5}] [expr {$x + $inward * 0.31}] [expr {$cy + $gy + 0.105}]
    }

    # a narrow device's source joined to its ring at the end
    if {$ring && $ringnet ni $straps && [lindex $stripes end] eq $ringnet} {
        set x [stripe_x $name $nf]
        rect metal1 $x [expr {$cy - 0.1}] [expr {$cx + ($flip ? -1 : 1) * ($hx - 0.15)}] [expr {$cy + 0.1}]
    }

    foreach {net dy} [straps $name] {
        set y [expr {$cy + $dy}]
        set is [stripes_of $name $net]
        set xs [lmap i $is { stripe_x $name $i }]
        if {!$ring} {
            set y [expr {$cy - 0.65}]
            foreach x $xs { rect metal1 [expr {$x - 0.13}] [expr {$cy - 0.02}] [expr {$x + 0.13}] [expr {$y - 0.15}] }
        }
        if {$net eq $ringnet && $ring && $tie} {
            set xs [concat [expr {$cx - $hx + 0.15}] $xs [expr {$cx + $hx - 0.15}]]
            # the ring contacts reach the row's centre, where the bridges to the neighbours run
            foreach x [list [lindex $xs 0] [lindex $xs end]] {
                rect metal1 [expr {$x - 0.105}] [expr {min($y - 0.2, $cy)}] [expr {$x + 0.105}] [expr {max($y + 0.2, $cy)}]
            }
        }
        foreach x $xs { via via1 $x $y }
        set xs [lsort -real $xs]
        hwire metal2 [lindex $xs 0] [lindex $xs end] $y
        dict set inst($name) strap_$net $y

        # a diode: the top gate contact down to its strap beside the first of its strips
        if {$shared && [lindex $gates 0] eq $net} {
            if {$dy < 0} { error "$name: a diode's drain must not be below the middle" }
            set i [lindex $is 0]
            set x [finger_x $name [expr {$i < $nf ? $i : $i - 1}]]
            via via1 $x [expr {$cy + $gy}]
            vwire metal2 $x [expr {$cy + $gy}] $y
            hwire metal2 [stripe_x $name $i] $x $y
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
set first_pmos [lsearch -exact [lmap r [lsort -integer [array names row_type]] { set row_type($r) }] pmos]
set last [expr {[llength $rows] - 1}]
set nmos_top [expr {$row_y([expr {$first_pmos - 1}]) + $row_hy([expr {$first_pmos - 1}])}]
set pmos_bottom [expr {$row_y($first_pmos) - $row_hy($first_pmos)}]
set pmos_top [expr {$row_y($last) + $row_hy($last)}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $spine - 0.5}] [expr {$row_y(0) - 0.5}] [expr {$sign * $spine + 0.5}] $nmos_top
    rect metal1 [expr {$sign * $spine - 0.5}] $pmos_bottom [expr {$sign * $spine + 0.5}] $pmos_top
}

# one well for the pmos rows
set right 0
for {set r $first_pmos} {$r < [llength $rows]} {incr r} {
    foreach name $members($r) {
        set right [expr {max($right, abs([dict get $inst($name) cx]) + [dict get $inst($name) hx])}]
    }
}
rect nwell [expr {-$right - 0.31}] [expr {$pmos_bottom - 0.31}] [expr {$right + 0.31}] [expr {$pmos_top + 0.31}]

# the divider: three rppd arrays of 24 um segments at the generator's pitch of 0.98 um, upside down so
# that the heads face the channel below; each resistor is four segments in series, joined at the far
# end after even segments and at the heads after odd ones. Rr holds R2 then R1 outwards, Rl is its
# mirror image with R4 and R3, and Rc holds R6, R7 and R5 from the left.
set segment 24
set top_channel [llength $rows]
set bank_y [expr {[track $top_channel [lindex $channel_tracks $top_channel]] + 0.5 + $segment / 2 + 1.45}]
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
dict set mirror Rr Rl
dict set mirror Rl Rr

# capacitors: w and l in um and their centre; C2 and C4 are the mirror images of C1 and C3. C1 lies over
# the sinks and cascodes that its bottom plate serves, C3 over the tracks beside the divider, C6 below the
# lowest row; each bottom plate covers a track of its net.
set capacitors [list \
    C1 30  32.3 [dict get $inst(M7) cx] $row_y(1) \
    C3 5.8 5.8 27.5 [expr {$channel_lo($top_channel) + 3.7}] \
    C6 18  18  0.0 [expr {[track 0 0] - 8.6}]]
foreach {name w l x y} $capacitors {
    set copies [list $name $x]
    if {$name ne "C6"} {
        set other [dict get {C1 C2 C3 C4} $name]
        lappend copies $other [expr {-$x}]
        dict set mirror $name $other
        dict set mirror $other $name
    }
    foreach {cap cx} $copies {
        dict set cap_box $cap [list [expr {$cx - $w / 2 - 0.6}] [expr {$y - $l / 2 - 0.6}] [expr {$cx + $w / 2 + 0.6}] [expr {$y + $l / 2 + 0.6}]]
        box values 0 0 0 0
        set options [list w $w l $l]
        if {$l > 30} { lappend options lmax $l }
        magic::gencell sg13g2::cap_cmim $cap {*}$options
        place_cell $cap $cx $y
    }
}

# the terminals that a reference names (REF@X: taken along its metal2 to x = X first): INST.NET.k is the k-th strip of a source or drain net on its
# strap, INST.g.k and INST.gl.k the k-th finger's shared gate contact at the top and at the bottom,
# INST.GATE.k the top contact of the k-th finger on that gate net of a pair, INST.h.k the k-th head of a
# divider array; k may be negative (from the end) or * for all
proc terminals {ref} {
    lassign [split $ref .] name what k
    set record $::inst($name)
    set cy [dict get $record cy]
    set list {}
    if {$what eq "h"} {
        foreach x [dict get $record xs] {
            lappend list [list [expr {[dict get $record cx] + ([dict get $record flip] ? -$x : $x)}] [dict get $record head_y] 0]
        }
    } elseif {$what in {g gl} || ($what in [dict get $record gates] && $what ni [dict get $record stripes])} {
        set y [expr {$cy + ($what eq "gl" ? -1 : 1) * [dict get $record gy]}]
        set fingers [lsearch -all -exact [dict get $record gates] [expr {$what in {g gl} ? [lindex [dict get $record gates] 0] : $what}]]
        foreach f $fingers { lappend list [list [finger_x $name $f] $y 1] }
    } else {
        set y [dict get $record strap_$what]
        foreach i [stripes_of $name $what] { lappend list [list [stripe_x $name $i] $y 0] }
    }
    if {$list eq {}} { error "$ref names no terminal" }
    if {$k eq "*"} { return $list }
    if {$k < 0} { set k end-[expr {-1 - $k}] }
    return [list [lindex $list $k]]
}

# metal3 from each terminal to a metal4 track; returns their x
proc drop {ref ty} {
    lassign [split $ref @] ref jog
    set xs {}
    foreach terminal [terminals $ref] {
        lassign $terminal x y gate
        if {$gate} {
            via via1 $x $y
            hwire metal2 $x $x $y
        }
        if {$jog ne {}} {
            hwire metal2 $x [expr {$::side * $jog}] $y
            set x [expr {$::side * $jog}]
        }
        via via2 $x $y
        vwire metal3 $x $y $ty
        via via3 $x $ty
        lappend xs $x
    }
    return $xs
}

# one net: {riser X} a metal5 riser through its trunks, {R J terminals-or-x...} a metal4 trunk on track J
# of the channel below row R (J/K: track K in the mirrored half), {top CAP ?Y?} a TopMetal1 strap from a
# capacitor's top plate (at its centre) to the riser, {to Y} a riser end, {plate X R J} a via4 into a bottom plate above
# that track
proc route {net items} {
    set net [mirror_net $net]
    set riser {}
    set ys {}
    foreach item $items {
        if {[lindex $item 0] eq "riser"} { set riser [expr {$::side * [lindex $item 1]}] }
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
                if {$y eq {}} { set y [expr {($y1 + $y2) / 2}] }
                rect metal6 $cx [expr {$y - 1.0}] [expr {$riser + ($riser > $cx ? 0.8 : -0.8)}] [expr {$y + 1.0}]
                via via5 $riser $y
                lappend ys $y
            }
            plate {
                lassign $item - x r j
                set x [expr {$::side * $x}]
                via via4 $x [track $r $j]
                hwire metal4 $x $x [track $r $j]
            }
            default {
                lassign $item r j
                lassign [split $j /] right left
                set y [track $r [expr {$::side < 0 && $left ne {} ? $left : $right}]]
                set xs {}
                foreach ref [lrange $item 2 end] {
                    if {[string is double $ref]} {
                        lappend xs [expr {$::side * $ref}]
                    } else {
                        lappend xs {*}[drop [mirror_ref $ref] $y]
                    }
                }
                if {$riser ne {}} {
                    lappend xs $riser
                    via via4 $riser $y
                    lappend ys $y
                }
                set x1 [tcl::mathfunc::min {*}$xs]
                set x2 [tcl::mathfunc::max {*}$xs]
                hwire metal4 $x1 $x2 $y
                dict lappend ::trunks $net [list $y $x1 $x2]
            }
        }
    }
    if {$riser ne {}} { vwire metal5 $riser [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] }
}

# the right half as written, then its mirror: x to -x, each instance to its counterpart, p and n swapped
set side 1
proc mirror_net {net} { return [expr {$::side > 0 ? $net : [string map {_p _n o1p o1n sp sn outp outn} $net]}] }
proc mirror_name {name} {
    if {$::side > 0 || ![dict exists $::mirror $name]} { return $name }
    return [dict get $::mirror $name]
}
proc mirror_ref {ref} {
    lassign [split $ref .] name what k
    return [mirror_name $name].[mirror_net $what].$k
}
proc half {script} {
    foreach ::side {1 -1} { uplevel 1 $script }
    set ::side 1
}

# the differential path, drawn once and mirrored
half {
    route sp {
        {1 1 M9_0r.sp.0 M9_0r.sp.2 M9_0r.sp.4 M9_0r.sp.6} {plate 38.26 1 1}
        {2 1 M9_1r.sp.0 M9_1r.sp.2 M9_1r.sp.4 M9_1r.sp.6 M7.sp.0 M7.sp.5 M7.sp.10 M7.sp.15 M7.sp.19} {plate 38.26 2 1}
    }
    route o1p {
        {riser 18.9} {3 0 M7.o1p.1 M7.o1p.6 M7.o1p.11 M7.o1p.16 M11.gl.2 M11.gl.5}
        {5 1/2 M15_M16.o1p.*} {6 1/2 Mr1_Mr2.o1p.0 Mr3_5r.o1p.* Mr3_5l.o1p.0}
        {8 0 M3.o1p.1 M3.o1p.6 M3.o1p.11 M3.o1p.15}
    }
    route fold_p {
        {riser 17.4} {3 1/3 M1_M2.fold_p.* Md1.fold_p.0 Mc1.fold_p.0}
        {9 0 M3.fold_p.0 M3.fold_p.7 M3.fold_p.13 M5.fold_p.1 M5.fold_p.4 M5.fold_p.7}
        {10 0 M5.fold_p.0 M5.fold_p.3 M5.fold_p.6 M5a_10r.fold_p.1 M5a_10r.fold_p.3 M5a_10r.fold_p.5}
        {11 0 M5a_10r.fold_p.0 M5a_10r.fold_p.2 M5a_10r.fold_p.4 M5a_11r.fold_p.1 M5a_11r.fold_p.3 M5a_11r.fold_p.5}
    }
    route outp {
        {riser 21.0} {top C1} {4 0 M11.outp.0 M11.outp.2 M11.outp.4}
        {12 0 M13_12r.outp.0 M13_12r.outp.9 M13_12r.outp.18}
        {14 0 M13_13r.outp.0 M13_13r.outp.9 M13_13r.outp.18 Rr.h.7} {top C3}
    }
    route vdd { {riser 12.0} {4 0 Mc1.vdd.0} {9 3 M20.vdd.0} }
}

# the input pair, the common-mode sense pair and the reset switches, whose halves meet on the axis
route inp { {4 1 M1_M2.inp.*} }
route inn { {4 2 M1_M2.inn.*} }
route vcmo { {riser 9.0} {4 0 Md1.g.0 Md2.g.0} {14 2 Rc.h.0} }
route tail { {3 2 M0c.tail.3 M0c.tail.8 M0c.tail.12 M0c.tail.17 M1_M2.tail.0 M1_M2.tail.5 M1_M2.tail.10 Md1.tail.0 Md2.tail.0} }
route tailc {
    {1 2 M0a.tailc.1 M0a.tailc.5 M0a.tailc.9 M0b.tailc.1 M0b.tailc.5 M0b.tailc.9}
    {2 1 M0b.tailc.1 M0b.tailc.5 M0b.tailc.9 M0c.tailc.2 M0c.tailc.7 M0c.tailc.12 M0c.tailc.17}
}
route ns { {4 7 M15_M16.ns.* M18.ns.0 M18.ns.3} }
route p1r { {riser 10.0} {5 8 Mr3_5r.gl.* Mr3_5l.gl.* Mri2.p1r.0@-10.2} {10 4 Mri1.p1r.0} }
route p1rb { {riser -10.0} {5 9 Mr1_Mr2.gl.0 Mr1_Mr2.gl.3} {6 3 Mri2.g.0} {11 4 Mri1.g.0} }

# bias
route ibias {
    {riser 13.0} {1 1 M0a.g.4 M0a.g.15 M0b.gl.4 M0b.gl.15}
    {4 4 Mb0c.ibias.0 Mb0.g.1 Mb8.g.1 Mb1.g.1 Mb19.gl.1 Mb16.gl.2 Mb21.gl.1}
}
route vbs {
    {riser -15.4} {1 0 M9_0r.g.3 M9_0r.g.10 M9_1r.gl.3 M9_1r.gl.10 M10_0l.g.3 M10_0l.g.10 M10_1l.gl.3 M10_1l.gl.10}
    {5 5 Mb23.g.0 Mb23c.vbs.0} {9 4 Mb24.vbs.0}
}
route vbcn {
    {riser 15.4} {2 0 M7.gl.5 M7.gl.15 M7.gl.25 M7.gl.35 M8.gl.5 M8.gl.15 M8.gl.25 M8.gl.35}
    {5 6 Mb6.vbcn.0 Mb23c.gl.3} {9 6 Mb5.vbcn.0}
}
route vtc {
    {riser -13.0} {2 2 M0c.gl.9 M0c.gl.30} {4 3 Mb0c.g.3 Mb1c.g.3} {5 3 Mb19c.g.0 Mb21c.g.0 Mb15.vtc.0}
    {10 8 Mb14.vtc.0} {11 3 Ms1.vtc.0}
}
route vbcp { {riser 48.0} {4 0 Mb8.vbcp.0 Mb8.vbcp.2} {9 1 M3.g.10 M3.g.29 M4.g.10 M4.g.29 M20c.gl.3} {10 6 Mb9.vbcp.0} }
route vbp {
    {riser -48.0} {4 0 Mb1c.vbp.0}
    {10 2 Mb2.vbp.0 Mb14.g.0 Mb5.g.0 Mb24.g.0 Mc0.g.0 Mb10.gl.0 Mb17.gl.3 Mt0.gl.0}
}
route vrep { {riser -35.5} {4 1 M19.g.1} {5 7 Mb18.vrep.0 Mb7.gl.0} {10 6 Mb17.vrep.2} }
route b0s { {3 4 Mb0c.b0s.0 Mb0.b0s.0} }
route b1s { {3 4 Mb1c.b1s.0 Mb1.b1s.0} }
route b19s { {4 5 Mb19c.b19s.0 Mb19.b19s.1} }
route b21s { {4 7 Mb21c.b21s.0 Mb21.b21s.1} }
route b23s { {5 4 Mb23.b23s.0 Mb23c.b23s.2 Mb23c.b23s.4} }
route ytc { {5 1 Mb16.ytc.0 Mb15.ytc.0} }
route ync { {5 8 Mb7.ync.0 Mb6.ync.0} }
route ypc { {10 3 Mb10.ypc.0 Mb9.ypc.0} }
route vbf {
    {riser -30.0} {5 1 Mb21c.vbf.2}
    {11 1 M5a_10r.g.1 M5a_10r.g.8 M6a_10l.g.1 M6a_10l.g.8 M5a_11r.gl.1 M5a_11r.gl.8 M6a_11l.gl.1 M6a_11l.gl.8 Mb22.vbf.*}
}

# first common-mode loop
route nr { {4 5 M19.nr.0 M17.nr.0} }
route d17 { {4 7 M17.d17.0 M21.d17.0} }
route vb1 { {4 6 M17.gl.0 M17.gl.7 M18.vb1.0 M18.vb1.4 M22.vb1.0} }
route vx { {riser 28.0} {5 0 M22.vx.0 M21.g.0} {13 1 Mb13_12r.vx.* Mb13_12l.vx.*} }
route vbr { {riser 30.0} {5 0 Mb19c.vbr.2} {13 2 Mb13_12r.g.0 Mb13_12l.g.0 Mb20.vbr.*} }
route cmfb1_out { {riser -28.0} {5 0 M21.cmfb1_out.2} {10 7 M20c.cmfb1_out.2 M20.g.0} }
route c20 { {9 4 M20c.c20.0 M20.c20.0} }
route cmfb1_in { {9 7 M5.gl.3 M5.gl.10 M6.gl.3 M6.gl.10} }

# second common-mode loop and its integrator
route na { {riser 33.0} {6 0 M25.na.1 M27.gl.0} {9 9 M23_M24.na.*} }
route nb { {riser -33.0} {6 0 M26.nb.1} {9 5 M23_M24.nb.*} }
route cmfb2_out { {riser -1.0} {7 3 M27.cmfb2_out.0 Mt27.cmfb2_out.0} {10 5 M28.cmfb2_out.2} }
route ctail { {9 8 Mc0.ctail.0 M23_M24.ctail.2} }
route ti { {riser 11.2} {top C6} {7 0 Mt25_Mt26b.ti.0 Mt25_Mt26a.ti.0@15.4 Mt27.g.0 Mt27.g.2} {9 0 Mt23_Mt24.ti.*} }
route tb { {riser -6.0} {7 1 Mt25_Mt26b.tb.0 Mt25_Mt26a.tb.0@-15.4} {8 0 Mt23_Mt24.tb.*} }
route ttail { {riser 2.0} {8 2 Mt23_Mt24.ttail.1 Mt23_Mt24.ttail.2 Mt23_Mt24.ttail.3} {11 0 Mt0.ttail.0} }
route cmsen {
    {riser 4.0} {9 2 Mt23_Mt24.cmsen.*} {10 1 M23_M24.cmsen.*}
    {14 1 Rr.h.0 Rl.h.0 Rc.h.11 -27.5 27.5} {plate 27.5 14 1} {plate -27.5 14 1}
}
route cmref { {riser -4.0} {9 3 Mt23_Mt24.cmref.*} {10 0 M23_M24.cmref.*} {14 0 Rc.h.3} }
route cmfb2_in { {13 0 M13_12r.g.2 M13_12r.g.20 M14_12l.g.2 M14_12l.g.20 M13_13r.gl.2 M13_13r.gl.20 M14_13l.gl.2 M14_13l.gl.20} }

# supplies away from the rings: the capacitor C6, the integrator mirror's source, the gate of Ms1, the
# divider's foot and the source of Ms1
route vss { {0 0 M0a.vss.5 0.0} {plate 0.0 0 0} }
route vss { {7 2 Mt25_Mt26b.vss.0 Mt25_Mt26a.vss.0 M25.vss.0} }
route vss { {riser -8.0} {8 1 Mt25_Mt26a.vss.0@-1.0} {12 0 Ms1.g.0} {14 3 Rc.h.7} }
route vdd { {11 0 Ms1.vdd.0 Mb10.vdd.1} }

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
foreach net {vss vdd} y [list $row_y(0) $row_y($first_pmos)] {
    box values [um [expr {$spine - 0.4}]] [um $y] [um [expr {$spine + 0.4}]] [um [expr {$y + 0.4}]]
    label $net FreeSans 0 0 0 0 c metal1
    port make
}

select top cell
puts "bedsha_opamp: [box values]"
save bedsha_opamp
gds write bedsha_opamp.gds
quit -noprompt
