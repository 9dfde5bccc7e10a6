# Mux layout from the kit's Magic generators, wired at stated places in um.
# Magic runs it with the kit's rc file and writes the GDS that LAYOUT_GDS names.

set cell mux
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# vias onto strips that a wire of their own joins
proc land {name strips y} {
    foreach i $strips { via 2 [sx $name $i] $y 0.2 0.2 - - }
}

# Heights
# Substrate tap under the vss rail, NMOS with their gates on top, the select
# line, the vin bus and the PMOS gates between the rows, PMOS, and the n-well
# tap under the vdd rail at the top edge.
set height 9.3
set y_vss 1.0
set y_ngate 4.4
set y_vin 5.4
set y_pgate 6.4
set y_pstrap 7.2
set y_vdd 8.5
set pitch 10.0
set left 1.5
set right [expr {$left + 3 * $pitch + 8.5}]

# One path
# NMOS row: the select inverter, the outer gate from the input to the middle
# node, the inner gate from the middle node to vin. PMOS row: the inverter,
# the outer gate, the clamp from the middle node to vdd, the inner gate. The
# clamp sits between the two PMOS halves, so the middle node's strap runs
# through it. Risers on metal4: select_b at the left, then the input, the
# middle node, sel up to the top edge and vin at the right.
proc path {k x} {
    global y_vss y_ngate y_vin y_pgate y_pstrap y_vdd height
    mos XMI${k}N $x $y_ngate nmos top 0.5 0.13 1
    mos XMA${k}N [expr {$x + 3.0}] $y_ngate nmos top 2.5 0.5 4
    mos XMB${k}N [expr {$x + 6.6}] $y_ngate nmos top 2 0.13 3
    mos XMI${k}P $x $y_pgate pmos bottom 1 0.13 1
    mos XMA${k}P [expr {$x + 1.8}] $y_pgate pmos bottom 1 0.13 1
    mos XMC$k [expr {$x + 3.4}] $y_pgate pmos bottom 0.5 0.13 1
    mos XMB${k}P [expr {$x + 4.8}] $y_pgate pmos bottom 0.15 0.13 1
    join_pads XMB${k}N

    # sel on metal2 along the upper half of the NMOS pads, clear of the outer
    # gate's strips, and up to the inverter's and the clamp's PMOS gates
    rect m2 [expr {$x - 0.1}] [expr {$y_ngate - 0.03}] [expr {[gx XMB${k}N 2] + 0.1}] [expr {$y_ngate + 0.27}]
    foreach xg [list $x [gx XMC$k 0]] {
        rect m2 [expr {$xg - 0.1}] $y_ngate [expr {$xg + 0.1}] $y_pgate
    }
    set xs [expr {$x + 6.0}]
    stack $xs [expr {$y_ngate + 0.12}]
    riser $xs [expr {$y_ngate - 0.13}] $height
    label_port sel$k m4 [expr {$xs - 0.15}] [expr {$height - 0.8}] [expr {$xs + 0.15}] $height

    # select_b from the inverter to the PMOS halves' gates on metal3
    set xb [expr {$x - 0.8}]
    strap XMI${k}N {0} [sy XMI${k}N] $xb
    strap XMI${k}P {0} $y_pstrap $xb
    to_rail XMI${k}N {1} $y_vss
    to_rail XMI${k}P {1} $y_vdd
    riser $xb [expr {[sy XMI${k}N] - 0.15}] [expr {$y_pstrap + 0.15}]
    foreach y [list [sy XMI${k}N] $y_pstrap $y_pgate] { via 3 $xb $y 0.2 0.2 - - }
    foreach name [list XMA${k}P XMB${k}P] {
        set xg [gx $name 0]
        rect m2 [expr {$xg - 0.25}] [expr {$y_pgate - 0.145}] [expr {$xg + 0.25}] [expr {$y_pgate + 0.145}]
        via 2 $xg $y_pgate 0.2 0.2 - -
    }
    rect m3 [expr {$xb - 0.15}] [expr {$y_pgate - 0.15}] [expr {[gx XMB${k}P 0] + 0.15}] [expr {$y_pgate + 0.15}]

    # input from the bottom edge
    set xi [expr {$x + 0.75}]
    set y_in [expr {$y_ngate - 2.2}]
    strap XMA${k}N {0 2 4} $y_in $xi
    strap XMA${k}P {0} $y_pstrap $xi
    foreach y [list $y_in $y_pstrap] { via 3 $xi $y 0.2 0.2 - - }
    riser $xi 0 [expr {$y_pstrap + 0.15}]
    label_port in$k m4 [expr {$xi - 0.15}] 0 [expr {$xi + 0.15}] 0.8

    # middle node
    set xm [expr {$x + 4.3}]
    set y_middle [expr {$y_ngate - 0.8}]
    land XMA${k}N {1 3} $y_middle
    land XMB${k}N {0 2} $y_middle
    rect m3 [expr {[sx XMA${k}N 1] - 0.1}] [expr {$y_middle - 0.15}] [expr {[sx XMB${k}N 2] + 0.1}] [expr {$y_middle + 0.15}]
    land XMA${k}P {1} $y_pstrap
    land XMC$k {0} $y_pstrap
    land XMB${k}P {0} $y_pstrap
    rect m3 [expr {[sx XMA${k}P 1] - 0.1}] [expr {$y_pstrap - 0.15}] [expr {[sx XMB${k}P 0] + 0.1}] [expr {$y_pstrap + 0.15}]
    to_rail XMC$k {1} $y_vdd
    foreach y [list $y_middle $y_pstrap] { via 3 $xm $y 0.2 0.2 - - }
    riser $xm [expr {$y_middle - 0.15}] [expr {$y_pstrap + 0.15}]

    # vin on the right
    set xv [expr {$x + 8.1}]
    set y_out [expr {$y_ngate - 1.5}]
    strap XMB${k}N {1 3} $y_out $xv
    strap XMB${k}P {1} $y_pstrap $xv
    foreach y [list $y_out $y_vin $y_pstrap] { via 3 $xv $y 0.2 0.2 - - }
    riser $xv [expr {$y_out - 0.15}] [expr {$y_pstrap + 0.15}]

    lappend ::tap_x [expr {$x + 2.0}] [expr {$x + 6.0}]
}

