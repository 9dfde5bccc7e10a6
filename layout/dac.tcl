# DAC layout from the kit's Magic generators, wired at stated places in um.
# Magic runs it with the kit's rc file and writes the GDS that LAYOUT_GDS names.

set cell dac
source [file join [file dirname [info script]] draw.tcl]

# Capacitor array
# Core slot (i, j) is row i and column j at (j p, i p), rows and columns 0 to
# 15. The dummy ring takes row and column -1, row 16, and the east column at
# xe, which leaves a channel east of column 15 for the top-plate bus.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 2.28 l 2.28]
# The half unit's contact spans the MIM's height, so that Magic draws its one Vmim.
# It is 2.21 um wide, as in the schematic: at the unit's width its perimeter
# and about 0.2 fF of wiring make the trim step 0.515 LSB.
set half [magic::gencell_makecell sg13g2::cap_cmim w 2.21 l 1.14 cap_surround 0 ccov 82]
set p 3.72
set xe [expr {15 * $p + 6.8}]
set bus_x0 [expr {15 * $p + 2.58}]
set bus_x1 [expr {15 * $p + 4.22}]
proc X {j} { return [expr {$j == 16 ? $::xe : $j * $::p}] }
proc Y {i} { return [expr {$i * $::p}] }

# Bit 7 takes the slots with i + j even. The others of column j, by rising
# row, follow the pattern below; column 15 - j holds column j turned about the
# centre, so every bit is point-symmetric. X is the column's one unit of bit 3,
# 2 or 1, and the spare (S) in column 0 mirrors bit 0 in column 15.
set pattern {6 5 6 4 6 5 6 X}
set single {S 1 2 2 3 3 3 3}
for {set j 0} {$j < 8} {incr j} {
    set rows {}
    for {set k 0} {$k < 8} {incr k} {
        set b [lindex $pattern [expr {($k + 2 * $j) % 8}]]
        if {$b eq "X"} { set b [lindex $single $j] }
        lappend rows $b
    }
    set column($j) $rows
    set column([expr {15 - $j}]) [string map {S 0} [lreverse $rows]]
}
for {set j 0} {$j < 16} {incr j} {
    set k 0
    for {set i 0} {$i < 16} {incr i} {
        if {($i + $j) % 2 == 0} {
            set bit($i,$j) 7
        } else {
            set bit($i,$j) [lindex $column($j) $k]
            incr k
        }
    }
}

for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 16} {incr j} { place $unit [X $j] [Y $i] }
}

# Dummy ring
# The dummies' top plates join on TopMetal1 in three runs, broken by the half
# units and the top-plate bus. Each run reaches its Metal5 through four
# TopVia1 cuts outside the ring (Magic's TopVia1 keeps 0.1 um inside its box).
set ring {}
for {set j -1} {$j <= 16} {incr j} {
    lappend ring [list -1 $j] [list 16 $j]
}
for {set i 0} {$i < 16} {incr i} {
    if {$i != 7} { lappend ring [list $i -1] }
    if {$i != 8} { lappend ring [list $i 16] }
}
foreach slot $ring { place $unit [X [lindex $slot 1]] [Y [lindex $slot 0]] }
proc short {i j side} {
    set x [X $j]
    set y [Y $i]
    set dx [dict get {w -1 e 1 n 0 s 0} $side]
    set dy [dict get {w 0 e 0 n 1 s -1} $side]
    rect m6 [expr {$x + $dx * 0.6 - abs($dy) * 1.05}] [expr {$y + $dy * 0.6 - abs($dx) * 1.05}] \
        [expr {$x + $dx * 2.0 + abs($dy) * 1.05}] [expr {$y + $dy * 2.0 + abs($dx) * 1.05}]
    rect m5 [expr {$x + $dx * 1.7 - abs($dy) * 0.73}] [expr {$y + $dy * 1.7 - abs($dx) * 0.73}] \
        [expr {$x + $dx * 2.12 + abs($dy) * 0.73}] [expr {$y + $dy * 2.12 + abs($dx) * 0.73}]
    set cx [expr {$x + $dx * 2.8}]
    set cy [expr {$y + $dy * 2.8}]
    rect via5 [expr {$cx - 0.73}] [expr {$cy - 0.73}] [expr {$cx + 0.73}] [expr {$cy + 0.73}]
    rect m6 [expr {$cx - 1.05}] [expr {$cy - 1.05}] [expr {$cx + 1.05}] [expr {$cy + 1.05}]
}
short 3 16 e
short 12 16 e
short 12 -1 w

