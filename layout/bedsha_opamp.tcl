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
    M0    200  1    40 tailc     ibias     vss    vss
    M0c   200  0.5  40 tail      vtc       tailc  vss
    M1    40   0.5  8  fold_p    inp       tail   vss
    M2    40   0.5  8  fold_n    inn       tail   vss
    Md1   4    0.5  1  fold_p    vcmo      tail   vss
    Md2   4    0.5  1  fold_n    vcmo      tail   vss
    M5    70   1    14 fold_p    cmfb1_in  vdd    vdd
    M6    70   1    14 fold_n    cmfb1_in  vdd    vdd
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
    M5a   220  2    22 fold_p    vbf       vdd    vdd
    M6a   220  2    22 fold_n    vbf       vdd    vdd
    Mb21  20   1    4  b21s      ibias     vss    vss
    Mb21c 20   0.5  4  vbf       vtc       b21s   vss
    Mb22  20   2    2  vbf       vbf       vdd    vdd
    Mb24  15   1    3  vbs       vbp       vdd    vdd
    Mb23c 45   0.5  9  vbs       vbcn      b23s   vss
    Mb23  28   2    4  b23s      vbs       vss    vss
}

# capacitors (w, l in um, top plate first) and rppd resistors (w, l in um)
set capacitors {
    C1 30  32   outp sp
    C2 30  32   outn sn
    C3 5.8 5.8  outp cmsen
    C4 5.8 5.8  outn cmsen
    C6 18  18   ti   vss
}
set resistors {
    R1 0.5 96 outp  rsp
    R2 0.5 96 rsp   cmsen
    R3 0.5 96 outn  rsn
    R4 0.5 96 rsn   cmsen
    R5 0.5 96 cmsen vss
    R6 0.5 96 vcmo  cmref
    R7 0.5 96 cmref vss
}

# rows from the bottom up: ring type, then instances left to right
#   single DEV | pair A B (common centroid on one diffusion) | part DEV K N (K-th of N chunks)
#   dummy DEV (a finger of DEV with every terminal on vss) | bank (the divider resistors)
#   left NETS, right NETS: stubs of those nets at that end of the instance
# Mr1 and Mr2 share an nwell on rmid, so it is kept 1.6 um from the substrate rings beside it.
set rows {
    {nmos {pair M25 M26} {single M27} {single Mt25} {single Mt26} {single Mt27} {single Mri2}}
    {nmos {single Mb0c} {single Mb0} {single Mb1c} {single Mb1} {single Mb8} {single Mb16} {single Mb15}
          {single Mb6} {single Mb7} {single Mb18} {single Mb19c} {single Mb19} {single M19} {single M21} {single M22}}
    {nmos {single M0} {single M17} {single M18} {pair M15 M16} {single Mb21} {single Mb21c} {single Mb23c} {single Mb23}}
    {nmos {single M0c} {single Md1} {dummy M1} {pair M1 M2} {dummy M2} {single Md2} {single M11 right o1p} {single M12 left o1n}}
    {nmos {pair M9 M10} {single Mc1} {single Mc2} {single Mr3} {single Mr1 gap 1.6} {single Mr2}}
    {nmos {single M7 left sp right o1p} {single M8 left {sn o1n}}}
    {pmos {single M3 right {o1p fold_p}} {single M4 left {o1n fold_n}}}
    {pmos {pair M5a M6a}}
    {pmos {pair M5 M6} {single Mb22} {single Mb24} {single Mb2} {single Mb5} {single Mb14} {single Mb17} {single Mb10} {single Mb9} {single Mri1} {single Ms1}}
    {pmos {part M13 0 2} {part M14 0 2} {single M20c} {single M20} {single M28} {single Mc0}}
    {pmos {part M13 1 2} {part M14 1 2} {pair M23 M24} {pair Mt23 Mt24} {single Mt0}}
    {pmos {bank} {part Mb13 0 2} {single Mb20} {part Mb13 1 2}}
}

# capacitor lower left corners (um), and the height of the TopMetal1 strap above the plate's centre
set cap_places {
    C1 {0 1 3}
    C2 {35.5 1 -3}
    C3 {24 38 0}
    C4 {24 46 0}
    C6 {0 55 0}
}

set ports {vdd vss inp inn outp outn vcmo ibias p1rb fold_p fold_n cmfb1_out cmfb1_in cmfb2_out cmfb2_in}

# spacings between rings and rows, and the wires and tracks of metal2 to metal5 (um)
set ring_gap 0.6
set row_gap 1.0
set well_gap 2.4
set pitch 0.5
set wire 0.26
set column_space 0.51
set min_length 0.56
set track_margin 0.45

# the divider's segments, two per resistor and joined at the bottom, left to right; the rows below
# it start to its right, and it stands bank_lift above its own row to clear the next row down
set bank_order {R1 R2 R6 R5 R7 R4 R3}
set bank_rows_below 5
set bank_lift 2.0

