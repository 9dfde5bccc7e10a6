# Attenuator layout from the kit's Magic generators, wired at stated places in um.
# Magic runs it with the kit's rc file and writes the GDS that LAYOUT_GDS names.

set cell divider
source [file join [file dirname [info script]] draw.tcl]

# A via array of w by h centred on (x, y), with 0.1 um of both metals around
# it. Magic cuts it into 0.19 um squares, so 0.62 holds two and 1.02 three.
proc via_array {n x y w h} {
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    foreach metal [list m$n m[expr {$n + 1}]] {
        rect $metal [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    }
    rect via$n $x0 $y0 $x1 $y1
}

# Floorplan
# The four rows stand side by side, string 0 at the west, so every tap's vss
# head faces one bus along the bottom and every out leaves on the top edge,
# which faces the mux. The rails enter on the bottom edge. Each unit is 4.5
# kOhm, so one ohm of wiring in a tap's path is 0.02 % of its ratio: the
# string's current crosses only wide metal and via arrays, and the vss bus is
# metal3, metal4 and metal5 together.
set pitch 2.48
set head 17.515
set yc 25.0
set gap 3.0
# metal3 tracks above the rows: jumps, then rails and outs
set jump_top [list 19.0 19.8]
set out_top [list 20.3 21.7]
# metal3 below: the jump of string 2, the vss bus, the rail pads
set jump_bottom [list -19.8 -19.0]
set bus_m3 [list -23.3 -20.3]
set bus_m4 [list -23.3 -19.0]
set pad [list -24.8 -23.8]
proc middle {band} { return [expr {$::yc + ([lindex $band 0] + [lindex $band 1]) / 2.0}] }
proc band_rect {layer x0 x1 band} {
    rect $layer $x0 [expr {$::yc + [lindex $band 0]}] $x1 [expr {$::yc + [lindex $band 1]}]
}

# a head to a metal3 band on metal2, with a via array of width w into it
proc stub {x side band w} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set half [expr {$w / 2.0 + 0.2}]
    set y [middle $band]
    set h [expr {abs([lindex $band 1] - [lindex $band 0]) - 0.2}]
    set h [expr {$h > 1.02 ? 1.02 : 0.62}]
    set end [expr {$y + $s * ($h / 2.0 + 0.1)}]
    set start [expr {$::yc + $s * ($::head - 0.115)}]
    rect m2 [expr {$x - $half}] [expr {min($start, $end)}] [expr {$x + $half}] [expr {max($start, $end)}]
    via_array 2 $x $y $w $h
}
# two adjacent heads on metal2
proc link {xa xb side} {
    set y [expr {$::yc + ($side eq "top" ? 1 : -1) * $::head}]
    rect m2 [expr {min($xa, $xb) + 0.7}] [expr {$y - 0.185}] [expr {max($xa, $xb) - 0.7}] [expr {$y + 0.185}]
}