# The two half units sit in the ring beside rows 7 and 8. The switched half
# (botd1) takes the west one: the east one, beside the top-plate bus,
# extracts 0.06 fF more wiring to the top plate even behind its shield track.
place $half [X -1] [Y 7]
place $half [X 16] [Y 8]

# dummies joined around the ring on Metal5, and on TopMetal1 within each run
proc link {i0 j0 i1 j1 {top 1}} {
    if {$i0 == $i1} {
        set y [Y $i0]
        rect m5 [expr {[X $j0] + 1.7}] [expr {$y - 0.5}] [expr {[X $j1] - 1.7}] [expr {$y + 0.5}]
        if {$top} { rect m6 [expr {[X $j0] + 0.9}] [expr {$y - 0.82}] [expr {[X $j1] - 0.9}] [expr {$y + 0.82}] }
    } else {
        set x [X $j0]
        rect m5 [expr {$x - 0.5}] [expr {[Y $i0] + 1.7}] [expr {$x + 0.5}] [expr {[Y $i1] - 1.7}]
        if {$top} { rect m6 [expr {$x - 0.82}] [expr {[Y $i0] + 0.9}] [expr {$x + 0.82}] [expr {[Y $i1] - 0.9}] }
    }
}
for {set j -1} {$j < 16} {incr j} {
    set next [expr {$j == 15 ? 16 : $j + 1}]
    link -1 $j -1 $next
    link 16 $j 16 $next [expr {$j != 15}]
}
for {set i -1} {$i < 16} {incr i} {
    if {$i != 6 && $i != 7} { link $i -1 [expr {$i + 1}] -1 }
    if {$i != 7 && $i != 8} { link $i 16 [expr {$i + 1}] 16 }
}

# The spare slot (15, 0) is a dummy: its plates join the west dummy's.
link 15 -1 15 0

# Top plate
# Each core row's plates join on a TopMetal1 strap over the row, which ends in
# the bus east of column 15; the bus leaves at the north edge. Straps cross
# only the gaps between columns, where no bottom-plate track runs.
set top_y [expr {[Y 16] + 2.6}]
rect m6 $bus_x0 [expr {[Y 0] - 0.82}] $bus_x1 $top_y
for {set i 0} {$i < 16} {incr i} {
    set west [expr {$i == 15 ? [X 1] - 0.94 : [X 0] - 0.94}]
    if {$i == 7} { set west [expr {[X -1] - 0.935}] }
    set east [expr {$i == 8 ? [X 16] + 0.935 : $bus_x0}]
    rect m6 $west [expr {[Y $i] - 0.82}] $east [expr {[Y $i] + 0.82}]
}
label_port top m6 $bus_x0 [expr {$top_y - 1.0}] $bus_x1 $top_y