# capacitors whose bottom plate takes a via4 from a trunk of the row beneath, not a riser
set trunk_bottoms {C6}

# signal nets kept a track or two away from their neighbours
set quiet {o1p o1n fold_p fold_n sp sn outp outn}
set quiet_space 1.5

# preferred riser columns (um) for the nets that reach the capacitors
set riser_hints {outp 32.4 outn 34.2 sp 15 sn 51.3 cmsen 27.5 ti 66}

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
    set short [expr {$::min_length - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2}]
        set high [expr {$high + $short / 2}]
    }
    return [list $low $high]
}

proc hwire {layer x1 x2 y} {
    set h [expr {$::wire / 2}]
    lassign [span $x1 $x2] low high
    rect $layer $low [expr {$y - $h}] $high [expr {$y + $h}]
}

proc vwire {layer x y1 y2} {
    set h [expr {$::wire / 2}]
    lassign [span $y1 $y2] low high
    rect $layer [expr {$x - $h}] $low [expr {$x + $h}] $high
}

foreach {name w l nf d g s b} $devices {
    set dev($name) [list $w $l $nf $d $g $s $b]
}

# instance records; the numbers follow the kit's generator with guard 1: fingers at a pitch of l + 0.38,
# the ring 0.66 um beyond the outer strips and 0.74 um beyond the fingers, gate contacts 0.22 um beyond them
proc mos {type wf l stripes gates args} {
    set nf [llength $gates]
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $p}] }
    set shared [expr {[llength [lsort -unique $gates]] == 1}]
    set record [dict create kind mos type $type wf $wf l $l nf $nf stripes $stripes gates $gates \
        shared $shared xs $xs hx [expr {$nf * $p / 2 + 0.66}] hy [expr {$wf / 2.0 + 0.74}] \
        gate_y [expr {$wf / 2.0 + 0.22}] ring 1 gap $::ring_gap]
    return [dict merge $record $args]
}

proc alternate {drain source nf} {
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$i % 2 ? $source : $drain}] }
    return $stripes
}

proc finger_width {name} {
    lassign $::dev($name) w l nf
    return [expr {double($w) / $nf}]
}

proc type_of {name} {
    return [expr {[lindex $::dev($name) 6] eq "vss" ? "nmos" : "pmos"}]
}

proc single {name args} {
    lassign $::dev($name) w l nf d g s b
    set gates [lrepeat $nf $g]
    set record [mos [type_of $name] [finger_width $name] $l [alternate $d $s $nf] $gates ringnet $b]
    if {[finger_width $name] < 0.3} {
        # too narrow for a via on its contacts: pads hang below, and the well is the row's
        dict set record ring 0
        dict set record low_pads 1
        dict set record xs [list [expr {-$l / 2 - 0.22}] [expr {$l / 2 + 0.22}]]
        dict set record hx [expr {$l / 2 + 0.4}]
        dict set record hy 0.9
        dict set record gate_y 0.23
        dict set record origin_ll [list [expr {-$l / 2 - 0.68}] -0.56]
    }
    return [dict merge $record $args]
}

proc part {name index count args} {
    lassign $::dev($name) w l nf d g s b
    set share [expr {$nf / $count + ($index < $nf % $count)}]
    set record [mos [type_of $name] [finger_width $name] $l [alternate $d $s $share] [lrepeat $share $g] ringnet $b]
    return [dict merge $record $args]
}

proc dummy {name args} {
    lassign $::dev($name) w l nf
    set record [mos nmos [finger_width $name] $l {vss vss} {vss} ringnet vss]
    return [dict merge $record $args]
}

# A and B on one diffusion, drains at even strips, common source at odd strips:
# fingers A (BB AA)... ending on the side that is short, which is ABBA for two each
proc pair {a b args} {
    lassign $::dev($a) wa l na da ga sa ba
    lassign $::dev($b) wb lb nb db gb sb bb
    if {$na != $nb || $sa ne $sb || $l != $lb || $wa != $wb} { error "pair $a $b does not match" }
    set n $na
    set wf [expr {double($wa) / $n}]
    if {$n == 1 && $wf >= 2} {
        # single fingers are split in two so that the pair can be ABBA
        set n 2
        set wf [expr {$wf / 2}]
    }
    set order A
    set pairs [expr {$n - 1}]
    for {set k 0} {$k < $pairs} {incr k} {
        lappend order {*}[expr {$k % 2 ? {A A} : {B B}}]
    }
    lappend order [expr {$pairs % 2 ? "A" : "B"}]
    set gates {}
    foreach f $order { lappend gates [expr {$f eq "A" ? $ga : $gb}] }
    set stripes {}
    set last [expr {2 * $n}]
    for {set i 0} {$i <= $last} {incr i} {
        if {$i % 2} {
            lappend stripes $sa
        } else {
            set finger [expr {$i == $last ? $i - 1 : $i}]
            lappend stripes [expr {[lindex $order $finger] eq "A" ? $da : $db}]
        }
    }
    set record [mos [type_of $a] $wf $l $stripes $gates ringnet $ba gate_a $ga gate_b $gb]
    return [dict merge $record $args]
}

