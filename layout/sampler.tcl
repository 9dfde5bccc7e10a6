# Sampler layout from the kit's Magic generators, wired at stated places in um.
# Magic runs it with the kit's rc file and writes the GDS that LAYOUT_GDS names.

set cell sampler
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# Heights
# The rows sit at the top: vss rail and substrate tap, NMOS with their gates
# on top, the gate lines and the vin bus between the rows, PMOS with their
# gates below, then the n-well tap under the vdd rail at the top edge. The
# band under the rows is left free for the mux, which the channel places
# there. The replica cap and then the reset switches follow the rows east.
set height 27.6
set y_vdd 26.9
set y_pgate 21.0
set y_vin 20.0
set y_ngate 19.0
set y_vss 13.3

# Sampling gates
# One column a bit, in the order of the DAC's bottom-plate ports along the
# top edge. Each column holds its PMOS over its NMOS, the bit's route on
# metal4 at the column's left and its vin riser at the right.
set bits {
    bot7 4.8 4
    bot6 4.8 2
    bot5 4.8 1
    bot4 2.4 1
    bot3 1.2 1
    bot2 0.6 1
    bot1 0.3 1
    bot0 0.15 1
    botd0 0.15 1
    botd1 0.15 1
}
set x 0.8
set previous 0
foreach {bit w nf} $bits {
    set reach [expr {$nf == 4 ? 1.6 : ($nf == 2 ? 1.1 : 0.75)}]
    set x [expr {$x + $previous + $reach + 0.9}]
    set previous $reach
    mos ${bit}n $x $y_ngate nmos top $w 0.13 $nf
    mos ${bit}p $x $y_pgate pmos bottom $w 0.13 $nf
    set left [expr {$x - $reach}]
    set right [expr {$x + $reach}]
    set plate {}
    set input {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} { lappend plate $i } else { lappend input $i }
    }
    foreach side {n p} {
        set name $bit$side
        join_pads $name
        set f [expr {$nf == 1 ? 0 : 0.5}]
        set sign [expr {$side eq "n" ? 1 : -1}]
        set yplate($side) [sy $name [expr {$sign * $f}]]
        set yinput($side) [sy $name [expr {-$sign * $f}]]
        strap $name $plate $yplate($side) $left
        strap $name $input $yinput($side) $right
        via 3 $left $yplate($side) 0.2 0.2 - -
        via 3 $right $yinput($side) 0.2 0.2 - -
    }
    riser $left [expr {$yplate(n) - 0.15}] $height
    riser $right [expr {$yinput(n) - 0.15}] [expr {$yinput(p) + 0.15}]
    via 3 $right $y_vin 0.2 0.2 - -
    label_port $bit m4 [expr {$left - 0.15}] [expr {$height - 0.8}] [expr {$left + 0.15}] $height
    set first($bit) $left
    set last_input $right
    lappend tap_x [expr {$left - 0.45}]
}
# vin bus
rect m3 0.3 [expr {$y_vin - 0.3}] [expr {$last_input + 0.15}] [expr {$y_vin + 0.3}]
label_port vin m3 0.3 [expr {$y_vin - 0.3}] 1.3 [expr {$y_vin + 0.3}]

# Gate drivers and interlock NOR
# Five columns, each an NMOS under a PMOS with their gates joined on metal2
# at x_gate: the sample driver, the sample_p driver, the NOR's dac_enable and
# track_b halves, and the track inverter.
set columns {
    sample 0 {XMS2N 3 0.13 2 0.255} {XMS2P 3 0.13 4 0.765}
    sample_p 3.1 {XMS1N 2 0.13 1 0} {XMS1P 2 0.13 2 0.255}
    enable 5.8 {XMG2N 2 0.13 1 0} {XMG2P 0.5 1 1 0}
    track_b 8.3 {XMG1N 2 0.13 1 0} {XMG1P 0.5 1 1 0}
    track 10.3 {XMT1N 0.5 0.13 1 0} {XMT1P 1 0.13 1 0}
}
set logic_left [expr {$last_input + 1.9}]
foreach {column offset n p} $columns {
    set x_gate [expr {$logic_left + $offset}]
    lappend tap_x [expr {$x_gate - 0.6}]
    lassign $n name w l nf shift
    mos $name [expr {$x_gate + $shift}] $y_ngate nmos top $w $l $nf
    join_pads $name
    lassign $p name w l nf shift
    mos $name [expr {$x_gate + $shift}] $y_pgate pmos bottom $w $l $nf
    join_pads $name
    rect m2 [expr {$x_gate - 0.1}] $y_ngate [expr {$x_gate + 0.1}] $y_pgate
    set gate($column) $x_gate
}
set track_1 19.7
set track_2 20.3

