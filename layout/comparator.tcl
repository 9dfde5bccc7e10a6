# Comparator layout from the kit's Magic generators, wired at stated places in um.
# Magic runs it with the kit's rc file and writes the GDS that LAYOUT_GDS names.

set cell comparator
source [file join [file dirname [info script]] draw.tcl]

# Preamplifier input quad
# Two rows of fourteen 8 um fingers hold XM1 (A) and XM2 (B) as ABBA over
# BAAB, three fingers a group, and a dummy at each end of each row. Sources are the
# even strips, so the A|B borders fall on sources and the B|B border shares a
# drain. Each dummy shares the end drain and has its gate and outer strip tied
# to it, so all its terminals are one net.
set qx 12.0
set qy 25.0
set qpitch 1.13
device $qx $qy sg13_lv_pmos w 8 l 0.75 nf 14 m 2 guard 1
proc qstrip {i} { return [expr {$::qx + ($i - 7) * $::qpitch}] }
proc qgate {k} { return [expr {$::qx + ($k - 6.5) * $::qpitch}] }

# strip and gate nets, row 1 above
set qrow(1,strips) {outn outn tail outn tail outp tail outp tail outp tail outn tail outn outn}
set qrow(2,strips) {outp outp tail outp tail outn tail outn tail outn tail outp tail outp outp}
set qrow(1,gates) {- inp inp inp inn inn inn inn inn inn inp inp inp -}
set qrow(2,gates) {- inn inn inn inp inp inp inp inp inp inn inn inn -}
# row lines on metal3, outn nearer the inp gates in row 1 and the inn gates in row 2
set qline(1,outn) [expr {$qy + 6.6}]
set qline(1,tail) [expr {$qy + 4.47}]
set qline(1,outp) [expr {$qy + 2.3}]
set qline(2,outn) [expr {$qy - 2.3}]
set qline(2,tail) [expr {$qy - 4.47}]
set qline(2,outp) [expr {$qy - 6.6}]
set qend(outn) [expr {$qx + 9.8}]
set qend(outp) [expr {$qx + 10.6}]
set qend(tail) [expr {$qx + 8.0}]
foreach row {1 2} {
    foreach net {outn tail outp} {
        set y $qline($row,$net)
        set left [expr {$net eq "tail" ? $qx - 8.78 : [qstrip 0] - 0.3}]
        rect m3 $left [expr {$y - 0.4}] $qend($net) [expr {$y + 0.4}]
        set i 0
        foreach strip $qrow($row,strips) {
            if {$strip eq $net} { via 2 [qstrip $i] $y 0.2 0.6 - }
            incr i
        }
    }
}
# dummy gates to their outer strips on metal1, at the row's outer pads
foreach {row sign} {1 1 2 -1} {
    set pad [expr {$qy + $sign * 8.69}]
    set inner [expr {$qy + $sign * 8.37}]
    set outer [expr {$pad + $sign * 0.105}]
    rect m1 [expr {[qstrip 0] - 0.15}] [expr {min($inner, $outer)}] [expr {[qgate 0] + 0.1}] [expr {max($inner, $outer)}]
    rect m1 [expr {[qgate 13] - 0.1}] [expr {min($inner, $outer)}] [expr {[qstrip 14] + 0.15}] [expr {max($inner, $outer)}]
}
# inp on the outer gate pads of both rows, inn on the middle ones
set qinp_top [expr {$qy + 8.69}]
set qinp_bottom [expr {$qy - 8.69}]
rect m3 [expr {$qx - 10.7}] [expr {$qinp_top - 0.24}] [expr {[qgate 12] + 0.3}] [expr {$qinp_top + 0.24}]
rect m3 [expr {$qx - 10.7}] [expr {$qinp_bottom - 0.24}] [expr {[qgate 9] + 0.3}] [expr {$qinp_bottom + 0.24}]
rect m3 0.3 [expr {$qy - 0.45}] [expr {[qgate 12] + 0.3}] [expr {$qy + 0.45}]
set k 0
foreach a $qrow(1,gates) b $qrow(2,gates) {
    if {$a eq "inp"} { via 2 [qgate $k] $qinp_top 0.53 0.2 - }
    if {$a eq "inn"} { via 2 [qgate $k] [expr {$qy + 0.25}] 0.53 0.2 - }
    if {$b eq "inn"} { via 2 [qgate $k] [expr {$qy - 0.25}] 0.53 0.2 - }
    if {$b eq "inp"} { via 2 [qgate $k] $qinp_bottom 0.53 0.2 - }
    incr k
}
# inp joins its two lines on metal4 at the left edge
set x [expr {$qx - 10.5}]
rect m4 [expr {$x - 0.2}] [expr {$qinp_bottom - 0.24}] [expr {$x + 0.2}] [expr {$qinp_top + 0.24}]
via 3 $x $qinp_top 0.2 0.2
via 3 $x $qinp_bottom 0.2 0.2
label_port inp m4 [expr {$x - 0.2}] [expr {$qy + 2.0}] [expr {$x + 0.2}] [expr {$qy + 3.0}]
label_port inn m3 0.3 [expr {$qy - 0.45}] 1.3 [expr {$qy + 0.45}]
# well ring to the tail lines at the left
foreach row {1 2} {
    set y $qline($row,tail)
    rect m1 [expr {$qx - 8.78}] [expr {$y - 0.3}] [expr {$qx - 8.34}] [expr {$y + 0.3}]
    rect m2 [expr {$qx - 8.78}] [expr {$y - 0.3}] [expr {$qx - 8.34}] [expr {$y + 0.3}]
    via 1 [expr {$qx - 8.56}] $y 0.2 0.4
    via 2 [expr {$qx - 8.56}] $y 0.2 0.4
}