# the divider as one rppd array in one ring, at the generator's pitch of 0.98 um
proc bank {args} {
    set segments {}
    foreach name $::bank_order {
        lassign [dict get $::resistor_table $name] w l a b
        lappend segments [list $a $b $w [expr {$l / 2.0}]]
    }
    set nx [expr {2 * [llength $segments]}]
    lassign [lindex $segments 0] a b w length
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {($k - ($nx - 1) / 2.0) * 0.98}] }
    set record [dict create kind bank type nmos nx $nx w $w length $length segments $segments xs $xs \
        hx [expr {$nx * 0.49 + 0.47}] hy [expr {$length / 2 + 1.14}] ring 1 ringnet vss gap $::ring_gap]
    return [dict merge $record $args]
}

set resistor_table {}
foreach {name w l a b} $resistors { dict set resistor_table $name [list $w $l $a $b] }

# row contents and x placement
set row_count [llength $rows]
set bank_row -1
for {set r 0} {$r < $row_count} {incr r} {
    set spec [lindex $rows $r]
    set row_type($r) [lindex $spec 0]
    set row_insts($r) {}
    foreach item [lrange $spec 1 end] {
        set record [{*}$item]
        lappend row_insts($r) $record
        if {[dict get $record kind] eq "bank"} {
            set bank_row $r
            set bank_width [expr {2 * [dict get $record hx]}]
        }
    }
}

for {set r 0} {$r < $row_count} {incr r} {
    set x 0.0
    if {$bank_row >= 0 && $r < $bank_row && $r >= $bank_row - $bank_rows_below} {
        set x [expr {$bank_width + 1.0}]
    }
    set placed {}
    set first 1
    set others 0
    foreach record $row_insts($r) {
        if {[dict get $record kind] ne "bank"} { set others [expr {max($others, [dict get $record hy])}] }
    }
    foreach record $row_insts($r) {
        dict set record dy 0.0
        if {[dict get $record kind] eq "bank"} { dict set record dy [expr {$others + $bank_lift - [dict get $record hy]}] }
        if {!$first} { set x [expr {$x + [dict get $record gap]}] }
        set first 0
        set hx [dict get $record hx]
        dict set record cx [expr {$x + $hx}]
        set x [expr {$x + 2 * $hx}]
        lappend placed $record
    }
    set row_insts($r) $placed
    set row_right($r) $x
}

# half height of an instance with its well
proc half_height {record} {
    if {[dict get $record kind] eq "bank"} { return 3.5 }
    set hy [dict get $record hy]
    if {[dict get $record type] eq "pmos" || [dict get $record ringnet] eq "rmid"} { set hy [expr {$hy + 0.31}] }
    return $hy
}

