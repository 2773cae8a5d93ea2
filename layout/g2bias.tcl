namespace eval g2bias {}
interp alias {} g2bias::rect {} draw::rect
interp alias {} g2bias::place {} draw::place
interp alias {} g2bias::via1 {} draw::via1
interp alias {} g2bias::via2 {} draw::via2
interp alias {} g2bias::label {} draw::label
interp alias {} g2bias::tap {} draw::tap

# Metal1 column from a point down or up to a track, with a via1 on the track
proc g2bias::drop {x y ytrack} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $ytrack)}] [expr {$x + 0.15}] [expr {max($y, $ytrack)}]
    via1 $x $ytrack
}

# Metal1 column from a point to a tap bar, with contacts to its local interconnect
proc g2bias::tie {x y ybar} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $ybar - 0.3)}] [expr {$x + 0.15}] [expr {max($y, $ybar + 0.3)}]
    rect viali [expr {$x - 0.085}] [expr {$ybar - 0.085}] [expr {$x + 0.085}] [expr {$ybar + 0.085}]
}

proc draw_g2bias {} {
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 3.2 l 6 nf 1 m 1 guard 0 topc 1 botc 0]
    set pullsu [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 1 l 1 nf 1 m 1 guard 0 topc 1 botc 0]
    set inject [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 1 l 1 nf 1 m 1 guard 0 topc 1 botc 0]
    set mirror [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 2 l 4 nf 1 m 1 guard 0 topc 0 botc 1]
    set trickle [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 0.55 l 20 nf 1 m 1 guard 0 topc 1 botc 0]
    set rblength 5.3             ;# each half of R_B, 10.6 um in all
    set strips [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        l $rblength nx 4 guard 0]
    draw::fresh g2bias

    # PMOS in an n-well on top, tracks, the NMOS mirror row, R_B below. Metal1 runs vertically
    # and metal2 carries the horizontal tracks.
    set width 59.05
    set xvbn 23.2              ;# VBN leaves the top edge here, above G2's own VBN pin
    set y_pg 19.75
    set y_vbn 20.75
    set y_su 21.75
    set y_nr 12.05

    # SUPPLY STRAPS
    g2bias::rect metal2 0 0 $width 2.0
    g2bias::rect metal2 0 32.4 $width 34.4

    # SUBSTRATE RING
    # Bottom side under the VSS strap, both sides, a bar under the mirror row and a bar above it.
    g2bias::tap psubdiff 0.13 0.7 [expr {$width - 0.13}] 1.3
    g2bias::tap psubdiff 0.13 0.7 0.73 19.0
    g2bias::tap psubdiff [expr {$width - 0.73}] 0.7 [expr {$width - 0.13}] 19.0
    g2bias::tap psubdiff 0.13 12.8 [expr {$width - 0.13}] 13.4
    g2bias::tap psubdiff 0.13 18.4 [expr {$width - 0.13}] 19.0
    g2bias::rect viali 0.33 0.915 [expr {$width - 0.33}] 1.085
    g2bias::rect metal1 0.13 0.7 [expr {$width - 0.13}] 1.3
    g2bias::rect via1 0.33 0.87 [expr {$width - 0.33}] 1.13

    # N-WELL AND ITS RING
    g2bias::rect nwell 0.3 22.5 46.8 33.4
    g2bias::tap nsubdiff 0.5 22.7 46.6 23.3
    g2bias::tap nsubdiff 0.5 22.7 1.1 33.2
    g2bias::tap nsubdiff 46.0 22.7 46.6 33.2
    g2bias::tap nsubdiff 0.5 32.6 46.6 33.2
    g2bias::rect viali 0.7 32.815 46.4 32.985
    g2bias::rect metal1 0.5 32.6 46.6 33.2
    g2bias::rect via1 0.7 32.77 46.4 33.03

    # NMOS MIRROR ROW
    # Dummy, MN2A, MN2B, MN1, MN2C, MN2D, dummy: the four MN2 units sit symmetrically about MN1.
    # Sources drop to NR below the row, drains rise to PG with a jog clear of the gate strip.
    set pitch 7.3
    set yrow 15.855
    set names {DUMMY_NL MN2A MN2B MN1 MN2C MN2D DUMMY_NR}
    for {set k 0} {$k < 7} {incr k} {
        set x($k) [expr {4.9 + $k * $pitch}]
        g2bias::place $unit $x($k) $yrow [lindex $names $k]
    }
    foreach k {0 6} {
        g2bias::rect metal1 [expr {$x($k) - 3.26}] 12.8 [expr {$x($k) + 3.26}] 17.69
        g2bias::rect viali [expr {$x($k) - 3.0}] 13.015 [expr {$x($k) + 3.0}] 13.185
    }
    foreach xs [list [expr {$x(1) - 3.145}] [expr {$x(2) - 3.145}] [expr {$x(4) + 3.145}] [expr {$x(5) + 3.145}]] {
        g2bias::drop $xs 14.2 $y_nr
    }
    foreach k {1 2 4 5} side {1 1 -1 -1} {
        set strip [expr {$x($k) + $side * 3.145}]
        set column [expr {$x($k) + $side * 3.71}]
        g2bias::rect metal1 [expr {min($strip, $column) - 0.15}] 16.7 [expr {max($strip, $column) + 0.15}] 17.3
        g2bias::drop $column 16.7 $y_pg
        g2bias::drop $x($k) 17.46 $y_vbn
    }

    # MN1 is diode connected: drain strip joined to the gate strip. Its source and the VSS end of
    # R_B run on metal1 to the ring's metal under the VSS strap, because the tap bars are local
    # interconnect only and their resistance, which extraction leaves out, would offset the mirror.
    set vss_column [expr {$x(3) - 3.145}]
    g2bias::rect metal1 [expr {$x(3) + 2.9}] 17.2 [expr {$x(3) + 3.26}] 17.69
    g2bias::drop $x(3) 17.46 $y_vbn
    g2bias::tie $vss_column 14.2 13.1
    g2bias::rect metal1 [expr {$vss_column - 0.15}] 0.7 [expr {$vss_column + 0.15}] 14.2

    # START-UP NMOS
    # MS3 injects PG into VBN while SU is high, MS2 pulls SU low once VBN is up.
    set x_ms3 53.7
    set x_ms2 56.7
    set ysmall 14.755
    g2bias::place $inject $x_ms3 $ysmall MS3
    g2bias::place $pullsu $x_ms2 $ysmall MS2
    g2bias::rect metal1 [expr {$x_ms3 - 1.2}] 14.5 [expr {$x_ms3 - 0.53}] 15.1
    g2bias::drop [expr {$x_ms3 - 1.05}] 14.5 $y_pg
    g2bias::rect metal1 [expr {$x_ms3 + 0.53}] 14.5 [expr {$x_ms3 + 1.2}] 15.1
    g2bias::drop [expr {$x_ms3 + 1.05}] 14.5 $y_vbn
    g2bias::drop $x_ms3 15.26 $y_su
    g2bias::rect metal1 [expr {$x_ms2 - 1.2}] 14.5 [expr {$x_ms2 - 0.53}] 15.1
    g2bias::drop [expr {$x_ms2 - 1.05}] 14.5 $y_su
    g2bias::drop $x_ms2 15.26 $y_vbn
    g2bias::tie [expr {$x_ms2 + 0.645}] 14.2 13.1

    # R_B STRIPS
    # Dummy, R_B half with VSS at the top, R_B half with NR at the top, dummy, the two halves
    # joined at the bottom.
    set xrb $x(3)
    set yrb 6.6
    set rbend [expr {$rblength / 2 + 2.055}]     ;# outer edge of a strip's head metal
    g2bias::place $strips $xrb $yrb RB
    for {set i 0} {$i < 4} {incr i} {
        set s($i) [expr {$xrb + ($i - 1.5) * 0.83}]
    }
    g2bias::rect metal1 [expr {$s(1) - 0.15}] [expr {$yrb - $rbend}] [expr {$s(2) + 0.15}] [expr {$yrb - $rbend + 0.53}]
    g2bias::drop $s(2) [expr {$yrb + $rbend - 0.23}] $y_nr
    g2bias::rect metal1 [expr {$vss_column - 0.15}] [expr {$yrb + $rbend - 0.33}] [expr {$s(1) + 0.15}] [expr {$yrb + $rbend}]
    foreach i {0 3} {
        g2bias::rect metal1 [expr {$s($i) - 0.125}] [expr {$yrb - $rbend}] [expr {$s($i) + 0.125}] [expr {$yrb + $rbend}]
        g2bias::tie $s($i) [expr {$yrb + $rbend - 0.23}] 13.1
    }

    # PMOS MIRROR
    # Dummy, MP1, MP2, dummy with the gates at the bottom. MP1's drain is joined to its gate
    # strip, the sources rise to the ring, MP2's drain drops to VBN.
    set ymp 25.255
    set names {DUMMY_PL MP1 MP2 DUMMY_PR}
    for {set k 0} {$k < 4} {incr k} {
        set xp($k) [expr {4.0 + $k * 5.6}]
        g2bias::place $mirror $xp($k) $ymp [lindex $names $k]
    }
    foreach k {0 3} {
        g2bias::rect metal1 [expr {$xp($k) - 2.26}] 24.0 [expr {$xp($k) + 2.26}] 33.2
    }
    g2bias::rect metal1 [expr {$xp(1) - 2.26}] 24.0 [expr {$xp(1) - 1.9}] 24.5
    g2bias::rect metal1 [expr {$xp(1) + 1.9}] 24.0 [expr {$xp(2) - 1.9}] 24.23
    g2bias::drop [expr {$xp(2) - 2.25}] 24.1 $y_pg
    foreach xs [list [expr {$xp(1) + 2.145}] [expr {$xp(2) - 2.145}]] {
        g2bias::rect metal1 [expr {$xs - 0.15}] 26.3 [expr {$xs + 0.15}] 33.2
    }
    g2bias::rect metal1 [expr {$xp(2) + 2.03}] 24.435 [expr {$xp(2) + 2.85}] 25.0
    g2bias::drop [expr {$xp(2) + 2.7}] 25.0 $y_vbn

    # START-UP CHAIN
    # MS1A at the top to MS1E at the bottom, drains and sources joined at alternate ends;
    # one column down the middle joins the gate strips to VBN.
    set xs 34.5
    set names {MS1A MS1B MS1C MS1D MS1E}
    set ys {31.0 29.4 27.8 26.2 24.6}
    foreach name $names y $ys {
        g2bias::place $trickle $xs $y $name
        foreach side {-1 1} {
            g2bias::rect metal1 [expr {$xs + $side * 10.03}] [expr {$y - 0.455}] [expr {$xs + $side * 10.85}] [expr {$y + 0.095}]
        }
    }
    set left [expr {$xs - 10.7}]
    set right [expr {$xs + 10.7}]
    g2bias::rect metal1 [expr {$left - 0.15}] 30.545 [expr {$left + 0.15}] 33.2
    foreach {upper lower side} {31.0 29.4 1 29.4 27.8 -1 27.8 26.2 1 26.2 24.6 -1} {
        set column [expr {$side > 0 ? $right : $left}]
        g2bias::rect metal1 [expr {$column - 0.15}] [expr {$lower - 0.455}] [expr {$column + 0.15}] [expr {$upper + 0.095}]
    }
    g2bias::drop $right 24.6 $y_su
    g2bias::drop $xs 31.53 $y_vbn

    # TRACKS
    g2bias::rect metal2 [expr {$x(1) - 3.4}] [expr {$y_nr - 0.25}] [expr {$x(5) + 3.4}] [expr {$y_nr + 0.25}]
    g2bias::rect metal2 [expr {$xp(2) - 2.5}] [expr {$y_pg - 0.25}] [expr {$x_ms3 - 0.8}] [expr {$y_pg + 0.25}]
    g2bias::rect metal2 [expr {$x(1) - 0.25}] [expr {$y_vbn - 0.25}] [expr {$x_ms2 + 0.25}] [expr {$y_vbn + 0.25}]
    g2bias::rect metal2 [expr {$right - 0.25}] [expr {$y_su - 0.25}] [expr {$x_ms2 - 0.8}] [expr {$y_su + 0.25}]

    # VBN TO THE TOP EDGE
    g2bias::via2 $xvbn $y_vbn
    g2bias::rect metal3 [expr {$xvbn - 0.3}] $y_vbn [expr {$xvbn + 0.3}] 35.3
    g2bias::via2 $xvbn 35.0
    g2bias::rect metal2 [expr {$xvbn - 0.3}] 34.7 [expr {$xvbn + 0.3}] 35.3

    # PORTS
    g2bias::label VBN metal2 [expr {$xvbn - 0.3}] 34.7 [expr {$xvbn + 0.3}] 35.3 1
    g2bias::label VDD metal2 0 32.4 $width 34.4 2
    g2bias::label VSS metal2 0 0 $width 2.0 3
    g2bias::label PG metal2 [expr {$xp(2) - 2.5}] [expr {$y_pg - 0.25}] [expr {$xp(2) - 2.0}] [expr {$y_pg + 0.25}]
    g2bias::label NR metal2 [expr {$x(1) - 3.4}] [expr {$y_nr - 0.25}] [expr {$x(1) - 2.9}] [expr {$y_nr + 0.25}]
    g2bias::label SU metal2 [expr {$x_ms3 - 0.25}] [expr {$y_su - 0.25}] [expr {$x_ms3 + 0.25}] [expr {$y_su + 0.25}]
}