# Tail row
# Ten 5 um fingers, tail units T1 T2 on the left and T3 T4 on the right of the
# bias unit B, with a dummy at each end. Sources are the odd strips.
set tx 12.0
set ty 40.7
set tpitch 1.38
device $tx $ty sg13_lv_pmos w 5 l 1 nf 12 guard 1
proc tstrip {i} { return [expr {$::tx + ($i - 6) * $::tpitch}] }
proc tgate {k} { return [expr {$::tx + ($k - 5.5) * $::tpitch}] }
set tstrips {vdd vdd tail vdd tail vdd ibias vdd tail vdd tail vdd vdd}
set tline(vdd) [expr {$ty + 0.9}]
set tline(tail) [expr {$ty - 1.2}]
foreach net {vdd tail} {
    set y $tline($net)
    rect m3 [expr {$tx - 9.8}] [expr {$y - 0.4}] [expr {[tstrip 12] + 0.3}] [expr {$y + 0.4}]
    set i 0
    foreach strip $tstrips {
        if {$strip eq $net} { via 2 [tstrip $i] $y 0.2 0.6 - }
        incr i
    }
}
# gates and the bias unit's drain on the ibias line over the upper pads
set tpad [expr {$ty + 2.72}]
rect m3 0.3 [expr {$tpad - 0.25}] [expr {[tgate 10] + 0.45}] [expr {$tpad + 0.25}]
for {set k 1} {$k <= 10} {incr k} { via 2 [tgate $k] $tpad 0.78 0.2 - }
rect m3 [expr {[tstrip 6] - 0.3}] [expr {$ty + 1.9}] [expr {[tstrip 6] + 0.3}] $tpad
via 2 [tstrip 6] [expr {$ty + 2.1}] 0.2 0.3 -
label_port ibias m3 0.3 [expr {$tpad - 0.25}] 1.3 [expr {$tpad + 0.25}]
# dummy gates to the outer strips, and the well ring to them
rect m1 [expr {[tstrip 0] - 0.15}] [expr {$ty + 2.4}] [expr {[tgate 0] + 0.1}] [expr {$ty + 2.825}]
rect m1 [expr {[tgate 11] - 0.1}] [expr {$ty + 2.4}] [expr {[tstrip 12] + 0.15}] [expr {$ty + 2.825}]
rect m1 [expr {$tx - 8.87}] [expr {$ty - 0.3}] [expr {[tstrip 0] + 0.15}] [expr {$ty + 0.3}]
rect m1 [expr {[tstrip 12] - 0.15}] [expr {$ty - 0.3}] [expr {$tx + 8.87}] [expr {$ty + 0.3}]