# Bottom-plate tracks
# Each column has a Metal3 track for each bit it holds, under its plates,
# running south to that bit's Metal2 bus. A vss strip on Metal4 under every
# gap between rows keeps the top plate's fringe off the tracks where they
# leave a plate's shadow. Buses run from the west edge, where the ports are,
# past the east column, top to bottom in the order below.
set offset(7) -1.0
set offset(6) -0.5
set offset(5) 0.0
set offset(4) 0.5
foreach b {3 2 1 0} { set offset($b) 1.0 }
set west_edge -8.0
set plates {7 6 5 4 3 2 1 0 d0 d1}
set k 0
foreach plate $plates {
    set bus($plate) [expr {-6.6 - 0.6 * $k}]
    rect m2 $west_edge [expr {$bus($plate) - 0.15}] [expr {$xe + 0.5}] [expr {$bus($plate) + 0.15}]
    label_port bot$plate m2 $west_edge [expr {$bus($plate) - 0.15}] [expr {$west_edge + 1.0}] [expr {$bus($plate) + 0.15}]
    incr k
}
proc track {x top plate} {
    set y $::bus($plate)
    rect m3 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] $top
    via 2 $x $y 0.2 0.2 - -
}
# A unit's plate down to the track under it
proc drop {x y} {
    via 4 $x $y 0.2 0.2 - -
    via 3 $x $y 0.2 0.2 - v
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
for {set j 0} {$j < 16} {incr j} {
    foreach b {7 6 5 4 3 2 1 0} { set highest($b) "" }
    for {set i 0} {$i < 16} {incr i} {
        set b $bit($i,$j)
        if {$b eq "S"} continue
        drop [expr {[X $j] + $offset($b)}] [Y $i]
        set highest($b) $i
    }
    foreach b {7 6 5 4 3 2 1 0} {
        if {$highest($b) ne ""} {
            track [expr {[X $j] + $offset($b)}] [expr {[Y $highest($b)] + 0.15}] $b
        }
    }
}
# The ring reaches vss by a Metal4 track down the west column, which also
# holds the shields under the gaps between rows.
set vss_x [expr {[X -1] + 1.0}]
for {set i -1} {$i <= 16} {incr i} {
    if {$i != 7} { via 4 $vss_x [Y $i] 0.2 0.2 }
}
for {set i -1} {$i < 16} {incr i} {
    set y [expr {[Y $i] + $p / 2}]
    rect m4 [expr {$vss_x - 0.12}] [expr {$y - 0.4}] [expr {[X 15] + 1.74}] [expr {$y + 0.4}]
}
# A vss track down the east column shields the half unit's riser there from
# the top-plate bus, as the ring's own track does in the west.
set east_x [expr {[X 16] - 1.0}]
for {set i -1} {$i <= 16} {incr i} {
    if {$i != 8} { via 4 $east_x [Y $i] 0.2 0.2 }
}
rect m4 [expr {$east_x - 0.12}] [expr {[Y -1] - 0.15}] [expr {$east_x + 0.12}] [expr {[Y 16] + 0.15}]
# half units down the ring's east and west columns, on Metal4 under the dummies
foreach {plate i j} {d1 7 -1 d0 8 16} {
    set x [X $j]
    via 4 $x [Y $i] 0.2 0.2
    rect m4 [expr {$x - 0.12}] [expr {$bus($plate) - 0.2}] [expr {$x + 0.12}] [expr {[Y $i] + 0.15}]
    via 3 $x $bus($plate) 0.2 0.2 - -
    via 2 $x $bus($plate) 0.2 0.2 - -
    rect m3 [expr {$x - 0.2}] [expr {$bus($plate) - 0.2}] [expr {$x + 0.2}] [expr {$bus($plate) + 0.2}]
}

# Plate drivers
# One row along the south edge, west to east: the two enable inverters, then
# a slice per plate holding its complement inverter, P2 over N2 (gates on
# the complement) and P1 over N1 (gates on enable_b and enable). PMOS hang
# from yd and NMOS stand on yd - 5, gates contacted on one side each. Rails
# run the row on Metal3, the n-well tap (vdd) on Metal1 above the PMOS and
# the substrate tap below the NMOS. Each output climbs on Metal4 to its bus
# between two columns' tracks.
set yd -16.0
proc L {y} { return [expr {$::yd + $y}] }
proc weff {w} { return [expr {max($w, 0.3)}] }
proc half_width {w nf} {
    if {$nf == 1} { return [expr {$w < 0.3 ? 0.435 : 0.405}] }
    return [expr {$nf * 0.255 + 0.15}]
}
proc strips {w nf} {
    if {$nf == 1} {
        set s [expr {$w < 0.3 ? 0.285 : 0.255}]
        return [list -$s $s]
    }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * 0.51}] }
    return $xs
}
proc gates {nf} {
    set xs {}
    for {set i 0} {$i < $nf} {incr i} { lappend xs [expr {($i - ($nf - 1) / 2.0) * 0.51}] }
    return $xs
}
# A MOS with its channel centred at (x, yc) and its gates contacted on one side
proc mos {x yc type side w nf} {
    set top [expr {$side eq "top"}]
    set d [expr {$w < 0.3 ? 0.135 : 0.095}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf guard 0 \
        topc $top botc [expr {!$top}] viagate 0]
    place $cell $x [L [expr {$yc + ($top ? $d : -$d)}]]
    # A narrow finger's contact strips are short of Metal1's minimum area:
    # lengthen them away from the gate contacts.
    if {$w < 0.5} {
        set y0 [expr {$top ? $yc - 0.25 : $yc - 0.105}]
        foreach dx [strips $w $nf] {
            rect m1 [expr {$x + $dx - 0.15}] [L $y0] [expr {$x + $dx + 0.15}] [L [expr {$y0 + 0.355}]]
        }
    }
}
# A Metal2 line that runs 0.15 um past its ends, enough to cap a via there
proc m2line {x y0 y1} {
    rect m2 [expr {$x - 0.1}] [L [expr {min($y0, $y1) - 0.15}]] [expr {$x + 0.1}] [L [expr {max($y0, $y1) + 0.15}]]
}
proc hbar {layer x0 x1 y h} { rect $layer $x0 [L [expr {$y - $h / 2.0}]] $x1 [L [expr {$y + $h / 2.0}]] }
proc lvia {n x y args} { via $n $x [L $y] {*}$args }
# strips of a device at c, split into the even ones (from the left end) and the odd
proc sides {c w nf} {
    set even {}
    set odd {}
    set k 0
    foreach x [strips $w $nf] {
        if {$k % 2 == 0} { lappend even [expr {$c + $x}] } else { lappend odd [expr {$c + $x}] }
        incr k
    }
    return [list $even $odd]
}