# Four identical paths in a row
for {set k 0} {$k < 4} {incr k} {
    path $k [expr {$left + $k * $pitch}]
}

# vin bus out to the right edge
rect m3 [expr {$left + 8.1 - 0.15}] [expr {$y_vin - 0.3}] $right [expr {$y_vin + 0.3}]
label_port vin m3 [expr {$right - 1.0}] [expr {$y_vin - 0.3}] $right [expr {$y_vin + 0.3}]

# Supply rails, taps and the row's n-well
rect m3 0.2 [expr {$y_vss - 0.4}] $right [expr {$y_vss + 0.4}]
rect m3 0.2 [expr {$y_vdd - 0.4}] $right [expr {$y_vdd + 0.4}]
label_port vss m3 0.2 [expr {$y_vss - 0.4}] 1.2 [expr {$y_vss + 0.4}]
label_port vdd m3 0.2 [expr {$y_vdd - 0.4}] 1.2 [expr {$y_vdd + 0.4}]
tap p 0.5 [expr {$y_vss - 0.15}] [expr {$right - 0.3}] [expr {$y_vss + 0.15}]
tap n 0.5 [expr {$y_vdd - 0.15}] [expr {$right - 0.3}] [expr {$y_vdd + 0.15}]
rect nwell 0.1 [expr {$y_pgate - 0.45}] [expr {$right + 0.1}] [expr {$height - 0.1}]
foreach x $tap_x {
    tap_via $x $y_vss
    tap_via $x $y_vdd
}

gds write $env(LAYOUT_GDS)
quit -noprompt
