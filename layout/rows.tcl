# Rows of MOS with their gate pads along one side, for the sampler and the mux.

# A MOS with its gate pads in one row at height ypad, on the side that faces
# ypad. Fingers of 0.15 um have 0.3 um contact heads, which move the pads.
# Fingers under 0.9 um are too short for the generator's own vias, which then
# crowd the gate pads: their strips reach out on metal1 away from the pads and
# take their vias there, and each gate pad gets its own.
proc mos {name x ypad type side w l nf} {
    set top [expr {$side eq "top"}]
    set lead [expr {$w < 0.3 ? 0.235 : $w / 2.0 + 0.125}]
    set y [expr {$top ? $ypad - $lead : $ypad + $lead}]
    set short [expr {$w < 0.9}]
    set vias [expr {$short ? 0 : 100}]
    device $x $y sg13_lv_$type w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] \
        viasrc $vias viadrn $vias viagate $vias
    set pitch [expr {$w < 0.3 ? 0.57 : $l + 0.38}]
    set reach [expr {0.22 + max($w, 0.3) / 2.0}]
    set away [expr {$top ? -1 : 1}]
    set centre [expr {$ypad + $away * $reach}]
    set half [expr {max($w / 2.0 - 0.135, 0.145)}]
    if {$short} {
        set centre [expr {$centre + $away * 0.45}]
        set half 0.38
    }
    set ::dev($name) [list $x $ypad $pitch $nf $centre $half $short]
    if {!$short} return
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [sx $name $i]
        set inner [expr {$centre - $away * 0.53}]
        set outer [expr {$centre + $away * 0.15}]
        rect m1 [expr {$xs - 0.13}] [expr {min($inner, $outer)}] [expr {$xs + 0.13}] [expr {max($inner, $outer)}]
        via 1 $xs $centre 0.2 0.2 - -
        rect m2 [expr {$xs - 0.1}] [expr {$centre - $half}] [expr {$xs + 0.1}] [expr {$centre + $half}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [gx $name $k]
        set wide [expr {max(0.3, $l / 2.0)}]
        rect m1 [expr {$xg - $wide}] [expr {$ypad - 0.105}] [expr {$xg + $wide}] [expr {$ypad + 0.105}]
        via 1 $xg $ypad 0.2 0.2 - -
        rect m2 [expr {$xg - 0.1}] [expr {$ypad - 0.145}] [expr {$xg + 0.1}] [expr {$ypad + 0.145}]
    }
}
proc sx {name i} {
    lassign $::dev($name) x ypad pitch nf
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}
proc gx {name k} {
    lassign $::dev($name) x ypad pitch nf
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
}
proc sy {name {f 0}} {
    lassign $::dev($name) x ypad pitch nf centre half short
    if {$short} { return $centre }
    return [expr {$centre + $f * $half}]
}
proc strip_end {name side} {
    lassign $::dev($name) x ypad pitch nf centre half
    return [expr {$side eq "top" ? $centre + $half : $centre - $half}]
}
# strips joined on metal3 at height y, the strap running on to x if given
proc strap {name strips y {x ""}} {
    set xs {}
    foreach i $strips {
        lappend xs [sx $name $i]
        via 2 [sx $name $i] $y 0.2 0.2 - -
    }
    if {$x ne ""} { lappend xs $x }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    set grow [expr {max(0, (0.5 - ($x1 - $x0)) / 2.0)}]
    rect m3 [expr {$x0 - $grow}] [expr {$y - 0.15}] [expr {$x1 + $grow}] [expr {$y + 0.15}]
}
# gate pads of a multi-finger device joined on metal1 and metal2
proc join_pads {name} {
    lassign $::dev($name) x ypad pitch nf
    if {$nf < 2} return
    rect m1 [expr {[gx $name 0] - 0.215}] [expr {$ypad - 0.105}] [expr {[gx $name [expr {$nf - 1}]] + 0.215}] [expr {$ypad + 0.105}]
    rect m2 [expr {[gx $name 0] - 0.1}] [expr {$ypad - 0.145}] [expr {[gx $name [expr {$nf - 1}]] + 0.1}] [expr {$ypad + 0.145}]
}
# strips run on metal2 to a rail at height y
proc to_rail {name strips y} {
    foreach i $strips {
        set x [sx $name $i]
        if {$y < [sy $name]} {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [strip_end $name bottom]
        } else {
            rect m2 [expr {$x - 0.1}] [strip_end $name top] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        via 2 $x $y 0.2 0.2 - -
    }
}
proc riser {x y0 y1} { rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }
# metal2 up to metal4
proc stack {x y} {
    via 2 $x $y 0.2 0.2 - -
    via 3 $x $y 0.2 0.2 - v
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}
# substrate or n-well tap strip, its metal1 reaching 0.05 um past the ends
proc tap {type x0 y0 x1 y1} {
    rect ${type}sc $x0 $y0 $x1 $y1
    box values [expr {$x0 - 0.07}]um [expr {$y0 - 0.07}]um [expr {$x1 + 0.07}]um [expr {$y1 + 0.07}]um
    paint ${type}sd
    rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
}
# tap metal1 up to a metal3 rail over it
proc tap_via {x y} {
    via 1 $x $y 0.2 0.2 - -
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 2 $x $y 0.2 0.2 - -
}
