namespace eval draw {}

proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Square of a layer or contact centred on x y
proc draw::pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A cell placed with its own origin at x y, named as in the schematic
proc draw::place {cell x y name {orient 0}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um $orient
    identify $name
}

# Via1 with metal1 and metal2 pads, centred on x y
proc draw::via1 {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw::via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap bar (psubdiff or nsubdiff) with local interconnect on top
proc draw::tap {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect ${kind}cont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect ${kind}cont [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Label on a layer, made a port when an index is given
proc draw::label {name layer x1 y1 x2 y2 {port 0}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::label $name FreeSans 0.2um 0 0 0 c $layer
    if {$port > 0} { port make $port }
}

# An empty cell to draw in. load reads a CELL.mag left in the working folder by an earlier run,
# so whatever it brings is deleted first.
proc draw::fresh {cell} {
    load $cell -force
    box -1000um -1000um 1000um 1000um
    select area
    delete
}