# sample: the driver's output on the left, into the NMOS gate line
set x [expr {$gate(sample) - 1.0}]
strap XMS2N {0 2} [sy XMS2N] $x
strap XMS2P {0 2 4} [sy XMS2P] $x
to_rail XMS2N {1} $y_vss
to_rail XMS2P {1 3} $y_vdd
riser $x [expr {[sy XMS2N] - 0.15}] [expr {[sy XMS2P] + 0.15}]
foreach y [list [sy XMS2N] [sy XMS2P]] { via 3 $x $y 0.2 0.2 - - }
rect m2 [expr {$first(bot7) - 0.6}] [expr {$y_ngate - 0.145}] [expr {$x + 0.15}] [expr {$y_ngate + 0.145}]
stack $x $y_ngate

# sample_p: the driver's output on the left, into the PMOS gate line, which
# also holds the sample driver's gates
set x [expr {$gate(sample_p) - 1.0}]
strap XMS1N {0} [sy XMS1N] $x
strap XMS1P {0 2} [sy XMS1P] $x
to_rail XMS1N {1} $y_vss
to_rail XMS1P {1} $y_vdd
riser $x [expr {[sy XMS1N] - 0.15}] [expr {[sy XMS1P] + 0.15}]
foreach y [list [sy XMS1N] [sy XMS1P]] { via 3 $x $y 0.2 0.2 - - }
rect m2 [expr {$first(bot7) - 0.6}] [expr {$y_pgate - 0.145}] [expr {$x + 0.15}] [expr {$y_pgate + 0.145}]
stack $x $y_pgate
box values [expr {$first(bot7) - 0.6}]um [expr {$y_pgate - 0.145}]um [expr {$first(bot7) + 0.4}]um [expr {$y_pgate + 0.145}]um
label sample_p c m2

# NOR: both NMOS drain sample_n1 on one strap; the PMOS in series through
# nor_stack on another, vdd on the track_b half
set x [expr {$gate(enable) - 1.1}]
strap XMG2N {0} [sy XMG2N] $x
strap XMG1N {0} [sy XMG2N]
rect m3 [expr {[sx XMG2N 0] - 0.1}] [expr {[sy XMG2N] - 0.15}] [expr {[sx XMG1N 0] + 0.1}] [expr {[sy XMG2N] + 0.15}]
to_rail XMG2N {1} $y_vss
to_rail XMG1N {1} $y_vss
strap XMG2P {0} [sy XMG2P] $x
strap XMG2P {1} [sy XMG2P]
strap XMG1P {0} [sy XMG2P]
rect m3 [expr {[sx XMG2P 1] - 0.1}] [expr {[sy XMG2P] - 0.15}] [expr {[sx XMG1P 0] + 0.1}] [expr {[sy XMG2P] + 0.15}]
to_rail XMG1P {1} $y_vdd
riser $x [expr {[sy XMG2N] - 0.15}] [expr {[sy XMG2P] + 0.15}]
foreach y [list [sy XMG2N] [sy XMG2P]] { via 3 $x $y 0.2 0.2 - - }
# sample_n1 to the sample_p driver's gates
via 3 $x $track_1 0.2 0.2 - -
rect m3 [expr {$gate(sample_p) - 0.15}] [expr {$track_1 - 0.15}] [expr {$x + 0.15}] [expr {$track_1 + 0.15}]
via 2 $gate(sample_p) $track_1 0.2 0.2 - -

# track inverter, its output on the left to the NOR's track_b half
set x [expr {$gate(track) - 0.8}]
strap XMT1N {0} [sy XMT1N] $x
strap XMT1P {0} [sy XMT1P] $x
to_rail XMT1N {1} $y_vss
to_rail XMT1P {1} $y_vdd
riser $x [expr {[sy XMT1N] - 0.15}] [expr {[sy XMT1P] + 0.15}]
foreach y [list [sy XMT1N] [sy XMT1P]] { via 3 $x $y 0.2 0.2 - - }
via 3 $x $track_1 0.2 0.2 - -
rect m3 [expr {$gate(track_b) - 0.15}] [expr {$track_1 - 0.15}] [expr {$x + 0.15}] [expr {$track_1 + 0.15}]
via 2 $gate(track_b) $track_1 0.2 0.2 - -

# dac_enable and track from the top edge
foreach {port column reach} {dac_enable enable 1.1 track track 0.8} {
    set x [expr {$gate($column) + $reach}]
    via 2 $gate($column) $track_2 0.2 0.2 - -
    rect m3 [expr {$gate($column) - 0.15}] [expr {$track_2 - 0.15}] [expr {$x + 0.15}] [expr {$track_2 + 0.15}]
    via 3 $x $track_2 0.2 0.2 - -
    riser $x [expr {$track_2 - 0.15}] $height
    label_port $port m4 [expr {$x - 0.15}] [expr {$height - 0.8}] [expr {$x + 0.15}] $height
}

