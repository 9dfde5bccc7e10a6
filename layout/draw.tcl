# Drawing procs of the block scripts, in um. Each script names its cell in
# ::cell before it sources this file.

load $::cell -force
box values 0 0 0 0

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# A via of the given size centred on (x, y). The metals below and above reach
# 0.05 um past it along a vertical wire, or along a horizontal one with "h",
# and 0.005 um across; "-" leaves that metal as it is.
proc via {n x y {w 0.2} {h 0.2} {below v} {above v}} {
    foreach metal [list m$n m[expr {$n + 1}]] along [list $below $above] {
        if {$along eq "-"} continue
        set mx [expr {$along eq "h" ? 0.05 : 0.005}]
        set my [expr {$along eq "h" ? 0.005 : 0.05}]
        rect $metal [expr {$x - $w / 2.0 - $mx}] [expr {$y - $h / 2.0 - $my}] \
            [expr {$x + $w / 2.0 + $mx}] [expr {$y + $h / 2.0 + $my}]
    }
    rect via$n [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A cell placed with its own origin at (x, y), turned by Magic's orient:
# 0, 90, 180 and 270 turn it clockwise, v flips it top to bottom and h
# left to right.
proc place {child x y {orient 0}} {
    load $::cell
    box values 0 0 0 0
    getcell $child $orient child 0 0 parent ${x}um ${y}um
}

proc device {x y generator args} {
    place [magic::gencell_makecell sg13g2::$generator {*}$args] $x $y
}

proc label_port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
