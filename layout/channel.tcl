# Channel macro: the five drawn blocks placed and wired at stated places in um.
# Magic runs it with the kit's rc file from build/layout/channel, reads the
# blocks' own GDS read-only, so each is written out as it was signed off, and
# writes the GDS that LAYOUT_GDS names and the LEF that LAYOUT_LEF names.

set cell channel
gds readonly true
foreach block {comparator dac sampler mux divider} { gds read ../$block.gds }
source [file join [file dirname [info script]] draw.tcl]

proc hline {layer x0 x1 y {w 0.3}} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}
proc vline {layer x y0 y1 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}
# vias from metal n up to metal m at (x, y), with a pad on each metal between
proc stack {x y n m} {
    for {set k $n} {$k < $m} {incr k} {
        via $k $x $y 0.2 0.2 - -
        if {$k > $n} { rect m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Floorplan
# The attenuators lie along the south edge, where the rails enter, and the
# references enter beside them. The sampler sits over their west part with
# the mux in the free band under its rows, vin riser on vin riser. The DAC,
# turned a quarter clockwise, sits over the sampler with its bottom-plate
# buses ending over the sampling gates, its bit inputs on the west edge and
# its top-plate exit on its east edge. The reset switches sit at the
# sampler's north-east corner under that exit, and the comparator, flipped
# top to bottom, stands east of the sampler with its inputs level with the
# exit. The controls and the decision leave on the west edge.
set sx 13.68
set sy 49.2
set y0 79.9
set cx 95.7
set cy [expr {$y0 - 14.75}]
place divider 9.5 -0.2
place sampler $sx $sy
place mux [expr {$sx + 1.5}] [expr {$sy + 0.5}]
place dac 24.35 [expr {$y0 + 66.45}] 90
place comparator [expr {$cx - 0.3}] [expr {$cy + 47.0}] v
set top_edge [expr {$y0 + 77.45}]
set east_edge [expr {$cx + 75.7}]

# Places of the blocks' ports in the channel
# DAC: a local (x, y) lands at (24.35 + y, y0 + 66.45 - x).
proc dac_x {y} { return [expr {24.35 + $y}] }
proc dac_y {x} { return [expr {$::y0 + 66.45 - $x}] }
set rail_end [dac_y 61.58]
set bus_end [dac_y 63.1]
set k 0
foreach plate {bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1} {
    set bus($plate) [dac_x [expr {-6.6 - 0.6 * $k}]]
    incr k
}
set x_dac_vref [dac_x -14.8]
set x_dac_vss [dac_x -22.2]
set x_dac_enable [dac_x -22.8]
set x_dac_vdd [dac_x -13.5]
set y_exit [dac_y 59.2]
# sampler and comparator
set k 0
foreach plate {bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1} x {1.7 5.8 8.9 11.3 13.7 16.1 18.5 20.9 23.3 25.7} {
    set port($plate) [expr {$sx + $x}]
}
set sampler_top [expr {$sy + 27.6}]
set sampler_east [expr {$sx + 79.4}]
set x_top [expr {$sx + 72.32}]
set x_replica [expr {$sx + 74.98}]
set y_inn [expr {$cy + 22.0}]
set x_inp [expr {$cx + 1.5}]

# Bottom plates
# Each bus end runs down on metal2 to a metal3 track of its own, along it to
# over its sampling gate, and down on metal4. The tracks cross one another's
# risers, which both ends of every plate drive alike.
set k 0
foreach plate {bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1} {
    set y [expr {$sampler_top + 0.2 + 0.6 * $k}]
    vline m2 $bus($plate) [expr {$y - 0.15}] [expr {$bus_end + 0.1}]
    via 2 $bus($plate) $y 0.2 0.2 - -
    hline m3 [expr {min($bus($plate), $port($plate)) - 0.15}] [expr {max($bus($plate), $port($plate)) + 0.15}] $y
    via 3 $port($plate) $y 0.2 0.2 - -
    vline m4 $port($plate) [expr {$sampler_top - 0.5}] [expr {$y + 0.15}]
    incr k
}

# Sampler's controls and the DAC's enable
# track, reset_top and dac_enable climb from the sampler's top edge to
# metal5 tracks that run west over the bottom-plate tracks.
foreach {net x y} [list track [expr {$sx + 40.2}] [expr {$y0 - 2.6}] \
                        reset_top [expr {$sx + 41.8}] [expr {$y0 - 1.6}] \
                        dac_enable [expr {$sx + 36.0}] [expr {$y0 - 0.6}]] {
    vline m4 $x [expr {$sampler_top - 0.5}] [expr {$y + 0.2}]
    via 4 $x $y 0.2 0.2 - -
    pad m5 $x $y
    set west [expr {$net eq "dac_enable" ? $x_dac_enable - 0.2 : 0}]
    hline m5 $west [expr {$x + 0.2}] $y 0.4
    if {$net ne "dac_enable"} {
        label_port $net m5 0 [expr {$y - 0.2}] 0.8 [expr {$y + 0.2}]
    }
}
# dac_enable up to the foot of the DAC's enable rail
set y [expr {$y0 - 0.6}]
via 4 $x_dac_enable $y 0.2 0.2 - -
via 3 $x_dac_enable $y 0.2 0.2 - -
pad m4 $x_dac_enable $y
vline m3 $x_dac_enable [expr {$y - 0.2}] [expr {$rail_end + 0.1}]

# References and supplies from the south edge, west of the attenuators
# vss, vdd and vref climb on metal4 at the west side. vss reaches the
# attenuators' bus on metal5, vdd crosses to the comparator on metal5 along
# the channel of the attenuator outputs.
set x_vss $x_dac_vss
set x_vdd 6.0
set x_vref $x_dac_vref
set y_vdd_bus 48.1
vline m4 $x_vss 0 [expr {$y0 + 1.75}] 0.3
vline m4 $x_vdd 0 [expr {$y_vdd_bus + 0.3}] 0.6
vline m4 $x_vref 0 [expr {$y0 + 1.0}] 0.3
label_port vss m4 [expr {$x_vss - 0.15}] 0 [expr {$x_vss + 0.15}] 0.8
label_port vdd m4 [expr {$x_vdd - 0.3}] 0 [expr {$x_vdd + 0.3}] 0.8
label_port vref m4 [expr {$x_vref - 0.15}] 0 [expr {$x_vref + 0.15}] 0.8
via 4 $x_vss 3.5 0.2 0.2 - -
hline m5 [expr {$x_vss - 0.2}] 10.6 3.5 0.8
# the DAC's rails run on down from their feet
vline m3 $x_dac_vss [expr {$y0 + 0.5}] [expr {$rail_end + 0.1}]
via 3 $x_dac_vss [expr {$y0 + 0.8}] 0.2 0.2 - -
vline m3 $x_dac_vref [expr {$y0 + 0.5}] [expr {$rail_end + 0.1}]
via 3 $x_dac_vref [expr {$y0 + 0.8}] 0.2 0.2 - -
pad m4 $x_dac_vref [expr {$y0 + 0.8}]
# vdd along the channel, and up to the DAC's n-well tap rail at x_dac_vdd
via 4 $x_vdd $y_vdd_bus 0.2 0.2 - -
hline m5 [expr {$x_vdd - 0.3}] 150.4 $y_vdd_bus 0.8
via 4 $x_dac_vdd $y_vdd_bus 0.2 0.2 - -
vline m4 $x_dac_vdd [expr {$y_vdd_bus - 0.2}] [expr {$y0 + 1.0}] 0.3
set y [expr {$y0 + 0.8}]
stack $x_dac_vdd $y 1 4
pad m1 $x_dac_vdd $y
vline m1 $x_dac_vdd [expr {$y - 0.2}] [expr {$rail_end + 0.1}] 0.4
# mux and sampler rails from the west side
foreach {net y} [list vss [expr {$sy + 1.5}] vdd [expr {$sy + 9.0}] vss [expr {$sy + 13.3}] vdd [expr {$sy + 26.9}]] {
    set x [expr {$net eq "vss" ? $x_vss : $x_dac_vdd}]
    via 3 $x $y 0.2 0.2 - -
    pad m4 $x $y
    hline m3 [expr {$x - 0.2}] [expr {$sx + 2.0}] $y 0.6
}

# vss from the comparator
# The comparator's vss rail, flipped to its top edge, leaves on metal5 up the
# strip east of the DAC, along the north edge and down the west edge to the
# vss riser, clear of top and replica.
set x_strip 93.2
set y [expr {$cy + 38.5}]
hline m3 [expr {$x_strip - 0.2}] [expr {$cx + 1.5}] $y 0.8
stack $x_strip $y 3 5
set y_north [expr {$y0 + 75.2}]
vline m5 $x_strip [expr {$y - 0.2}] [expr {$y_north + 0.5}] 1.0
hline m5 0.3 [expr {$x_strip + 0.5}] $y_north 1.0
vline m5 0.8 [expr {$y0 + 1.25}] [expr {$y_north + 0.5}] 1.0
via 4 0.8 [expr {$y0 + 1.6}] 0.2 0.2 - -
hline m4 0.6 [expr {$x_vss + 0.15}] [expr {$y0 + 1.6}] 0.3

# Latch clock and decision
# Both leave the comparator's east edge on metal5 over its latch, and run
# west along the north edge on metal4.
foreach {net x y_port y_run} [list latch_clk [expr {$cx + 75.3}] [expr {$cy + 15.5}] [expr {$y0 + 76.2}] \
                                   decision [expr {$cx + 74.3}] [expr {$cy + 18.5}] [expr {$y0 + 76.85}]] {
    via 3 $x $y_port 0.2 0.2 - -
    pad m4 $x $y_port
    via 4 $x $y_port 0.2 0.2 - -
    pad m5 $x $y_port
    vline m5 $x $y_port [expr {$y_run + 0.2}]
    via 4 $x $y_run 0.2 0.2 - -
    pad m5 $x $y_run
    hline m4 0 [expr {$x + 0.2}] $y_run
    label_port $net m4 0 [expr {$y_run - 0.15}] 0.8 [expr {$y_run + 0.15}]
}

# Mux selects, west on metal3 between the mux and the sampler's rows
set k 0
foreach y {59.5 60.1 60.7 61.3} {
    set x [expr {$sx + 1.5 + 7.5 + 10.0 * $k}]
    vline m4 $x [expr {$sy + 9.0}] [expr {$y + 0.15}]
    via 3 $x $y 0.2 0.2 - -
    hline m3 0 [expr {$x + 0.15}] $y
    label_port sel$k m3 0 [expr {$y - 0.15}] 0.8 [expr {$y + 0.15}]
    incr k
}

# Attenuator outputs to the mux inputs, each on a metal3 track of its own
set k 0
foreach {out y} {36.0 47.2 87.2 47.8 121.0 48.4 144.8 49.0} {
    set x_in [expr {$sx + 1.5 + 2.25 + 10.0 * $k}]
    via 3 $out 45.9 0.2 0.2 - -
    vline m4 $out 45.7 [expr {$y + 0.15}]
    via 3 $out $y 0.2 0.2 - -
    hline m3 [expr {$x_in - 0.15}] [expr {$out + 0.15}] $y
    via 3 $x_in $y 0.2 0.2 - -
    vline m4 $x_in [expr {$y - 0.15}] [expr {$sy + 1.0}]
    incr k
}

# Bit inputs: the DAC's own metal2 stubs end on the west edge
foreach {net x} {dac_drive -1.75 trim_half 7.5 bit0 12.34 bit1 17.18 bit2 22.02 bit3 26.86 bit4 31.58 bit5 36.30 bit6 42.04 bit7 49.82} {
    set y [dac_y $x]
    label_port $net m2 0 [expr {$y - 0.1}] 0.55 [expr {$y + 0.1}]
}

# Rails
foreach {net x} {rail0 4.72 rail1 57.56 rail2 98.76 rail3 125.08} {
    set x [expr {$x + 9.5}]
    label_port $net m3 [expr {$x - 0.7}] 0 [expr {$x + 0.7}] 1.0
}

# vcm and ibias from the south edge east of the attenuators, west under the
# comparator and up the strip between it and the sampler
set x_vcm 93.8
set x_ibias 94.9
foreach {net x_port y x_strip_net y_end} [list vcm 160.0 50.8 $x_vcm [expr {$sy + 3.0}] \
                                              ibias 163.0 51.6 $x_ibias [expr {$cy + 3.58}]] {
    vline m4 $x_port 0 [expr {$y + 0.15}]
    label_port $net m4 [expr {$x_port - 0.15}] 0 [expr {$x_port + 0.15}] 0.8
    via 3 $x_port $y 0.2 0.2 - -
    hline m3 [expr {$x_strip_net - 0.15}] [expr {$x_port + 0.15}] $y
    via 3 $x_strip_net $y 0.2 0.2 - -
    vline m4 $x_strip_net [expr {min($y, $y_end) - 0.15}] [expr {max($y, $y_end) + 0.15}]
}
hline m4 [expr {$sampler_east - 0.3}] [expr {$x_vcm + 0.15}] [expr {$sy + 3.0}]
via 3 $x_ibias [expr {$cy + 3.58}] 0.2 0.2 - -
hline m3 [expr {$x_ibias - 0.15}] [expr {$cx + 1.0}] [expr {$cy + 3.58}]
# vdd up to the comparator's rail, flipped to its bottom edge
stack 150.0 [expr {$cy - 1.0}] 3 5
vline m5 150.0 [expr {$y_vdd_bus - 0.4}] [expr {$cy - 0.8}] 0.8
vline m3 150.0 [expr {$cy - 1.2}] [expr {$cy + 0.5}] 0.6

# Top plate and replica
# top climbs on metal4 from the reset switch to the DAC's exit, where it
# rises to TopMetal1, and runs east on metal3 into the comparator's inn.
# replica climbs 3 um and runs east on metal4 onto the comparator's inp riser.
# vss lies beside both on their own metal and over and under them.
vline m4 $x_top [expr {$sampler_top - 0.5}] [expr {$y_exit + 0.15}]
rect m4 [expr {$x_top - 0.15}] [expr {$y_exit - 0.15}] [expr {$x_top + 0.75}] [expr {$y_exit + 0.15}]
via 3 [expr {$x_top + 0.6}] $y_exit 0.2 0.2 - -
via 4 [expr {$x_top + 0.6}] $y_exit 0.2 0.2 - -
rect m5 [expr {$x_top + 0.4}] [expr {$y_exit - 0.32}] [expr {$x_top + 1.62}] [expr {$y_exit + 0.32}]
via 5 [expr {$x_top + 1.3}] $y_exit 0.64 0.64 - -
rect m6 [expr {$x_top}] [expr {$y_exit - 0.82}] [expr {$x_top + 2.0}] [expr {$y_exit + 0.82}]
hline m3 [expr {$x_top + 0.4}] [expr {$cx + 0.6}] $y_exit
set y_replica [expr {$sampler_top + 2.8}]
vline m4 $x_replica [expr {$sampler_top - 0.5}] [expr {$y_replica + 0.15}]
hline m4 [expr {$x_replica - 0.15}] [expr {$x_inp + 0.2}] $y_replica

# vss around them: the sampler's shield risers at its top edge run on up
set shield_west [expr {$sx + 70.99}]
set shield_middle [expr {$sx + 73.65}]
set shield_east [expr {$sx + 76.31}]
set y_below [expr {$y_replica - 0.7}]
set y_above [expr {$y_replica + 0.8}]
vline m4 $shield_west [expr {$sampler_top - 0.5}] [expr {$y_exit + 0.15}]
vline m4 $shield_middle [expr {$sampler_top - 0.5}] [expr {$y_exit - 0.6}]
vline m4 $shield_east [expr {$sampler_top - 0.5}] [expr {$y_below + 0.15}]
# under and over top's climb, tied to the west riser below the DAC's metal5
set y_tie [expr {$sampler_top + 1.2}]
vline m3 $x_top [expr {$sampler_top + 0.2}] [expr {$y_exit - 0.45}] 0.5
vline m5 $x_top [expr {$sampler_top + 0.2}] [expr {$y_exit - 0.6}] 0.3
via 3 $shield_west $y_tie 0.2 0.2 - -
via 4 $shield_west $y_tie 0.2 0.2 - -
hline m3 [expr {$shield_west - 0.2}] $x_top $y_tie 0.4
hline m5 [expr {$shield_west - 0.2}] $x_top $y_tie 0.4
# under and over replica's climb, joined to the strips along its run
rect m3 [expr {$x_replica - 0.25}] [expr {$sampler_top + 0.2}] [expr {$x_replica + 0.8}] [expr {$y_replica + 0.3}]
rect m5 [expr {$x_replica - 0.25}] [expr {$sampler_top + 0.2}] [expr {$x_replica + 0.8}] [expr {$y_replica + 0.3}]
hline m4 [expr {$shield_east - 0.15}] [expr {$cx - 0.4}] $y_below
hline m4 [expr {$shield_middle - 0.15}] [expr {$cx - 0.4}] $y_above
# under and over replica's run, and beside, under and over top's
set x_east [expr {$cx - 0.4}]
rect m3 [expr {$x_replica + 0.4}] [expr {$y_replica - 0.3}] $x_east [expr {$y_replica + 0.3}]
rect m5 [expr {$x_replica + 0.4}] [expr {$y_replica - 0.3}] $x_east [expr {$y_replica + 0.3}]
foreach x [list $shield_east [expr {$x_east - 0.3}]] {
    via 3 $x $y_below 0.2 0.2 - -
    pad m3 $x $y_below
}
rect m3 [expr {$shield_east - 0.2}] [expr {$y_below - 0.2}] [expr {$shield_east + 0.2}] [expr {$y_replica - 0.3}]
rect m3 [expr {$x_east - 0.5}] [expr {$y_below - 0.2}] [expr {$x_east - 0.1}] [expr {$y_replica - 0.3}]
foreach x [list [expr {$x_replica + 0.6}] [expr {$x_east - 0.3}]] {
    via 4 $x $y_above 0.2 0.2 - -
    pad m5 $x $y_above
}
rect m5 [expr {$x_replica + 0.4}] [expr {$y_replica + 0.3}] [expr {$x_replica + 0.8}] [expr {$y_above + 0.2}]
rect m5 [expr {$x_east - 0.5}] [expr {$y_replica + 0.3}] [expr {$x_east - 0.1}] [expr {$y_above + 0.2}]
set x0 [expr {$x_top + 2.3}]
hline m3 $x0 $x_east [expr {$y_exit - 0.55}]
hline m3 $x0 $x_east [expr {$y_exit + 0.55}]
rect m2 $x0 [expr {$y_exit - 0.7}] $x_east [expr {$y_exit + 0.7}]
rect m4 $x0 [expr {$y_exit - 0.7}] [expr {$x_east - 0.4}] [expr {$y_exit + 0.7}]
foreach x [list $x0 [expr {$x_east - 0.3}]] {
    foreach s {-1 1} {
        set y [expr {$y_exit + $s * 0.55}]
        via 2 [expr {$x + 0.2}] $y 0.2 0.2 - -
    }
}
via 3 [expr {$x0 + 0.2}] [expr {$y_exit - 0.55}] 0.2 0.2 - -
via 3 [expr {$x0 + 0.2}] [expr {$y_exit + 0.55}] 0.2 0.2 - -
vline m4 [expr {$x0 + 0.2}] $y_above [expr {$y_exit - 0.55}] 0.3

# Names of the top plate and the replica on their routes, so that an
# extraction keeps them where LVS cannot match the nets, as under a planted
# fault in a block
rect m3 [expr {$x_top + 1.0}] [expr {$y_exit - 0.1}] [expr {$x_top + 1.3}] [expr {$y_exit + 0.1}]
label top c m3
rect m4 [expr {$x_replica + 1.0}] [expr {$y_replica - 0.1}] [expr {$x_replica + 1.3}] [expr {$y_replica + 0.1}]
label replica c m4

gds write $env(LAYOUT_GDS)
if {[info exists env(LAYOUT_LEF)]} { lef write $env(LAYOUT_LEF) -hide }
quit -noprompt
