# Run from the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/core.tcl

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/int1.tcl
source $here/g2.tcl
source $here/g2bias.tcl

drc off
draw_int1
draw_g2
draw_g2bias

namespace eval core {}
interp alias {} core::rect {} draw::rect
interp alias {} core::pad {} draw::pad
interp alias {} core::place {} draw::place

# Centre of a labelled pin in a leaf, in um of the leaf
# In batch Magic findlabel needs a box in the cell first, and a missing label leaves it unmoved.
proc core::pin {cell name} {
    load $cell
    box -7 -7 -7 -7
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load core
    if {$x1 == -7 && $y2 == -7} { error "no label $name in $cell" }
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

proc core::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load core
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Route from a metal3 or metal2 pin: metal3 out to a metal4 jog at xturn, metal3 in to the other pin
proc core::route {from fromlayer to tolayer xturn} {
    lassign $from x1 y1
    lassign $to x2 y2
    foreach {x y layer} [list $x1 $y1 $fromlayer $x2 $y2 $tolayer] {
        if {$layer eq "metal2"} { pad via2 $x $y 0.4 }
        pad metal3 $x $y 0.4
    }
    rect metal3 [expr {min($x1, $xturn) - 0.2}] [expr {$y1 - 0.2}] [expr {max($x1, $xturn) + 0.2}] [expr {$y1 + 0.2}]
    rect metal3 [expr {min($x2, $xturn) - 0.2}] [expr {$y2 - 0.2}] [expr {max($x2, $xturn) + 0.2}] [expr {$y2 + 0.2}]
    if {abs($y1 - $y2) > 1e-6} {
        pad via3 $xturn $y1 0.4
        pad via3 $xturn $y2 0.4
        rect metal4 [expr {$xturn - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$xturn + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }
}

proc core::shift {point dx dy} {
    lassign $point x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc draw_core {} {
    draw::fresh core

    # PLACEMENT
    lassign [core::size int1] ix1 iy1 ix2 iy2
    lassign [core::size g2] gx1 gy1 gx2 gy2
    lassign [core::size g2bias] bx1 by1 bx2 by2
    set g2x [expr {$ix2 + 20.0 - $gx1}]
    set g2y [expr {-40.0 - ($gy1 + $gy2) / 2.0}]
    set biasx [expr {$ix2 + 20.0 - $bx1}]
    set biasy [expr {$g2y + $gy1 - 8.0 - $by2}]
    core::place int1 0 0 xint1
    core::place g2 $g2x $g2y xg2
    core::place g2bias $biasx $biasy xbias

    # INT1 TO G2
    set outp [core::pin int1 OUTP]
    set outn [core::pin int1 OUTN]
    set inp [core::shift [core::pin g2 INP] $g2x $g2y]
    set inn [core::shift [core::pin g2 INN] $g2x $g2y]
    core::route $outp metal3 $inp metal2 [expr {$ix2 + 7.0}]
    core::route $outn metal3 $inn metal2 [expr {$ix2 + 9.0}]

    # BIAS TO G2
    set vbn_g2 [core::shift [core::pin g2 VBN] $g2x $g2y]
    set vbn_bias [core::shift [core::pin g2bias VBN] $biasx $biasy]
    core::route $vbn_bias metal2 $vbn_g2 metal2 [lindex $vbn_g2 0]

    # SUPPLIES
    # The straps are reached near their left ends, clear of the VBN bridges that cross them.
    set vdd [core::pin int1 VDD]
    set vss [core::pin int1 VSS]
    set left [expr {$ix2 + 21.0}]
    set g2vdd [list $left [expr {[lindex [core::pin g2 VDD] 1] + $g2y}]]
    set g2vss [list $left [expr {[lindex [core::pin g2 VSS] 1] + $g2y}]]
    set biasvdd [list $left [expr {[lindex [core::pin g2bias VDD] 1] + $biasy}]]
    set biasvss [list $left [expr {[lindex [core::pin g2bias VSS] 1] + $biasy}]]
    core::route $vss metal3 $g2vss metal2 [expr {$ix2 + 1.5}]
    core::route $vss metal3 $biasvss metal2 [expr {$ix2 + 2.5}]
    core::route $vdd metal3 $g2vdd metal2 [expr {$ix2 + 4.0}]
    core::route $vdd metal3 $biasvdd metal2 [expr {$ix2 + 5.0}]

    # PORTS
    # int1's ports are the core's, apart from OUTP and OUTN, which are G2's outputs.
    set ports {VINP VINN VREFP VREFN VCM TM PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB OUTP OUTN VDD VSS}
    set index 1
    foreach net $ports {
        if {$net eq "OUTP" || $net eq "OUTN"} {
            lassign [core::shift [core::pin g2 $net] $g2x $g2y] x y
            set layer metal2
        } else {
            lassign [core::pin int1 $net] x y
            set layer metal3
        }
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        label $net FreeSans 0.2um 0 0 0 c $layer
        port make $index
        incr index
    }
}

draw_core
load core
select top cell
gds write core.gds
quit -noprompt