set y_vref 1.2
set y_enable_b 1.8
set y_ntap 2.5
set y_jog 3.4
set y_pstack -2.0
set y_bit_b -2.6
set y_nstack -3.1
set y_out -5.55
set y_vss -6.2
set y_enable -6.8
set y_ptap -7.4
set y_south -8.2

# Metal4 place for an output between x0 and x1, in the gap between two
# columns' tracks or in the channel, nearest to x
proc output_place {x x0 x1} {
    set best ""
    set places {}
    for {set j -1} {$j < 15} {incr j} {
        set g [expr {[X $j] + 1.86}]
        lappend places [expr {$g - 0.3}] [expr {$g + 0.3}]
    }
    lappend places [expr {15 * $::p + 1.6}] [expr {$::xe - 0.6}]
    foreach {a b} $places {
        set a [expr {max($a, $x0 + 0.2)}]
        set b [expr {min($b, $x1 - 0.2)}]
        if {$a > $b} continue
        set g [expr {min(max($x, $a), $b)}]
        if {$best eq "" || abs($g - $x) < abs($best - $x)} { set best $g }
    }
    if {$best eq ""} { error "no place for an output between $x0 and $x1" }
    return $best
}

# One plate's slice from x0; gate is "vdd" or {inv PMOS_W NMOS_W INPUT}.
# Returns its east end.
proc slice {x0 plate pw pnf nw nnf gate} {
    global y_vref y_enable_b y_ntap y_jog y_pstack y_bit_b y_nstack y_out y_vss y_enable y_ptap y_south
    set yp [expr {-[weff $pw] / 2.0}]
    set yn [expr {-5 + [weff $nw] / 2.0}]
    set h [expr {max([half_width $pw $pnf], [half_width $nw $nnf])}]
    set inverter [expr {[lindex $gate 0] eq "inv"}]
    set xl [expr {$inverter ? $x0 + 1.5 : $x0 + 0.3}]
    set c2 [expr {$xl + $h + 0.35}]
    set c1 [expr {$c2 + 2 * $h + 0.5}]
    set xe [expr {$c1 + $h + 0.3}]
    set east [expr {max($xe + 0.45, $x0 + 4.4)}]
    mos $c2 $yp pmos bot $pw $pnf
    mos $c1 $yp pmos top $pw $pnf
    mos $c2 $yn nmos top $nw $nnf
    mos $c1 $yn nmos bot $nw $nnf
    lassign [sides $c1 $pw $pnf] p1_vref p1_pstack
    lassign [sides $c2 $pw $pnf] p2_out p2_pstack
    lassign [sides $c2 $nw $nnf] n2_out n2_nstack
    lassign [sides $c1 $nw $nnf] n1_vss n1_nstack

    # sources and drains
    foreach x $p1_vref {
        m2line $x $yp $y_vref
        lvia 2 $x $y_vref 0.2 0.2 - -
    }
    hbar m2 [expr {[lindex $p1_vref 0] - 0.1}] [expr {[lindex $p1_vref end] + 0.1}] $y_vref 0.3
    foreach x [concat $p1_pstack $p2_pstack] { m2line $x $y_pstack $yp }
    hbar m2 [expr {[lindex $p2_pstack 0] - 0.1}] [expr {[lindex $p1_pstack end] + 0.1}] $y_pstack 0.2
    foreach x $p2_out { m2line $x $yp 0.6 }
    hbar m2 [expr {$c2 - $h}] [expr {$c2 + $h}] 0.6 0.2
    foreach x $n2_out { m2line $x $y_out $yn }
    hbar m2 [expr {$c2 - $h}] [expr {$c2 + $h}] $y_out 0.2
    foreach x [concat $n2_nstack $n1_nstack] { m2line $x $yn $y_nstack }
    hbar m2 [expr {[lindex $n2_nstack 0] - 0.1}] [expr {[lindex $n1_nstack end] + 0.1}] $y_nstack 0.2
    foreach x $n1_vss {
        m2line $x $y_ptap $yn
        lvia 2 $x $y_vss 0.2 0.2 - -
        lvia 1 $x $y_ptap 0.2 0.2 - -
    }

    # P1 and N1 gates to enable_b and enable
    set g1 [expr {$c1 + [lindex [gates $pnf] 0] - 0.13}]
    set y 0.22
    hbar m1 $g1 [expr {$xe + 0.1}] $y 0.16
    lvia 1 $xe $y
    m2line $xe $y $y_enable_b
    lvia 2 $xe $y_enable_b 0.2 0.2 - -
    set g1 [expr {$c1 + [lindex [gates $nnf] 0] - 0.13}]
    set y [expr {-5 - 0.22}]
    hbar m1 $g1 [expr {$xe + 0.1}] $y 0.16
    lvia 1 $xe $y
    m2line $xe $y_enable $y
    lvia 2 $xe $y_enable 0.2 0.2 - -

    # P2 and N2 gates joined at xl
    set yg2p [expr {-[weff $pw] - 0.22}]
    set yg2n [expr {-5 + [weff $nw] + 0.22}]
    hbar m1 [expr {$xl - 0.1}] [expr {$c2 + [lindex [gates $pnf] end] + 0.13}] $yg2p 0.16
    hbar m1 [expr {$xl - 0.1}] [expr {$c2 + [lindex [gates $nnf] end] + 0.13}] $yg2n 0.16
    rect m1 [expr {$xl - 0.1}] [L [expr {$yg2n - 0.08}]] [expr {$xl + 0.1}] [L [expr {$yg2p + 0.08}]]
    lvia 1 $xl $y_bit_b
    if {$inverter} {
        lassign [lrange $gate 1 end] ipw inw input
        set xi [expr {$x0 + 0.8}]
        set yip [expr {-[weff $ipw] / 2.0}]
        set yin [expr {-5 + [weff $inw] / 2.0}]
        mos $xi $yip pmos bot $ipw 1
        mos $xi $yin nmos top $inw 1
        set a [expr {$xi - 0.255}]
        set b [expr {$xi + 0.255}]
        m2line $a $yip $y_ntap
        lvia 1 $a $y_ntap
        m2line $a $y_ptap $yin
        lvia 2 $a $y_vss 0.2 0.2 - -
        lvia 1 $a $y_ptap 0.2 0.2 - -
        m2line $b $yin $yip
        hbar m2 [expr {$b - 0.1}] $xl $y_bit_b 0.2
        # gates to the input port on the south edge
        set ygp [expr {-[weff $ipw] - 0.22}]
        set ygn [expr {-5 + [weff $inw] + 0.22}]
        rect m1 [expr {$xi - 0.1}] [L [expr {$ygn - 0.08}]] [expr {$xi + 0.1}] [L [expr {$ygp + 0.08}]]
        set xin [expr {$xi - 0.7}]
        hbar m1 [expr {$xin - 0.1}] $xi -3.0 0.2
        lvia 1 $xin -3.0
        m2line $xin $y_south -3.0
        label_port $input m2 [expr {$xin - 0.1}] [L $y_south] [expr {$xin + 0.1}] [L [expr {$y_south + 0.4}]]
    } else {
        m2line $xl $y_bit_b $y_ntap
        lvia 1 $xl $y_ntap
    }

    # output up to the plate's bus
    foreach y [list 0.6 $y_out] {
        lvia 2 $c2 $y 0.2 0.2 - -
        lvia 3 $c2 $y 0.2 0.2 - v
        rect m3 [expr {$c2 - 0.2}] [L [expr {$y - 0.2}]] [expr {$c2 + 0.2}] [L [expr {$y + 0.2}]]
    }
    rect m4 [expr {$c2 - 0.12}] [L $y_out] [expr {$c2 + 0.12}] [L [expr {$y_jog + 0.12}]]
    set g [output_place $c2 $x0 $east]
    rect m4 [expr {min($c2, $g) - 0.12}] [L [expr {$y_jog - 0.12}]] [expr {max($c2, $g) + 0.12}] [L [expr {$y_jog + 0.12}]]
    set y $::bus($plate)
    rect m4 [expr {$g - 0.12}] [L $y_jog] [expr {$g + 0.12}] [expr {$y + 0.2}]
    via 3 $g $y 0.2 0.2 - -
    via 2 $g $y 0.2 0.2 - -
    rect m3 [expr {$g - 0.2}] [expr {$y - 0.2}] [expr {$g + 0.2}] [expr {$y + 0.2}]
    return $east
}

