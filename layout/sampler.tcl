# Sampler layout from the kit's Magic generators, wired at stated places in um.
# Magic runs it with the kit's rc file and writes the GDS that LAYOUT_GDS names.

set cell sampler
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# Heights
# The rows sit at the top: vss rail and substrate tap, NMOS with their gates
# on top, the gate lines and the vin bus between the rows, PMOS with their
# gates below, then the n-well tap under the vdd rail at the top edge. The
# reset switches sit in the band below the rows, beside the replica cap.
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

# Top-plate reset and replica switch
# In one row in one orientation, gates along the bottom: a dummy, the reset
# switch of two fingers with top in the middle, the replica's switch with
# vcm on its left, and a dummy. The dummies have every terminal on vss.
set y_reset 4.0
set x_reset 31.0
mos dummy_left $x_reset $y_reset nmos bottom 2 0.5 1
mos XMRT [expr {$x_reset + 2.22}] $y_reset nmos bottom 2 0.5 2
mos XMRR [expr {$x_reset + 4.44}] $y_reset nmos bottom 1.86 0.5 1
mos dummy_right [expr {$x_reset + 6.22}] $y_reset nmos bottom 1.86 0.5 1
set y_vcm 5.6
set y_plate 4.8
strap XMRT {0 2} $y_vcm
strap XMRR {0} $y_vcm
rect m3 [expr {[sx XMRT 0] - 0.1}] [expr {$y_vcm - 0.15}] [expr {[sx XMRR 0] + 0.1}] [expr {$y_vcm + 0.15}]
strap XMRT {1} $y_plate
strap XMRR {1} $y_plate
# reset_top on metal2 along the lower half of both switches' pads, clear of
# the strips, then on metal3 out to the left edge. A riser to the bottom edge
# beside top's coupled 0.23 fF more into top and moved the pedestal by
# 0.09 mV; one 4 um away still added 0.02 fF.
set x [expr {[gx XMRT 0] - 0.75}]
set y [expr {$y_reset - 0.12}]
rect m2 [expr {$x - 0.15}] [expr {$y_reset - 0.27}] [expr {[gx XMRR 0] + 0.1}] [expr {$y_reset + 0.03}]
via 2 $x $y 0.2 0.2 - -
rect m3 0 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
label_port reset_top m3 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
# top and vcm down to the bottom edge
set x [sx XMRT 1]
via 3 $x $y_plate 0.2 0.2 - -
riser $x 0 [expr {$y_plate + 0.15}]
label_port top m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
set x [sx XMRR 0]
via 3 $x $y_vcm 0.2 0.2 - -
riser $x 0 [expr {$y_vcm + 0.15}]
label_port vcm m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
# dummies: strips and gate pad joined on metal2, then down to vss
set y_low 2.0
foreach name {dummy_left dummy_right} {
    rect m2 [expr {[sx $name 0] - 0.1}] [expr {$y_reset - 0.145}] [expr {[sx $name 1] + 0.1}] [expr {[strip_end $name bottom] + 0.3}]
    set x [sx $name 0]
    rect m2 [expr {$x - 0.1}] [expr {$y_low - 0.15}] [expr {$x + 0.1}] $y_reset
    via 2 $x $y_low 0.2 0.2 - -
}
# substrate tap and vss line under the switches, up to the rows' vss rail
set low_left [expr {$x_reset - 1.6}]
tap p [expr {$x_reset - 1.0}] [expr {$y_low - 0.15}] [expr {$x_reset + 7.2}] [expr {$y_low + 0.15}]
foreach x [list [expr {$x_reset + 1.1}] [expr {$x_reset + 5.0}] [expr {$x_reset + 7.0}]] { tap_via $x $y_low }
set x [expr {$low_left + 0.3}]
via 3 $x $y_low 0.3 0.6
via 3 $x $y_vss 0.3 0.6
riser $x [expr {$y_low - 0.4}] [expr {$y_vss + 0.4}]

# Replica cap
# Its bottom plate (Metal5) is vss, taken down at its lower left. The top
# plate (TopMetal1) leaves on a tab to a Metal5 island left of the plate, and
# metal4 takes it to the switch and the bottom edge.
set cx [expr {$row_right + 14.4}]
set cy 13.8
device $cx $cy cap_cmim w 25.8 l 25.8
set plate_left [expr {$cx - 13.5}]
rect m3 $low_left [expr {$y_low - 0.4}] [expr {$plate_left + 0.6}] [expr {$y_low + 0.4}]
foreach y {1.0 1.6 2.2 2.8} {
    via 4 [expr {$plate_left + 0.3}] $y 0.2 0.2 - -
}
rect m4 [expr {$plate_left + 0.05}] 0.7 [expr {$plate_left + 0.55}] 3.1
via 3 [expr {$plate_left + 0.3}] $y_low 0.2 0.6 - -
set island_right [expr {$plate_left - 0.6}]
set island_left [expr {$island_right - 1.64}]
set island_bottom 4.0
rect m5 $island_left $island_bottom $island_right [expr {$island_bottom + 1.64}]
rect m6 $island_left $island_bottom [expr {$cx - 12.2}] [expr {$island_bottom + 1.64}]
set x [expr {($island_left + $island_right) / 2.0}]
via 5 $x [expr {$island_bottom + 0.82}] 0.64 0.64 - -
via 4 $x $y_plate 0.6 0.2 - -
rect m4 [expr {[sx XMRR 1] - 0.15}] [expr {$y_plate - 0.15}] [expr {$x + 0.35}] [expr {$y_plate + 0.15}]
via 3 [sx XMRR 1] $y_plate 0.2 0.2 - -
riser $x 0 [expr {$y_plate + 0.15}]
label_port replica m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8

gds write $env(LAYOUT_GDS)
quit -noprompt