# tail from the row down to the quad's lines and well ring, on metal4
set x [expr {$qx - 9.5}]
rect m4 [expr {$x - 0.25}] [expr {$qline(2,tail) - 0.4}] [expr {$x + 0.25}] [expr {$tline(tail) + 0.4}]
foreach y [list $qline(1,tail) $qline(2,tail) $tline(tail)] { via 3 $x $y 0.3 0.6 }
foreach row {1 2} {
    rect m3 [expr {$x - 0.4}] [expr {$qline($row,tail) - 0.4}] [expr {$qx - 8.78}] [expr {$qline($row,tail) + 0.4}]
}

# Load resistors
# Ten bars: a dummy, then XR1 (A) and XR2 (B) segments as ABBAABBA, then a
# dummy. A runs 1 4 5 8 and B 2 3 6 7, both ending on vss at the bottom.
set rx 35.5
set ry 28.5
device $rx $ry rppd w 1.8 l 28.55 nx 10 bar 0 guard 1
proc rbar {i} { return [expr {$::rx - 10.26 + $i * 2.28}] }
set rtop [expr {$ry + 14.515}]
set rbottom [expr {$ry - 14.515}]
# adjacent pairs on metal2 between their heads
foreach {a b y} [list 4 5 $rbottom 2 3 $rtop 6 7 $rtop] {
    rect m2 [expr {[rbar $a] + 0.7}] [expr {$y - 0.185}] [expr {[rbar $b] - 0.7}] [expr {$y + 0.185}]
}
# jumps over two bars on metal3
proc rjump {a b y} {
    set head [expr {$y > $::ry ? $::rtop : $::rbottom}]
    foreach i [list $a $b] {
        rect m2 [expr {[rbar $i] - 0.3}] [expr {min($head, $y - 0.3)}] [expr {[rbar $i] + 0.3}] [expr {max($head, $y + 0.3)}]
        via 2 [rbar $i] $y 0.2 0.2 -
    }
    rect m3 [expr {[rbar $a] - 0.3}] [expr {$y - 0.35}] [expr {[rbar $b] + 0.3}] [expr {$y + 0.35}]
}
rjump 1 4 [expr {$rtop + 1.2}]
rjump 5 8 [expr {$rtop + 1.2}]
rjump 3 6 [expr {$rbottom - 1.3}]
# dummy heads to the ring
foreach y [list $rtop $rbottom] {
    rect m1 [expr {$rx - 11.8}] [expr {$y - 0.145}] [expr {[rbar 0] - 0.8}] [expr {$y + 0.145}]
    rect m1 [expr {[rbar 9] + 0.8}] [expr {$y - 0.145}] [expr {$rx + 11.8}] [expr {$y + 0.145}]
}

# Supply rails on metal3 along the bottom and top
set vss_y 8.5
set vdd_y 46.5
set right 76.0
rect m3 0.3 [expr {$vss_y - 0.5}] $right [expr {$vss_y + 0.5}]
rect m3 0.3 [expr {$vdd_y - 0.5}] $right [expr {$vdd_y + 0.5}]
label_port vss m3 0.3 [expr {$vss_y - 0.5}] 1.3 [expr {$vss_y + 0.5}]
label_port vdd m3 0.3 [expr {$vdd_y - 0.5}] 1.3 [expr {$vdd_y + 0.5}]

# vss from the resistors' ends and ring
foreach i {7 8} {
    rect m2 [expr {[rbar $i] - 0.3}] $vss_y [expr {[rbar $i] + 0.3}] $rbottom
    via 2 [rbar $i] $vss_y 0.2 0.6 -
}
set y [expr {$ry - 15.265}]
rect m1 [expr {[rbar 8] - 0.3}] [expr {$y - 0.25}] [expr {[rbar 8] + 0.3}] [expr {$y + 0.25}]
via 1 [rbar 8] $y 0.2 0.2 - -