# Strings
# A row holds a dummy, the upper units, the tap unit T, the upper units and a
# dummy. The rail enters the upper unit next to the west dummy, the string
# runs east through the west half to the unit beside T, jumps over T, runs on
# through the east half and ends on T's top head, which is out; T's bottom
# head is vss. With 13, 7 and 5 units T sits at the centroid of its string.
# With 20 units no bar is at the centroid: T is the tenth of the twenty, with
# nine upper units west of it and ten east, half a pitch (1.24 um) west of
# the centroid.
#   string 0: D U1..U9 T U10..U19 D
#   string 1: D U1..U6 T U7..U12 D
#   string 2: D U1..U3 T U4..U6 D
#   string 3: D U1 U2 T U3 U4 D
# The rail enters on the side that brings the last upper unit out on its top
# head: the bottom for string 0, the top for the others, whose rails climb in
# the gap west of their rows.
set strings {
    0 20 10 bottom
    1 13 7 top
    2 7 4 top
    3 5 3 top
}
set west 0.5
set taps {}
foreach {index units tap rail_side} $strings {
    set bars [expr {$units + 2}]
    for {set i 0} {$i < $bars} {incr i} { set x($i) [expr {$west + 1.74 + $i * $pitch}] }
    set end [expr {$bars - 1}]
    device [expr {($x(0) + $x($end)) / 2.0}] $yc rppd w 2 l 34.55 nx $bars bar 0 guard 1
    lappend taps $x($tap)

    # rail from its pad on the bottom edge
    if {$rail_side eq "bottom"} {
        set rail_x $x(1)
        stub $x(1) bottom $pad 1.02
    } else {
        set rail_x [expr {$west - $gap / 2.0}]
        rect m2 [expr {$rail_x - 0.7}] [expr {$yc + [lindex $pad 0]}] [expr {$rail_x + 0.7}] [expr {[middle $out_top] + 0.41}]
        via_array 2 $rail_x [middle $pad] 1.02 0.62
        via_array 2 $rail_x [middle $out_top] 1.02 1.02
        band_rect m3 [expr {$rail_x - 0.7}] [expr {$x(1) + 0.7}] $out_top
        stub $x(1) top $out_top 1.02
    }
    band_rect m3 [expr {$rail_x - 0.7}] [expr {$rail_x + 0.7}] $pad
    label_port rail$index m3 [expr {$rail_x - 0.7}] [expr {$yc + [lindex $pad 0]}] \
        [expr {$rail_x + 0.7}] [expr {$yc + [lindex $pad 1]}]

    # upper units in the order of the string
    set chain {}
    for {set i 1} {$i <= $units} {incr i} { if {$i != $tap} { lappend chain $i } }
    set side $rail_side
    foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        if {$b == $a + 1} {
            link $x($a) $x($b) $side
        } else {
            set band [expr {$side eq "top" ? $jump_top : $jump_bottom}]
            band_rect m3 [expr {$x($a) - 0.7}] [expr {$x($b) + 0.7}] $band
            stub $x($a) $side $band 1.02
            stub $x($b) $side $band 1.02
        }
    }

    # out: the last upper unit and the tap's top head, labelled above the tap
    set last [lindex $chain end]
    band_rect m3 [expr {$x($tap) - 0.9}] [expr {$x($last) + 0.7}] $out_top
    stub $x($tap) top $out_top 1.45
    stub $x($last) top $out_top 1.02
    label_port out$index m3 [expr {$x($tap) - 0.9}] [expr {$yc + [lindex $out_top 0]}] \
        [expr {$x($tap) + 0.9}] [expr {$yc + [lindex $out_top 1]}]

    # vss: the tap's bottom head, and the dummies' heads with the guard ring
    stub $x($tap) bottom $bus_m3 1.45
    foreach i [list 0 $end] {
        stub $x($i) bottom $bus_m3 1.02
        foreach s {1 -1} {
            rect m1 [expr {$x($i) - 0.5}] [expr {$yc + $s * 17.5}] [expr {$x($i) + 0.5}] [expr {$yc + $s * 18.3}]
        }
    }
    set west [expr {$x($end) + 1.74 + $gap}]
}

# vss bus under all rows, its metal3, metal4 and metal5 joined every 4.96 um
set east [expr {$west - $gap + 0.5}]
band_rect m3 0.5 [expr {$east - 0.5}] $bus_m3
band_rect m4 0.5 [expr {$east - 0.5}] $bus_m4
band_rect m5 0.5 [expr {$east - 0.5}] $bus_m4
for {set bus_x 2.0} {$bus_x < $east - 2.0} {set bus_x [expr {$bus_x + 2 * $pitch}]} {
    via_array 3 $bus_x [middle $bus_m3] 1.02 2.26
    via_array 4 [expr {$bus_x + $pitch}] [middle $bus_m4] 1.02 3.5
}
# the port midway between the taps of strings 1 and 2
set vss_x [expr {([lindex $taps 1] + [lindex $taps 2]) / 2.0}]
label_port vss m4 [expr {$vss_x - 1.0}] [expr {$yc + [lindex $bus_m4 0]}] [expr {$vss_x + 1.0}] \
    [expr {$yc + [lindex $bus_m4 1]}]

gds write $env(LAYOUT_GDS)
quit -noprompt