# Supply rails, taps and the row's n-well
set row_right [expr {$gate(track) + 1.1}]
rect m3 0.3 [expr {$y_vss - 0.4}] $row_right [expr {$y_vss + 0.4}]
rect m3 0.3 [expr {$y_vdd - 0.4}] $row_right [expr {$y_vdd + 0.4}]
label_port vss m3 0.3 [expr {$y_vss - 0.4}] 1.3 [expr {$y_vss + 0.4}]
label_port vdd m3 0.3 [expr {$y_vdd - 0.4}] 1.3 [expr {$y_vdd + 0.4}]
tap p 0.6 [expr {$y_vss - 0.15}] [expr {$row_right - 0.4}] [expr {$y_vss + 0.15}]
tap n 0.6 [expr {$y_vdd - 0.15}] [expr {$row_right - 0.4}] [expr {$y_vdd + 0.15}]
rect nwell 0.2 [expr {$y_pgate - 0.45}] [expr {$row_right + 0.1}] [expr {$y_vdd + 0.55}]
foreach x $tap_x {
    tap_via $x $y_vss
    tap_via $x $y_vdd
}

# vin down the east end of the rows
# The last column's vin riser climbs to metal5, which crosses the gate
# drivers to a riser at the rows' east end. That riser hangs down into the
# free band under the rows, where the channel sets the mux's vin riser
# against its foot.
set x_vin [expr {$row_right + 0.6}]
set y_vin_foot 7.5
via 4 $last_input $y_vin 0.2 0.2 - h
rect m5 [expr {$last_input - 0.15}] [expr {$y_vin - 0.15}] [expr {$x_vin + 0.15}] [expr {$y_vin + 0.15}]
via 4 $x_vin $y_vin 0.2 0.2 - h
riser $x_vin $y_vin_foot [expr {$y_vin + 0.15}]

# Replica cap
# Its bottom plate (Metal5) is vss, tied at its west edge to the rows' vss
# rail, and runs on east over the switches as their shield. The top plate
# (TopMetal1) leaves east on a tab over that shield to the replica switch.
set plate_left [expr {$x_vin + 0.9}]
set cx [expr {$plate_left + 13.5}]
set cy 13.8
device $cx $cy cap_cmim w 25.8 l 25.8
set x [expr {$plate_left + 0.3}]
rect m3 $row_right [expr {$y_vss - 0.4}] [expr {$x + 0.15}] [expr {$y_vss + 0.4}]
via 3 $x $y_vss 0.2 0.2 - -
rect m4 [expr {$x - 0.15}] [expr {$y_vss - 0.25}] [expr {$x + 0.15}] [expr {$y_vss + 0.25}]
via 4 $x $y_vss 0.2 0.2 - -

# Top-plate reset and replica switch
# In one row in one orientation, gates along the bottom: a dummy, the reset
# switch and the replica's switch, each two mirrored fingers with its plate
# in the middle, and a dummy. The dummies have every terminal on vss. Top and
# replica climb on metal4 to the top edge between vss risers, under the
# shield.
set y_reset 22.4
set d [expr {$cx + 14.6}]
mos dummy_left $d $y_reset nmos bottom 2 0.5 1
mos XMRT [expr {$d + 2.22}] $y_reset nmos bottom 2 0.5 2
mos XMRR [expr {$d + 4.88}] $y_reset nmos bottom 0.93 0.5 2
mos dummy_right [expr {$d + 7.1}] $y_reset nmos bottom 0.93 0.5 1
set y_plate [expr {$y_reset + 0.6}]
set y_vcm [expr {$y_reset + 1.6}]
# the replica switch's short strips reach up to the vcm strap on metal2
foreach i {0 2} {
    set x [sx XMRR $i]
    rect m2 [expr {$x - 0.1}] [strip_end XMRR top] [expr {$x + 0.1}] [expr {$y_vcm + 0.15}]
}
strap XMRT {1} $y_plate
strap XMRR {1} $y_plate
set x_vcm [expr {$d + 8.8}]
foreach i {0 2} { via 2 [sx XMRT $i] $y_vcm 0.2 0.2 - - }
foreach i {0 2} { via 2 [sx XMRR $i] $y_vcm 0.2 0.2 - - }
rect m3 [expr {[sx XMRT 0] - 0.1}] [expr {$y_vcm - 0.15}] [expr {$x_vcm + 0.15}] [expr {$y_vcm + 0.15}]
foreach {net name} {top XMRT replica XMRR} {
    set x [sx $name 1]
    via 3 $x $y_plate 0.2 0.2 - -
    riser $x [expr {$y_plate - 0.15}] $height
    label_port $net m4 [expr {$x - 0.15}] [expr {$height - 0.8}] [expr {$x + 0.15}] $height
}
set shields [list [expr {$d + 0.89}] [expr {$d + 3.55}] [expr {$d + 6.21}]]
foreach x $shields { riser $x [expr {$y_reset + 0.4}] $height }