# An enable inverter from x0, PMOS 2 x 2 um over NMOS 2 um; dac_drive into
# enable_b ("first"), or enable_b into enable ("second")
proc enable_inverter {x0 which} {
    global y_enable_b y_ntap y_vss y_enable y_ptap y_south
    set x [expr {$x0 + 1.4}]
    mos $x -1.0 pmos bot 2.0 2
    mos $x -4.0 nmos top 2.0 1
    foreach dx {-0.51 0.51} {
        m2line [expr {$x + $dx}] -1.0 $y_ntap
        lvia 1 [expr {$x + $dx}] $y_ntap
    }
    set a [expr {$x - 0.255}]
    m2line $a $y_ptap -4.0
    lvia 2 $a $y_vss 0.2 0.2 - -
    lvia 1 $a $y_ptap 0.2 0.2 - -
    set xin [expr {$x - 0.95}]
    rect m1 [expr {$xin - 0.1}] [L -2.86] [expr {$x + 0.385}] [L -2.14]
    lvia 1 $xin -2.5
    # drains: the PMOS middle strip and the NMOS right one, joined at -2.45
    set b [expr {$x + 0.255}]
    hbar m2 [expr {$x - 0.1}] [expr {$b + 0.1}] -2.45 0.2
    set up [expr {$which eq "first" ? $y_enable_b + 0.15 : -1.0}]
    set down [expr {$which eq "first" ? -4.0 : $y_enable - 0.15}]
    rect m2 [expr {$x - 0.1}] [L -2.45] [expr {$x + 0.1}] [L $up]
    rect m2 [expr {$b - 0.1}] [L $down] [expr {$b + 0.1}] [L -2.45]
    if {$which eq "first"} {
        m2line $xin $y_south -2.5
        label_port dac_drive m2 [expr {$xin - 0.1}] [L $y_south] [expr {$xin + 0.1}] [L [expr {$y_south + 0.4}]]
        lvia 2 $x $y_enable_b 0.2 0.2 - -
    } else {
        m2line $xin -2.5 $y_enable_b
        lvia 2 $xin $y_enable_b 0.2 0.2 - -
        lvia 2 $b $y_enable 0.2 0.2 - -
    }
    return [expr {$x + 1.2}]
}