# terminals of one instance, local to its centre: net kind y xlo xhi (extendable) vias
proc terminals {record} {
    set list {}
    if {[dict get $record kind] eq "bank"} {
        set yh [expr {[dict get $record length] / 2 + 0.24}]
        set k 0
        foreach segment [dict get $record segments] {
            foreach net [lrange $segment 0 1] {
                set x [lindex [dict get $record xs] $k]
                lappend list [list $net head $yh $x $x 0 [list $x]]
                incr k
            }
        }
        return $list
    }
    set wf [dict get $record wf]
    set l [dict get $record l]
    set xs [dict get $record xs]
    set stripes [dict get $record stripes]
    set nets [lsort -unique $stripes]

    # strip nets: one metal2 track each where the width allows
    if {[dict exists $record low_pads]} {
        foreach net $stripes x $xs { lappend list [list $net sd -0.65 $x $x 0 [list $x]] }
    } else {
        set span [expr {$wf / 2 - 0.27}]
        set tracks {}
        for {set y [expr {-floor($span / $::pitch) * $::pitch}]} {$y <= $span + 1e-6} {set y [expr {$y + $::pitch}]} {
            lappend tracks $y
        }
        set multi {}
        set single {}
        foreach net $nets {
            if {[llength [lsearch -all -exact $stripes $net]] > 1} { lappend multi $net } else { lappend single $net }
        }
        if {$tracks eq {}} { set tracks {0.0} }
        if {[llength $multi] > [llength $tracks]} { error "too few tracks in a device for $multi" }
        set unique [expr {[llength $multi] + [llength $single] <= [llength $tracks]}]
        # spread the tracks: take them from the middle outwards
        set order [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)}}}} $tracks]
        set k 0
        foreach net [concat $multi $single] {
            set pos {}
            foreach s $stripes x $xs { if {$s eq $net} { lappend pos $x } }
            if {$unique || [lsearch $multi $net] >= 0} {
                set y [lindex $order $k]
                incr k
                set ext 1
            } else {
                set y [lindex $order [llength $multi]]
                set ext 0
            }
            lappend list [list $net sd $y [lindex $pos 0] [lindex $pos end] $ext $pos]
        }
    }

    # gates: a shared gate on its top bar, a pair's A gates at the top and B gates at the bottom
    set gy [dict get $record gate_y]
    set gates [dict get $record gates]
    set nf [llength $gates]
    set reach [expr {max(0.0, $l / 2 - 0.22)}]
    if {[dict get $record shared]} {
        if {$nf > 1} {
            set xlo [expr {[lindex $xs 0] + 0.15}]
            set xhi [expr {[lindex $xs end] - 0.15}]
        } else {
            set xlo [expr {-$reach}]
            set xhi $reach
        }
        lappend list [list [lindex $gates 0] gate $gy $xlo $xhi 1 {}]
    } else {
        foreach side {1 -1} net [list [dict get $record gate_a] [dict get $record gate_b]] {
            set pos {}
            for {set f 0} {$f < $nf} {incr f} {
                if {[lindex $gates $f] eq $net} {
                    lappend pos [expr {([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2}]
                }
            }
            lappend list [list $net split [expr {$side * $gy}] [lindex $pos 0] [lindex $pos end] 1 $pos]
        }
    }
    return $list
}

# a metal3 column in lo..hi clear of those used, as near the target (default the middle) as it can be
proc free_column {used lo hi {target {}}} {
    set middle [expr {$target eq {} ? ($lo + $hi) / 2 : $target}]
    set candidates [list $middle $lo $hi]
    foreach x $used {
        lappend candidates [expr {$x - $::column_space}] [expr {$x + $::column_space}]
    }
    set best {}
    foreach c $candidates {
        if {$c < $lo - 1e-6 || $c > $hi + 1e-6} { continue }
        set ok 1
        foreach x $used { if {abs($c - $x) < $::column_space - 1e-6} { set ok 0; break } }
        if {$ok && ($best eq {} || abs($c - $middle) < abs($best - $middle))} { set best $c }
    }
    return $best
}

# stub columns of every instance: fixed pads first, then the narrowest ranges; a ring that
# is not bridged to its left neighbour gets a stub of its own
set stubs {}
for {set r 0} {$r < $row_count} {incr r} {
    set previous {}
    set placed {}
    foreach record $row_insts($r) {
        set terms [terminals $record]
        set chained 0
        if {[dict get $record ring] && $previous ne {} && [dict get $previous ring] \
                && [dict get $previous ringnet] eq [dict get $record ringnet]} {
            set chained 1
        }
        dict set record chained $chained
        if {[dict get $record ring] && !$chained} {
            set xr [expr {0.15 - [dict get $record hx]}]
            lappend terms [list [dict get $record ringnet] ring [expr {-[dict get $record dy]}] $xr $xr 0 [list $xr]]
        }
        set hx [dict get $record hx]
        set sorted [lsort -real -index 0 [lmap t $terms {
            list [expr {([lindex $t 5] ? 1000 : 0) + [lindex $t 4] - [lindex $t 3]}] $t
        }]]
        set used {}
        set routed {}
        foreach entry $sorted {
            lassign [lindex $entry 1] net kind y xlo xhi ext pos
            set target {}
            if {[dict exists $record left] && [lsearch [dict get $record left] $net] >= 0} { set target $xlo }
            if {[dict exists $record right] && [lsearch [dict get $record right] $net] >= 0} { set target $xhi }
            set c [free_column $used $xlo $xhi $target]
            if {$c eq {} && $ext} {
                set c [free_column $used [expr {0.15 - $hx}] [expr {$hx - 0.15}]]
            }
            if {$c eq {}} { error "no stub column for $net in row $r" }
            lappend used $c
            lappend routed [list $net $kind $y $xlo $xhi $pos $c $ext]
            lappend stubs [list $r $net [expr {[dict get $record cx] + $c}] [expr {$y + [dict get $record dy]}]]
        }
        dict set record routed $routed
        lappend placed $record
        set previous $record
    }
    set row_insts($r) $placed
}

# nets of each row and the rows of each net
foreach stub $stubs {
    lassign $stub r net x y
    dict lappend row_nets $r $net
    dict lappend net_rows $net $r
    dict lappend net_xs $net $x
}

set cap_tops {}
set cap_bottoms {}
foreach {name w l top bottom} $capacitors {
    lassign [dict get $cap_places $name] px py strap
    dict set cap_strap $name $strap
    set plate [list $px $py [expr {$px + $w + 1.2}] [expr {$py + $l + 1.2}]]
    dict set cap_plate $name $plate
    dict lappend cap_tops $top $name
    if {[lsearch $trunk_bottoms $name] >= 0} {
        lassign $plate px1 py1 px2 py2
        for {set r 0} {$r < $row_count} {incr r} {
            if {[lsearch [dict get $row_nets $r] $bottom] >= 0} { lappend bottom_rows $r }
        }
        dict set bottom_trunk $name [list $bottom [expr {($px1 + $px2) / 2}] $bottom_rows]
        unset bottom_rows
    } else {
        dict lappend cap_bottoms $bottom $name
    }
}

set block_width 0
for {set r 0} {$r < $row_count} {incr r} { set block_width [expr {max($block_width, $row_right($r))}] }
dict for {name plate} $cap_plate { set block_width [expr {max($block_width, [lindex $plate 2])}] }

# row centres and the bands whose metal4 tracks each row owns
proc rows_y {extra} {
    global row_count row_insts row_type row_lo row_hi row_yc band_lo band_hi row_gap well_gap
    for {set r 0} {$r < $row_count} {incr r} {
        set hy 0
        foreach record $row_insts($r) { set hy [expr {max($hy, [half_height $record])}] }
        set row_hi($r) [expr {$hy + [lindex $extra $r] / 2}]
        set row_lo($r) [expr {-$row_hi($r)}]
    }
    set y [expr {0.5 - $row_lo(0)}]
    for {set r 0} {$r < $row_count} {incr r} {
        if {$r > 0} {
            set gap [expr {$row_type($r) eq $row_type([expr {$r - 1}]) ? $row_gap : $well_gap}]
            set y [expr {$y + $row_hi([expr {$r - 1}]) + $gap - $row_lo($r)}]
        }
        set row_yc($r) $y
    }
    for {set r 0} {$r < $row_count} {incr r} {
        if {$r == 0} {
            set band_lo($r) [expr {$row_yc(0) + $row_lo(0) - 0.5}]
        } else {
            set band_lo($r) [expr {($row_yc($r) + $row_lo($r) + $row_yc([expr {$r - 1}]) + $row_hi([expr {$r - 1}])) / 2}]
        }
        if {$r > 0} { set band_hi([expr {$r - 1}]) $band_lo($r) }
    }
    set last [expr {$row_count - 1}]
    set band_hi($last) [expr {$row_yc($last) + $row_hi($last) + 0.5}]
}

proc tracks_of {r} {
    set list {}
    set k [expr {int(ceil(($::band_lo($r) + $::track_margin - 0.25) / $::pitch))}]
    while {1} {
        set y [expr {0.25 + $k * $::pitch}]
        if {$y > $::band_hi($r) - $::track_margin} { break }
        lappend list $y
        incr k
    }
    return $list
}

proc overlaps {a1 a2 b1 b2 space} {
    return [expr {$a1 < $b2 + $space && $b1 < $a2 + $space}]
}

# one metal5 riser for every net that spans rows or reaches a capacitor, clear of the other plates
proc assign_risers {} {
    global net_rows net_xs cap_tops cap_bottoms cap_plate cap_strap riser_hints block_width band_lo band_hi
    set needed {}
    dict for {net rs} $net_rows {
        if {[llength [lsort -unique $rs]] > 1 || [dict exists $cap_tops $net] || [dict exists $cap_bottoms $net]} {
            lappend needed $net
        }
    }
    set first {}
    set rest {}
    foreach net $needed { if {[dict exists $riser_hints $net]} { lappend first $net } else { lappend rest $net } }
    set risers {}
    foreach net [concat $first $rest] {
        set rs [lsort -unique -integer [dict get $net_rows $net]]
        set lo $band_lo([lindex $rs 0])
        set hi $band_hi([lindex $rs end])
        set mine {}
        foreach kind {tops bottoms} {
            if {[dict exists [set cap_$kind] $net]} {
                foreach cap [dict get [set cap_$kind] $net] {
                    lassign [dict get $cap_plate $cap] px1 py1 px2 py2
                    set yc [expr {($py1 + $py2) / 2 + [dict get $cap_strap $cap]}]
                    set lo [expr {min($lo, $yc)}]
                    set hi [expr {max($hi, $yc)}]
                    if {$kind eq "bottoms"} { lappend mine $cap }
                }
            }
        }
        set fat [dict exists $cap_tops $net]
        set loud [expr {[lsearch $::quiet $net] < 0}]
        if {[dict exists $riser_hints $net]} {
            set preferred [dict get $riser_hints $net]
        } else {
            set xs [dict get $net_xs $net]
            set preferred [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        }
        set found {}
        for {set k 0} {$k < 2000} {incr k} {
            set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1) * 0.25}]
            set x [expr {$preferred + $step}]
            if {$x < 0.3 || $x > $block_width - 0.3} { continue }
            set ok 1
            dict for {other entry} $risers {
                lassign $entry ox olo ohi ofat oloud
                set space [expr {$loud && $oloud ? $::column_space + 0.2 * ($fat || $ofat) : $::quiet_space}]
                if {[overlaps $lo $hi $olo $ohi 0.6] && abs($x - $ox) < $space} { set ok 0; break }
            }
            if {!$ok} { continue }
            dict for {cap plate} $cap_plate {
                lassign $plate px1 py1 px2 py2
                if {![overlaps $lo $hi $py1 $py2 0.5]} { continue }
                if {[lsearch $mine $cap] >= 0} {
                    if {$x < $px1 + 0.5 || $x > $px2 - 0.5} { set ok 0; break }
                } elseif {$x > $px1 - 0.9 && $x < $px2 + 0.9} {
                    set ok 0; break
                }
            }
            if {$ok} { set found $x; break }
        }
        if {$found eq {}} { error "no riser column for $net" }
        dict set risers $net [list $found $lo $hi $fat $loud]
    }
    return $risers
}

