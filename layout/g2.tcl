namespace eval g2 {}
interp alias {} g2::rect {} draw::rect
interp alias {} g2::place {} draw::place
interp alias {} g2::via1 {} draw::via1
interp alias {} g2::via2 {} draw::via2
interp alias {} g2::label {} draw::label
interp alias {} g2::tap {} draw::tap psubdiff

proc draw_g2 {} {
    set half [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 1.6 l 12 nf 1 m 1 guard 0 topc 1 botc 0]
    set tail [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 3.2 l 6 nf 1 m 1 guard 0 topc 0 botc 1]
    set strips [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        l 7.5 nx 20 guard 0]
    draw::fresh g2

    # Metal1 runs vertically and metal2 carries the horizontal tracks.
    set width 135.6
    set xc [expr {$width / 2.0}]

    # SUPPLY STRAPS
    # VBN leaves through the bottom edge below the VSS strap, on a metal3 bridge over it.
    g2::rect metal2 0 0.8 $width 2.8
    g2::rect metal2 0 34.3 $width 36.3

    # GUARD RING
    # Taps along the bottom (under the VSS strap), both sides, and a bar between the pair and
    # the tracks, which is the ring's top side. Only the bottom side carries metal to the strap.
    # The ring is inset by the p+ implant's overhang, so nothing reaches past the cell's edge.
    g2::tap 0.13 1.5 [expr {$width - 0.13}] 2.1
    g2::tap 0.13 1.5 0.73 12.9
    g2::tap [expr {$width - 0.73}] 1.5 [expr {$width - 0.13}] 12.9
    g2::tap 0.13 12.3 [expr {$width - 0.13}] 12.9
    g2::rect viali 0.33 1.715 [expr {$width - 0.33}] 1.885
    g2::rect metal1 0.13 1.5 [expr {$width - 0.13}] 2.1
    g2::rect via1 0.33 1.67 [expr {$width - 0.33}] 1.93

    # TAIL
    # Two copies of the bias unit side by side, drains in the middle up to the TAIL track.
    # Each source column jogs outward past the bottom gate strip and drops to the ring.
    set ytail 5.845
    set xt(1) [expr {$xc - 4.6}]
    set xt(2) [expr {$xc + 4.6}]
    g2::place $tail $xt(1) $ytail MTAIL1
    g2::place $tail $xt(2) $ytail MTAIL2
    foreach k {1 2} side {-1 1} {
        set inner [expr {$xt($k) + $side * 3.03}]
        set drop [expr {$xt($k) + $side * 3.4}]
        set outer [expr {$xt($k) + $side * 3.7}]
        g2::rect metal1 [expr {min($inner, $outer)}] 4.4 [expr {max($inner, $outer)}] 5.0
        g2::rect metal1 [expr {min($drop, $outer)}] 2.0 [expr {max($drop, $outer)}] 5.0
        set xd [expr {$xt($k) - $side * 3.18}]
        g2::rect metal1 [expr {$xd - 0.15}] 7.5 [expr {$xd + 0.15}] 8.8
        g2::via1 $xd 8.55
    }

    # VBN
    foreach k {1 2} {
        g2::rect metal1 [expr {$xt($k) - 0.25}] 3.1 [expr {$xt($k) + 0.25}] 4.24
    }
    g2::rect metal1 [expr {$xt(1) - 0.25}] 3.1 [expr {$xt(2) + 0.25}] 3.6
    g2::via1 $xc 3.35
    g2::via2 $xc 3.35
    g2::rect metal3 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] 3.65
    g2::via2 $xc 0.3
    g2::rect metal2 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] 0.6

    # INPUT PAIR
    # Dummy, two groups of MINP, MINN, MINN, MINP, dummy. Each group is mirrored about its own
    # centre, so the outer columns of its active devices carry TAIL and the inner ones the outputs.
    set pitch 13.3
    set ypair 10.555
    set names {DUMMY_L MINP_1 MINN_1 MINN_2 MINP_2 MINP_3 MINN_3 MINN_4 MINP_4 DUMMY_R}
    for {set k 0} {$k < 10} {incr k} {
        set x($k) [expr {$xc + ($k - 4.5) * $pitch}]
        g2::place $half $x($k) $ypair [lindex $names $k]
    }
    foreach k {0 9} {
        g2::rect metal1 [expr {$x($k) - 6.26}] 9.6 [expr {$x($k) + 6.26}] 12.9
        g2::rect viali [expr {$x($k) - 6.0}] 12.515 [expr {$x($k) + 6.0}] 12.685
    }

    foreach group {0 4} {
        set a [expr {$group + 1}]
        set b [expr {$group + 2}]
        set c [expr {$group + 3}]
        set d [expr {$group + 4}]

        # sources down to the TAIL track
        foreach xs [list [expr {$x($a) - 6.145}] [expr {$x($b) - 6.145}] [expr {$x($c) + 6.145}] [expr {$x($d) + 6.145}]] {
            g2::rect metal1 [expr {$xs - 0.115}] 8.55 [expr {$xs + 0.115}] 9.6
            g2::via1 $xs 8.55
        }

        # drains up, jogged clear of the gate strips; the two MINN drains share one column
        set outn_left($group) [expr {$x($a) + 6.71}]
        set outn_right($group) [expr {$x($d) - 6.71}]
        set outp($group) [expr {($x($b) + $x($c)) / 2.0}]
        g2::rect metal1 [expr {$x($a) + 6.03}] 9.6 [expr {$outn_left($group) + 0.15}] 10.4
        g2::rect metal1 [expr {$outn_right($group) - 0.15}] 9.6 [expr {$x($d) - 6.03}] 10.4
        g2::rect metal1 [expr {$x($b) + 6.03}] 9.6 [expr {$x($c) - 6.03}] 10.4
        foreach xd [list $outn_left($group) $outn_right($group)] {
            g2::rect metal1 [expr {$xd - 0.15}] 10.4 [expr {$xd + 0.15}] 17.65
            g2::via1 $xd 17.65
        }
        g2::rect metal1 [expr {$outp($group) - 0.15}] 10.4 [expr {$outp($group) + 0.15}] 16.65
        g2::via1 $outp($group) 16.65

        # gates up to the input tracks
        foreach k [list $a $b $c $d] y {13.65 14.65 14.65 13.65} {
            g2::rect metal1 [expr {$x($k) - 0.15}] 11.36 [expr {$x($k) + 0.15}] $y
            g2::via1 $x($k) $y
        }
    }
    g2::rect metal2 [expr {$x(1) - 6.4}] 8.3 [expr {$x(8) + 6.4}] 8.8

    # TRACKS
    g2::rect metal2 0 13.4 [expr {$x(8) + 0.25}] 13.9
    g2::rect metal2 0 14.4 [expr {$x(7) + 0.25}] 14.9
    g2::rect metal2 [expr {$outp(0) - 0.25}] 16.4 $width 16.9
    g2::rect metal2 [expr {$outn_left(0) - 0.25}] 17.4 $width 17.9

    # SHIELD
    # A VSS track between the inputs and the outputs, tied to the ring's top corners. OUTP would
    # otherwise run beside INN for 60 um, a 4.7 fF coupling with no counterpart from OUTN to INP.
    g2::rect metal2 0.18 15.4 [expr {$width - 0.18}] 15.9
    foreach xs [list 0.43 [expr {$width - 0.43}]] {
        g2::rect metal1 [expr {$xs - 0.15}] 12.3 [expr {$xs + 0.15}] 15.9
        g2::rect viali [expr {$xs - 0.085}] 12.515 [expr {$xs + 0.085}] 12.685
        g2::via1 $xs 15.65
    }

    # LOAD STRIPS
    # Twenty strips of 7.5 um: dummy, then R2P and R2N alternating, dummy. Each load is nine
    # strips in series, R2P from strip 1 (VDD, top) to strip 17 (OUTP, bottom), R2N from
    # strip 18 (VDD, top) to strip 2 (OUTN, bottom). R2P links are metal1 bars, R2N links metal2.
    set yres 26.05
    g2::place $strips $xc $yres R2
    for {set i 0} {$i < 20} {incr i} {
        set s($i) [expr {$xc + ($i - 9.5) * 0.83}]
    }
    set top_head 30.8
    set bottom_head 21.3
    foreach i {1 3 5 7 9 11 13 15 17} { lappend p_strips $i }
    foreach i {18 16 14 12 10 8 6 4 2} { lappend n_strips $i }
    foreach chain [list $p_strips $n_strips] layer {metal1 metal2} {
        for {set j 0} {$j < 8} {incr j} {
            set a [lindex $chain $j]
            set b [lindex $chain [expr {$j + 1}]]
            set bottom [expr {$j % 2 == 0}]
            foreach i [list $a $b] {
                if {$layer eq "metal1"} {
                    if {$bottom} {
                        g2::rect metal1 [expr {$s($i) - 0.15}] 19.47 [expr {$s($i) + 0.15}] 20.4
                    } else {
                        g2::rect metal1 [expr {$s($i) - 0.15}] 31.7 [expr {$s($i) + 0.15}] 32.63
                    }
                } else {
                    set yv [expr {$bottom ? $bottom_head : $top_head}]
                    g2::via1 $s($i) $yv
                    if {$bottom} {
                        g2::rect metal2 [expr {$s($i) - 0.15}] 18.57 [expr {$s($i) + 0.15}] $yv
                    } else {
                        g2::rect metal2 [expr {$s($i) - 0.15}] $yv [expr {$s($i) + 0.15}] 33.53
                    }
                }
            }
            set x1 [expr {$s($a) < $s($b) ? $s($a) : $s($b)}]
            set x2 [expr {$s($a) < $s($b) ? $s($b) : $s($a)}]
            if {$layer eq "metal1"} {
                set y1 [expr {$bottom ? 19.47 : 32.23}]
            } else {
                set y1 [expr {$bottom ? 18.57 : 33.13}]
            }
            g2::rect $layer [expr {$x1 - 0.15}] $y1 [expr {$x2 + 0.15}] [expr {$y1 + 0.4}]
        }
    }

    # load ends
    foreach i {1 18} {
        g2::rect metal1 [expr {$s($i) - 0.15}] 31.7 [expr {$s($i) + 0.15}] 34.8
        g2::via1 $s($i) 34.8
    }
    g2::rect metal1 [expr {$s(17) - 0.15}] 16.65 [expr {$s(17) + 0.15}] 20.4
    g2::via1 $s(17) 16.65
    g2::via1 $s(2) $bottom_head
    g2::rect metal2 [expr {$s(2) - 0.15}] 17.65 [expr {$s(2) + 0.15}] $bottom_head

    # dummy strips: both heads and the body tied together, then down to the tap bar
    foreach i {0 19} out {-1 1} {
        g2::rect metal1 [expr {$s($i) - 0.125}] 20.25 [expr {$s($i) + 0.125}] 31.85
        set xo [expr {$s($i) + $out * 1.0}]
        g2::rect metal1 [expr {min($xo, $s($i)) - 0.15}] 20.25 [expr {max($xo, $s($i)) + 0.15}] 20.65
        g2::rect metal1 [expr {$xo - 0.15}] 12.3 [expr {$xo + 0.15}] 20.65
        g2::rect viali [expr {$xo - 0.085}] 12.515 [expr {$xo + 0.085}] 12.685
    }

    # PORTS
    g2::label INP metal2 0 13.4 0.6 13.9 1
    g2::label INN metal2 0 14.4 0.6 14.9 2
    g2::label OUTP metal2 [expr {$width - 0.6}] 16.4 $width 16.9 3
    g2::label OUTN metal2 [expr {$width - 0.6}] 17.4 $width 17.9 4
    g2::label VBN metal2 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] 0.6 5
    g2::label VDD metal2 0 34.3 $width 36.3 6
    g2::label VSS metal2 0 0.8 $width 2.8 7
    g2::label TAIL metal2 [expr {$x(1) - 6.4}] 8.3 [expr {$x(1) - 5.9}] 8.8
}