# Shield over the switches, a hole left for the replica's tab
set x_end [expr {$d + 9.3}]
set y_tab [expr {$y_reset + 3.2}]
set y_low [expr {$y_reset - 1.0}]
set x_tab [sx XMRR 1]
set hole_left [expr {$x_tab - 0.82}]
set hole_right [expr {$x_tab + 0.82}]
set hole_bottom [expr {$y_tab - 1.21}]
set hole_top [expr {$y_tab + 1.21}]
set shield_bottom [expr {$y_low - 0.5}]
set shield_top [expr {$cy + 13.5}]
rect m5 [expr {$cx + 13.0}] $shield_bottom $hole_left $shield_top
rect m5 $hole_right $shield_bottom [expr {$x_end - 0.6}] $shield_top
rect m5 $hole_left $shield_bottom $hole_right $hole_bottom
rect m5 $hole_left $hole_top $hole_right $shield_top
foreach x $shields { via 4 $x [expr {$height - 0.6}] 0.2 0.2 - - }
# the replica's island, tab and vias
rect m5 [expr {$x_tab - 0.32}] [expr {$y_tab - 0.71}] [expr {$x_tab + 0.32}] [expr {$y_tab + 0.71}]
via 4 $x_tab [expr {$y_tab - 0.55}] 0.2 0.2 - -
via 5 $x_tab $y_tab 0.64 0.64 - -
rect m6 [expr {$cx + 12.2}] [expr {$y_tab - 0.82}] [expr {$x_tab + 0.75}] [expr {$y_tab + 0.82}]

# reset_top on metal2 along the lower half of both switches' pads, clear of
# the strips, then on metal3 west under the cap and up to the top edge at
# its west side, about 30 um from top. A riser beside top coupled 0.23 fF
# more into top and moved the pedestal by 0.09 mV.
set x [expr {[gx XMRT 0] - 0.75}]
set y [expr {$y_reset - 0.12}]
rect m2 [expr {$x - 0.15}] [expr {$y_reset - 0.27}] [expr {[gx XMRR 1] + 0.1}] [expr {$y_reset + 0.03}]
via 2 $x $y 0.2 0.2 - -
set x_rt [expr {$x_vin + 0.7}]
rect m3 [expr {$x_rt - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
via 3 $x_rt $y 0.2 0.2 - -
riser $x_rt [expr {$y - 0.15}] $height
label_port reset_top m4 [expr {$x_rt - 0.15}] [expr {$height - 0.8}] [expr {$x_rt + 0.15}] $height

# dummies: strips and gate pad joined on metal2, then down to the tap
foreach name {dummy_left dummy_right} {
    rect m2 [expr {[sx $name 0] - 0.1}] [expr {$y_reset - 0.145}] [expr {[sx $name 1] + 0.1}] [expr {[strip_end $name bottom] + 0.3}]
    set x [sx $name 0]
    rect m2 [expr {$x - 0.1}] [expr {$y_low - 0.15}] [expr {$x + 0.1}] $y_reset
    via 1 $x $y_low 0.2 0.2 - -
}
# substrate tap under the switches, up to the shield at both ends
tap p [expr {$d - 1.5}] [expr {$y_low - 0.15}] [expr {$d + 8.35}] [expr {$y_low + 0.15}]
foreach x [list [expr {$d - 1.2}] [expr {$d + 8.05}]] {
    tap_via $x $y_low
    rect m3 [expr {$x - 0.15}] [expr {$y_low - 0.25}] [expr {$x + 0.15}] [expr {$y_low + 0.25}]
    via 3 $x $y_low 0.2 0.2 - -
    rect m4 [expr {$x - 0.15}] [expr {$y_low - 0.25}] [expr {$x + 0.15}] [expr {$y_low + 0.25}]
    via 4 $x $y_low 0.2 0.2 - -
}

# vcm down the east end to the east edge
set y_vcm_port 3.0
via 3 $x_vcm $y_vcm 0.2 0.2 - -
riser $x_vcm [expr {$y_vcm_port - 0.15}] [expr {$y_vcm + 0.15}]
rect m4 $x_vcm [expr {$y_vcm_port - 0.15}] $x_end [expr {$y_vcm_port + 0.15}]
label_port vcm m4 [expr {$x_end - 0.8}] [expr {$y_vcm_port - 0.15}] $x_end [expr {$y_vcm_port + 0.15}]

gds write $env(LAYOUT_GDS)
quit -noprompt