# capacitors whose plate covers tracks of row r and takes its trunk of net on one of them
proc plate_taps {r net} {
    set list {}
    if {![info exists ::bottom_trunk]} { return $list }
    dict for {cap entry} $::bottom_trunk {
        if {[lindex $entry 0] eq $net && [lsearch [lindex $entry 2] $r] >= 0 && [plate_tracks $r $cap] ne {}} {
            lappend list $cap
        }
    }
    return $list
}

proc plate_tracks {r cap} {
    lassign [dict get $::cap_plate $cap] px1 py1 px2 py2
    return [lmap t [tracks_of $r] { expr {$t > $py1 + 0.5 && $t < $py2 - 0.5 ? $t : [continue]} }]
}

# metal4 trunks of row r, the longest first, each on the free track nearest its terminals
proc assign_tracks {r risers} {
    global stubs
    set spans {}
    foreach stub $stubs {
        lassign $stub sr net x y
        if {$sr != $r} { continue }
        dict lappend spans $net $x
        dict lappend heights $net [expr {$::row_yc($r) + $y}]
    }
    set order {}
    dict for {net xs} $spans {
        if {[dict exists $risers $net]} { lappend xs [lindex [dict get $risers $net] 0] }
        foreach cap [plate_taps $r $net] { lappend xs [lindex [dict get $::bottom_trunk $cap] 1] }
        lassign [span [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] x1 x2
        set ys [dict get $heights $net]
        set ym [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]
        lappend order [list $net $x1 $x2 $ym [expr {$x2 - $x1 + ([lsearch $::quiet $net] >= 0 ? 1000 : 0)}]]
    }
    set order [lsort -real -decreasing -index 4 $order]
    set taken {}
    set result {}
    set overflow 0
    foreach item $order {
        lassign $item net x1 x2 ym
        set best {}
        set tracks [tracks_of $r]
        foreach cap [plate_taps $r $net] { set tracks [plate_tracks $r $cap] }
        # a quiet net needs the tracks beside it free, and keeps them
        set reach [expr {[lsearch $::quiet $net] >= 0 ? 1 : 0}]
        foreach t $tracks {
            set free 1
            for {set k -$reach} {$k <= $reach} {incr k} {
                set u [format %.3f [expr {$t + $k * $::pitch}]]
                if {![dict exists $taken $u]} { continue }
                foreach span [dict get $taken $u] {
                    lassign $span s1 s2 sq
                    if {($k == 0 || !$sq) && [overlaps $x1 $x2 $s1 $s2 0.3]} { set free 0; break }
                }
            }
            if {$free && ($best eq {} || abs($t - $ym) < abs($best - $ym))} { set best $t }
        }
        if {$best eq {}} { incr overflow; continue }
        dict lappend taken [format %.3f $best] [list $x1 $x2 0]
        if {$reach} {
            foreach k {-1 1} { dict lappend taken [format %.3f [expr {$best + $k * $::pitch}]] [list $x1 $x2 1] }
        }
        dict set result $net [list $best $x1 $x2]
    }
    return [list $overflow $result]
}

# rows get taller until every net of a row has a track
set extra [lrepeat $row_count 0.0]
for {set pass 0} {$pass < 6} {incr pass} {
    rows_y $extra
    set risers [assign_risers]
    set short 0
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [assign_tracks $r $risers] overflow trunks($r)
        if {$overflow} {
            lset extra $r [expr {[lindex $extra $r] + $overflow * $pitch + 0.5}]
            set short 1
        }
    }
    if {!$short} { break }
}
if {$short} { error "tracks still short after $pass passes" }