# vdd from the tail row
set x [expr {$tx - 9.6}]
rect m4 [expr {$x - 0.25}] [expr {$tline(vdd) - 0.4}] [expr {$x + 0.25}] [expr {$vdd_y + 0.5}]
via 3 $x $tline(vdd) 0.3 0.6
via 3 $x $vdd_y 0.3 0.6

# Preamplifier outputs
# outn and outp leave the quad on metal4 at its right and run under the
# resistors on metal3 to the first segments and on to the latch.
set outn_y 11.6
set outp_y 10.4
foreach net {outn outp} x [list [expr {$qx + 9.6}] [expr {$qx + 10.4}]] {
    set y [set ${net}_y]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$qline(1,$net) + 0.4}]
    foreach row {1 2} { via 3 $x $qline($row,$net) 0.2 0.6 }
    via 3 $x $y 0.2 0.6
    set end [expr {$net eq "outp" ? 60.15 : 66.15}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.4}] $end [expr {$y + 0.4}]
}
foreach net {outn outp} i {1 2} {
    set y [set ${net}_y]
    rect m2 [expr {[rbar $i] - 0.3}] [expr {$y - 0.4}] [expr {[rbar $i] + 0.3}] $rbottom
    via 2 [rbar $i] $y 0.2 0.6 -
}

# StrongARM latch
# The input pair shares one diffusion on the axis at lx. Each half, drawn by
# the same code with x mirrored, holds a cross-coupled PMOS over its NMOS with
# one gate wire between them, two resets, two buffer inverters and one NOR of
# the SR latch. Band A above yb is the n-well, band B below it the substrate.
set lx 63.0
set yb 31.5