set row_west -2.2
set x [enable_inverter $row_west first]
set x [enable_inverter $x second]
set x [slice $x d0 0.15 1 0.15 1 vdd]
set x [slice $x d1 0.15 1 0.15 1 {inv 1.0 0.5 trim_half}]
foreach {plate pw pnf nw nnf} {
    0 0.15 1 0.15 1
    1 0.15 1 0.15 1
    2 0.3 1 0.15 1
    3 0.6 1 0.3 1
    4 1.2 1 0.6 1
    5 1.2 2 1.2 1
    6 1.2 4 1.2 2
    7 1.2 8 1.2 4
} {
    set x [slice $x $plate $pw $pnf $nw $nnf [list inv 2.0 1.0 bit$plate]]
}
set row_east $x

# rails, wells and taps along the row
foreach {name y} [list vref $y_vref enable_b $y_enable_b vss $y_vss enable $y_enable] {
    hbar m3 $west_edge $row_east $y 0.3
}
rect nwell $west_edge [L -2.5] $row_east [L 3.0]
box values [expr {$west_edge + 0.5}]um [L [expr {$y_ntap - 0.15}]]um [expr {$row_east - 0.5}]um [L [expr {$y_ntap + 0.15}]]um
paint nsc
box grow c 0.07um
paint nsd
box values ${west_edge}um [L [expr {$y_ptap - 0.15}]]um ${row_east}um [L [expr {$y_ptap + 0.15}]]um
sg13g2::subconn_draw
hbar m1 $west_edge $row_east $y_ntap 0.4
hbar m1 $west_edge $row_east $y_ptap 0.4
foreach {name y layer} [list vref $y_vref m3 vss $y_vss m3 enable $y_enable m3 vdd $y_ntap m1] {
    set h [expr {$layer eq "m1" ? 0.4 : 0.3}]
    label_port $name $layer $west_edge [L [expr {$y - $h / 2}]] [expr {$west_edge + 1.0}] [L [expr {$y + $h / 2}]]
}
box values [expr {$west_edge + 1.5}]um [L [expr {$y_enable_b - 0.15}]]um [expr {$west_edge + 2.5}]um [L [expr {$y_enable_b + 0.15}]]um
label enable_b c m3

# the ring's vss track down to the rail
rect m4 [expr {$vss_x - 0.12}] [L [expr {$y_vss - 0.15}]] [expr {$vss_x + 0.12}] [expr {[Y 16] + 0.15}]
lvia 3 $vss_x $y_vss 0.2 0.2 - -

gds write $env(LAYOUT_GDS)
quit -noprompt