# the divider must clear the first row that is not moved aside for it
set below [expr {$bank_row - $bank_rows_below - 1}]
if {$bank_row >= 0 && $below >= 0} {
    foreach record $row_insts($bank_row) {
        if {[dict get $record kind] ne "bank"} { continue }
        set bottom [expr {$row_yc($bank_row) + [dict get $record dy] - [dict get $record hy]}]
        if {$bottom < $row_yc($below) + $row_hi($below) + $ring_gap} { error "the divider reaches row $below: raise bank_lift" }
    }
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

# devices, their straps and stubs
for {set r 0} {$r < $row_count} {incr r} {
    set yc $row_yc($r)
    set index 0
    set previous {}
    foreach record $row_insts($r) {
        set name x${r}_$index
        incr index
        set cx [dict get $record cx]
        set cy [expr {$yc + [dict get $record dy]}]
        set hx [dict get $record hx]
        box values 0 0 0 0
        if {[dict get $record kind] eq "bank"} {
            magic::gencell sg13g2::rppd $name w [dict get $record w] l [dict get $record length] \
                nx [dict get $record nx] bar 0 vias 0 guard 1
            place_cell $name $cx $cy
            set xs [dict get $record xs]
            set yb [expr {$cy - [dict get $record length] / 2 - 0.24}]
            for {set k 0} {$k < [llength $xs]} {incr k 2} {
                rect metal1 [expr {$cx + [lindex $xs $k] - 0.23}] [expr {$yb - 0.145}] \
                    [expr {$cx + [lindex $xs [expr {$k + 1}]] + 0.23}] [expr {$yb + 0.145}]
            }
        } else {
            set nf [dict get $record nf]
            set l [dict get $record l]
            set options [list w [dict get $record wf] l $l nf $nf guard [dict get $record ring] \
                conn_gates [expr {[dict get $record shared] && $nf > 1}] viasrc 0 viadrn 0 viagate 0]
            if {[dict exists $record low_pads]} { lappend options botc 0 }
            magic::gencell sg13g2::sg13_lv_[dict get $record type] $name {*}$options
            if {[dict exists $record origin_ll]} {
                place_cell $name $cx $cy [dict get $record origin_ll]
            } else {
                place_cell $name $cx $cy
            }

            # gate contacts widened to hold a via and to pass the metal1 minimum area
            set xs [dict get $record xs]
            set gy [dict get $record gate_y]
            set half [expr {max(0.22, $l / 2 - 0.07)}]
            set sides [expr {[dict exists $record low_pads] ? {1} : {1 -1}}]
            foreach side $sides {
                set y [expr {$cy + $side * $gy}]
                if {[dict get $record shared] && $nf > 1} {
                    rect metal1 [expr {$cx + [lindex $xs 0]}] [expr {$y - 0.105}] [expr {$cx + [lindex $xs end]}] [expr {$y + 0.105}]
                }
                for {set f 0} {$f < $nf} {incr f} {
                    set fx [expr {$cx + ([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2}]
                    rect metal1 [expr {$fx - $half}] [expr {$y - 0.105}] [expr {$fx + $half}] [expr {$y + 0.105}]
                }
            }
        }

        # rings of neighbours on the same net are bridged on metal1 at the row's centre
        if {[dict get $record chained]} {
            set x1 [expr {[dict get $previous cx] + [dict get $previous hx] - 0.15}]
            set x2 [expr {$cx - $hx + 0.15}]
            rect metal1 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
        }

        foreach term [dict get $record routed] {
            lassign $term net kind y xlo xhi pos c ext
            set ty [lindex [dict get $trunks($r) $net] 0]
            set sy [expr {$cy + $y}]
            set sx [expr {$cx + $c}]
            switch $kind {
                sd {
                    # pads sharing a track stand upright where the strips are close
                    if {!$ext && [dict get $record wf] >= 0.8} {
                        vwire metal2 $sx $sy $sy
                    } else {
                        hwire metal2 [expr {$cx + min($xlo, $c)}] [expr {$cx + max($xhi, $c)}] $sy
                    }
                    foreach p $pos {
                        via via1 [expr {$cx + $p}] $sy
                        if {[dict exists $record low_pads]} {
                            rect metal1 [expr {$cx + $p - 0.13}] [expr {$cy - 0.02}] [expr {$cx + $p + 0.13}] [expr {$sy - 0.15}]
                        }
                    }
                }
                gate {
                    set vx [expr {$cx + min(max($c, $xlo), $xhi)}]
                    via via1 $vx $sy
                    hwire metal2 $vx $sx $sy
                }
                split {
                    foreach p $pos { via via1 [expr {$cx + $p}] $sy }
                    hwire metal2 [expr {$cx + min([lindex $pos 0], $c)}] [expr {$cx + max([lindex $pos end], $c)}] $sy
                }
                ring {
                    rect metal1 [expr {$sx - 0.105}] [expr {$sy - 0.2}] [expr {$sx + 0.105}] [expr {$sy + 0.2}]
                    vwire metal2 $sx $sy $sy
                    via via1 $sx $sy
                }
                head {
                    rect metal1 [expr {$sx - 0.23}] [expr {$sy - 0.2}] [expr {$sx + 0.23}] [expr {$sy + 0.2}]
                    via via1 $sx $sy
                    hwire metal2 $sx $sx $sy
                }
            }
            via via2 $sx $sy
            vwire metal3 $sx $sy $ty
            via via3 $sx $ty
        }
        set previous $record
    }
}

# wells of the pmos rows, one piece where rows meet
for {set r 0} {$r < $row_count} {incr r} {
    if {$row_type($r) ne "pmos"} { continue }
    set members [lmap record $row_insts($r) { expr {[dict get $record kind] eq "bank" ? [continue] : $record} }]
    set first [lindex $members 0]
    set last [lindex $members end]
    set x1 [expr {[dict get $first cx] - [dict get $first hx] - 0.31}]
    set x2 [expr {[dict get $last cx] + [dict get $last hx] + 0.31}]
    set y1 [expr {$row_yc($r) + $row_lo($r)}]
    set y2 [expr {$row_yc($r) + $row_hi($r)}]
    if {$r > 0 && $row_type([expr {$r - 1}]) eq "pmos"} { set y1 $band_lo($r) }
    if {$r < $row_count - 1 && $row_type([expr {$r + 1}]) eq "pmos"} { set y2 $band_hi($r) }
    rect nwell $x1 $y1 $x2 $y2
}

# trunks on metal4
for {set r 0} {$r < $row_count} {incr r} {
    dict for {net trunk} $trunks($r) {
        lassign $trunk ty x1 x2
        hwire metal4 [expr {$x1 + 0.15}] [expr {$x2 - 0.15}] $ty
    }
}

# plates that take a via4 from the trunk beneath
for {set r 0} {$r < $row_count} {incr r} {
    dict for {net trunk} $trunks($r) {
        foreach cap [plate_taps $r $net] {
            via via4 [lindex [dict get $bottom_trunk $cap] 1] [lindex $trunk 0]
            lappend tapped $cap
        }
    }
}
if {[info exists bottom_trunk]} {
    dict for {cap entry} $bottom_trunk {
        if {![info exists tapped] || [lsearch $tapped $cap] < 0} { error "no trunk beneath $cap" }
    }
}

# capacitors, their top plates on TopMetal1 to the riser beside them
set riser_ends {}
foreach {name w l top bottom} $capacitors {
    lassign [dict get $cap_plate $name] px1 py1 px2 py2
    box values 0 0 0 0
    set options [list w $w l $l]
    if {$l > 30} { lappend options lmax $l }
    if {$w > 30} { lappend options wmax $w }
    magic::gencell sg13g2::cap_cmim $name {*}$options
    set cx [expr {($px1 + $px2) / 2}]
    set cy [expr {($py1 + $py2) / 2}]
    place_cell $name $cx $cy
    set xr [lindex [dict get $risers $top] 0]
    set reach [expr {$xr > $cx ? $xr + 0.8 : $xr - 0.8}]
    set ys [expr {$cy + [dict get $cap_strap $name]}]
    rect metal6 $cx [expr {$ys - 1.0}] $reach [expr {$ys + 1.0}]
    via via5 $xr $ys
    dict lappend riser_ends $top $ys
    dict lappend riser_ends $bottom $cy
}

# risers on metal5
dict for {net riser} $risers {
    lassign $riser x
    set ys {}
    if {[dict exists $riser_ends $net]} { set ys [dict get $riser_ends $net] }
    foreach r [lsort -unique -integer [dict get $net_rows $net]] {
        set ty [lindex [dict get $trunks($r) $net] 0]
        via via4 $x $ty
        lappend ys $ty
    }
    vwire metal5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    dict set riser_span $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# contacts last, so that no later metal paint splits them
foreach item $vias {
    lassign $item layer x y
    set h [expr {$layer eq "via5" ? 0.32 : 0.105}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ports on their risers, or on their trunk where the net stays in one row
foreach net $ports {
    if {[dict exists $risers $net]} {
        set x [lindex [dict get $risers $net] 0]
        lassign [dict get $riser_span $net] y1 y2
        set y [expr {($y1 + $y2) / 2}]
        set layer metal5
    } else {
        set r [lindex [dict get $net_rows $net] 0]
        lassign [dict get $trunks($r) $net] y x1 x2
        set x [expr {$x1 + 0.3}]
        set layer metal4
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0 0 0 0 c $layer
    port make
}

select top cell
puts "bedsha_opamp: [box values]"
save bedsha_opamp
gds write bedsha_opamp.gds
quit -noprompt