# A MOS with its gate centred at (x, yg) and its gate contact on one side.
proc mos {x yg type side w l nf} {
    set top [expr {$side eq "top"}]
    set shift [expr {$top ? 0.095 : -0.095}]
    device $x [expr {$yg + $shift}] sg13_lv_$type w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {!$top}]
}
proc X {s u} { return [expr {$::lx + $s * $u}] }
proc hrect {layer s u0 y0 u1 y1} {
    set x0 [X $s $u0]
    set x1 [X $s $u1]
    rect $layer [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}
proc hvia {n s u y args} { via $n [X $s $u] $y {*}$args }

set y3 [expr {$yb + 3.2}]
set y5 [expr {$yb - 3.2}]
set yr [expr {$yb - 5.9}]
set y12 [expr {$yb + 8.2}]
set yt [expr {$yb + 12.0}]
set yp [expr {$yb + 1.7}]
set ynor [expr {$yb + 1.95}]
set yn [expr {$yb - 1.45}]
set ycross(1) [expr {$yb + 0.6}]
set ycross(-1) [expr {$yb - 0.6}]
set yq [expr {$yb - 3.0}]
set yqb [expr {$yb - 3.6}]

# gate wire from a PMOS pad above yb to an NMOS pad below it
proc column {s u half} {
    hrect m1 $s [expr {$u - $half}] [expr {$::yb - 1.06}] [expr {$u + $half}] [expr {$::yb + 1.06}]
}
# strip of a PMOS and of the NMOS below it joined on metal2 through a jog to u2
proc pair_strips {s u yp yn u2} {
    set u3 [expr {$u2 > $u ? $u2 + 0.1 : $u2 - 0.1}]
    foreach y [list $yp $yn] {
        hvia 1 $s $u $y
        hrect m2 $s $u [expr {$y - 0.15}] $u3 [expr {$y + 0.15}]
    }
    hrect m2 $s [expr {$u2 - 0.1}] [expr {$yn - 0.15}] [expr {$u2 + 0.1}] [expr {$yp + 0.15}]
}
# via1 and via2 stacked on a gate wire, with enough metal2 between them
proc stack {s u y} {
    hvia 1 $s $u $y
    hvia 2 $s $u $y 0.2 0.2 - h
    hrect m2 $s [expr {$u - 0.105}] [expr {$y - 0.35}] [expr {$u + 0.105}] [expr {$y + 0.35}]
}

proc half {s} {
    global yb y3 y5 yr y12 yp ynor yn ycross yq yqb
    # cross-coupled pair and resets
    mos [X $s 1.32] $y3 pmos bottom 4 0.5 1
    mos [X $s 1.32] $y5 nmos top 4 0.5 1
    mos [X $s 2.015] $yr nmos bottom 0.3 0.13 1
    mos [X $s 0.625] $yr nmos bottom 0.3 0.13 1
    column $s 1.32 0.23
    # this half's output: inner strips from the PMOS down to its reset
    hrect m2 $s 0.78 $yr 0.98 $y3
    foreach y [list $y3 $y5] { hvia 1 $s 0.88 $y }
    hrect m1 $s 0.73 [expr {$yr - 0.08}] 1.03 [expr {$yr + 0.22}]
    hvia 1 $s 0.88 [expr {$yr + 0.07}]
    # the drain of the input pair: PMOS outer strip, its reset, and up to the pair
    hvia 1 $s 1.76 $y3
    hrect m2 $s 1.66 [expr {$y3 - 0.15}] 2.05 [expr {$y3 + 0.15}]
    hrect m2 $s 1.85 [expr {$yr - 0.08}] 2.05 $y3
    hrect m1 $s 1.61 [expr {$yr - 0.08}] 1.91 [expr {$yr + 0.22}]
    hvia 1 $s 1.76 [expr {$yr + 0.07}]
    hrect m2 $s 1.66 [expr {$yr - 0.08}] 2.05 [expr {$yr + 0.22}]
    hrect m2 $s 1.66 $y3 1.86 [expr {$yb + 5.85}]
    hrect m2 $s 0.78 [expr {$yb + 5.55}] 1.86 [expr {$yb + 5.85}]
    hrect m2 $s 0.78 [expr {$yb + 5.55}] 0.98 [expr {$y12 - 1.2}]
    hvia 1 $s 0.88 [expr {$y12 - 1.2}]
    # NMOS source to the outer reset's source, and on to the substrate strip
    hrect m1 $s 1.63 [expr {$yb - 5.43}] 1.89 [expr {$y5 - 1.93}]
    hrect m1 $s 1.63 [expr {$yb - 5.43}] 2.40 [expr {$yb - 5.13}]
    hrect m1 $s 2.14 $yr 2.40 [expr {$yb - 5.13}]
    hrect m1 $s 2.14 [expr {$yr - 0.08}] 2.9 [expr {$yr + 0.08}]
    hrect m1 $s 2.6 [expr {$yb - 7.4}] 2.9 [expr {$yr + 0.08}]
    # this output to the other half's gate wire and to this half's inverter
    hrect m3 $s -1.32 [expr {$ycross($s) - 0.15}] 4.2 [expr {$ycross($s) + 0.15}]
    hvia 2 $s 0.88 $ycross($s) 0.2 0.2 - h
    foreach u {-1.32 4.2} { stack $s $u $ycross($s) }

    # buffer inverters, the second driving the NOR
    foreach u {4.2 6.0} {
        mos [X $s $u] $yp pmos bottom 1 0.13 1
        mos [X $s $u] $yn nmos top 0.5 0.13 1
        column $s $u 0.13
        hrect m1 $s [expr {$u - 0.385}] [expr {$yp + 0.43}] [expr {$u - 0.125}] [expr {$yb + 3.5}]
        hrect m1 $s [expr {$u - 0.385}] [expr {$yb - 2.85}] [expr {$u - 0.125}] [expr {$yn - 0.18}]
    }
    pair_strips $s 4.455 $yp $yn 5.05
    hrect m2 $s 5.05 [expr {$yb - 0.15}] 6.0 [expr {$yb + 0.15}]
    hvia 1 $s 6.0 $yb
    pair_strips $s 6.255 $yp $yn 7.0
    hrect m2 $s 7.0 [expr {$yb - 0.15}] 7.945 [expr {$yb + 0.15}]
    hvia 1 $s 7.945 $yb

    # NOR with PMOS strips vdd, series node and output
    # and NMOS strips output, vss and output
    mos [X $s 8.2] $ynor pmos bottom 1.5 0.13 2
    mos [X $s 8.2] $yn nmos top 0.5 0.13 2
    column $s 7.945 0.13
    column $s 8.455 0.13
    hrect m1 $s 7.56 [expr {$ynor + 0.68}] 7.82 [expr {$yb + 3.5}]
    hrect m1 $s 8.07 [expr {$yb - 2.85}] 8.33 [expr {$yn - 0.18}]
    foreach u {7.69 8.71} { hvia 1 $s $u $yn }
    hrect m2 $s 7.69 [expr {$yn - 0.15}] 9.4 [expr {$yn + 0.15}]
    hvia 1 $s 8.71 $ynor
    hrect m2 $s 8.71 [expr {$ynor - 0.15}] 9.4 [expr {$ynor + 0.15}]
    set ydrop [expr {$s < 0 ? $yq : $yqb}]
    hrect m2 $s 9.2 [expr {$ydrop - 0.15}] 9.4 [expr {$ynor + 0.15}]
    hvia 2 $s 9.3 $ydrop 0.2 0.2 - h
    # the other NOR's output into this one's outer gate
    set yin [expr {$s < 0 ? $yqb : $yq}]
    stack $s 8.455 $yb
    hrect m3 $s 8.455 [expr {$yb - 0.15}] 10.15 [expr {$yb + 0.15}]
    hrect m3 $s 9.85 [expr {$yin - 0.15}] 10.15 [expr {$yb + 0.15}]

    # supply bars of the logic
    hrect m1 $s 3.7 [expr {$yb + 3.2}] 12.6 [expr {$yb + 3.5}]
    hrect m1 $s 3.7 [expr {$yb - 2.85}] 12.6 [expr {$yb - 2.55}]
    hrect m1 $s 12.15 [expr {$yb - 7.4}] 12.45 [expr {$yb - 2.55}]
    hvia 1 $s 12.3 [expr {$yb + 3.35}]
    hrect m2 $s 12.2 [expr {$yb + 3.35}] 12.4 $::vdd_y
    hvia 2 $s 12.3 $::vdd_y 0.2 0.6 - v
    hvia 1 $s 12.3 [expr {$yb - 7.4}]
    hrect m2 $s 12.2 $::vss_y 12.4 [expr {$yb - 7.4}]
    hvia 2 $s 12.3 $::vss_y 0.2 0.6 - v

    # this half's two fingers of the input pair
    hrect m1 $s 0.21 [expr {$y12 + 2.14}] 1.55 [expr {$y12 + 2.44}]
    stack $s 1.32 [expr {$y12 + 2.29}]
    hrect m3 $s 1.32 [expr {$y12 + 2.14}] 3.15 [expr {$y12 + 2.44}]
}
half -1
half 1

# input pair, tail switch and the n-well tap above them
mos $lx $y12 pmos top 4 0.5 4
foreach u {-1.76 0 1.76} { via 1 [X 1 $u] [expr {$y12 + 0.8}] }
rect m2 [X 1 -1.86] [expr {$y12 + 0.65}] [X 1 1.86] [expr {$y12 + 0.95}]
mos $lx $yt pmos bottom 0.5 0.26 1
rect m1 [X 1 -0.75] [expr {$yt - 0.18}] [X 1 -0.19] [expr {$yt + 0.18}]
via 1 [X 1 -0.6] $yt
rect m2 [X 1 -0.7] [expr {$y12 + 0.65}] [X 1 -0.5] $yt
rect m1 [X 1 0.19] $yt [X 1 0.45] [expr {$yt + 1.2}]
box values [X 1 -2.5]um [expr {$yt + 1.1}]um [X 1 2.5]um [expr {$yt + 2.1}]um
sg13g2::nwell_draw
rect m1 [X 1 -1.0] [expr {$yt + 1.95}] [X 1 1.0] [expr {$yt + 2.4}]
via 1 $lx [expr {$yt + 2.175}] 1.6 0.25 - h
via 2 $lx [expr {$yt + 2.175}] 1.6 0.25 - -
rect m3 [X 1 -0.85] [expr {$yt + 2.0}] [X 1 0.85] $vdd_y
rect nwell [X 1 -13.0] $yb [X 1 13.0] [expr {$yt + 2.1}]

# substrate strip under band B, and the resets' shared source down to vss
box values [X 1 -12.6]um [expr {$yb - 7.55}]um [X 1 12.6]um [expr {$yb - 7.25}]um
sg13g2::subconn_draw
rect m1 [X 1 -0.5] [expr {$yr - 0.08}] [X 1 0.5] [expr {$yr + 0.22}]
via 1 $lx [expr {$yr + 0.07}]
rect m2 [X 1 -0.1] $vss_y [X 1 0.1] [expr {$yr + 0.07}]
via 1 $lx [expr {$yb - 7.4}]
via 2 $lx $vss_y 0.2 0.6 - v

# clock inverter on the right
# clkb climbs at the right edge, well clear of the outn riser, crosses above
# both risers and falls to the resets on the axis, so it passes both alike.
set u 11.2
mos [X 1 $u] $ynor pmos bottom 1.5 0.13 1
mos [X 1 $u] [expr {$yb - 1.5}] nmos top 0.6 0.13 1
column 1 $u 0.13
hrect m1 1 11.325 [expr {$ynor + 0.68}] 11.585 [expr {$yb + 3.5}]
hrect m1 1 11.325 [expr {$yb - 2.85}] 11.585 [expr {$yb - 1.5 - 0.23}]
pair_strips 1 10.945 $ynor [expr {$yb - 1.5}] 11.9
stack 1 $u $yb
label_port clk m3 [X 1 $u] [expr {$yb - 0.15}] $right [expr {$yb + 0.15}]
set x [X 1 11.9]
set y [expr {$yt + 0.6}]
via 2 $x $ycross(1) 0.2 0.2 - -
via 3 $x $ycross(1) 0.2 0.2 - v
rect m3 [expr {$x - 0.15}] [expr {$ycross(1) - 0.15}] [expr {$x + 0.15}] [expr {$ycross(1) + 0.35}]
rect m4 [expr {$x - 0.15}] [expr {$ycross(1) - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
via 3 $x $y 0.2 0.2 h -
rect m3 [X 1 -0.15] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
rect m1 [X 1 -0.15] [expr {$yt - 0.95}] [X 1 0.15] [expr {$yt - 0.39}]
stack 1 0 [expr {$yt - 0.75}]
via 3 $lx [expr {$yt - 0.75}] 0.2 0.2 - -
rect m3 [X 1 -0.15] [expr {$yt - 1.0}] [X 1 0.15] [expr {$yt - 0.5}]
via 3 $lx $y 0.2 0.2 - -
rect m4 [X 1 -0.15] [expr {$yr - 0.6}] [X 1 0.15] [expr {$y + 0.15}]
rect m1 [X 1 -2.145] [expr {$yr - 0.6}] [X 1 2.145] [expr {$yr - 0.29}]
stack -1 1.3 [expr {$yr - 0.45}]
stack 1 1.3 [expr {$yr - 0.45}]
rect m3 [X 1 -1.45] [expr {$yr - 0.6}] [X 1 1.45] [expr {$yr - 0.3}]
via 3 $lx [expr {$yr - 0.45}] 0.2 0.2 - -

# SR latch crossings and the q port
rect m3 [X 1 -9.45] [expr {$yq - 0.15}] $right [expr {$yq + 0.15}]
rect m3 [X 1 -10.15] [expr {$yqb - 0.15}] [X 1 9.45] [expr {$yqb + 0.15}]
label_port q m3 [expr {$right - 1.0}] [expr {$yq - 0.15}] $right [expr {$yq + 0.15}]

# preamplifier outputs up to the input pair on metal4
foreach net {outp outn} s {-1 1} {
    set x [X $s 3.0]
    set y [set ${net}_y]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y12 + 2.44}]
    via 3 $x $y 0.2 0.4 - -
    via 3 $x [expr {$y12 + 2.29}] 0.2 0.2 - -
}

gds write $env(LAYOUT_GDS)
quit -noprompt
