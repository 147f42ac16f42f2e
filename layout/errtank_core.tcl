snap internal
cellname rename (UNNAMED) errtank_core
load errtank_core

# Coordinates are in um; the block's mirror axis is x = 0.
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Magic's via types carry only part of the enclosure that the rules ask for, so each via
# gets metal that reaches past it on both layers.
proc via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    rect metal2 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}

proc via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    rect metal4 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    rect via3 $x1 $y1 $x2 $y2
}

proc place {cell x y {orientation 0}} {
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orientation child 0 0 parent [u $x] [u $y]
    }
}

# 0.6 um tap ring around the inner edge x1 y1 x2 y2
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set w 0.6
    set sides [list \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
        [list [expr {$x1 - $w}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $w}] $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        if {$c - $a > $d - $b} {
            set ym [expr {($b + $d) / 2.0}]
            rect $contact [expr {$a + 0.215}] [expr {$ym - 0.085}] [expr {$c - 0.215}] [expr {$ym + 0.085}]
            rect mcon [expr {$a + 0.215}] [expr {$ym - 0.085}] [expr {$c - 0.215}] [expr {$ym + 0.085}]
        } else {
            set xm [expr {($a + $c) / 2.0}]
            rect $contact [expr {$xm - 0.085}] [expr {$b + 0.215}] [expr {$xm + 0.085}] [expr {$d - 0.215}]
            rect mcon [expr {$xm - 0.085}] [expr {$b + 0.215}] [expr {$xm + 0.085}] [expr {$d - 0.215}]
        }
    }
}

# DEVICES
set nunit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 4 guard 0 topc 1 botc 1]
set punit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 4 guard 0 topc 1 botc 1]
set coupling [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 18 l 18]
set bypass [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set gate_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 45 guard 0]

# CROSS-COUPLED ARRAYS
# Each pair is 2 rows of 8 units (nf = 4, 5 um fingers): a dummy at each end and the two
# devices in a checkerboard between them. The checkerboard is common-centroid, and a mirror
# about x = 0 maps every unit of one device onto a unit of the other, so the TP and TN sides
# see the same layout. Units right of the axis are placed mirrored.
set pitch 2.6
set row_pitch 7.5
set strips {-0.96 -0.48 0 0.48 0.96}

# Metal2 lanes over each row, relative to its centre: left drains, sources, right drains.
# Gate lanes run beside the rows, an inner one for the left device and an outer one for the right.
set sd_lane(left) {-2.4 -1.0}
set sd_lane(source) {-0.7 0.7}
set sd_lane(right) {1.0 2.4}
set gate_lane(inner) {3.1 3.6}
set gate_lane(outer) {3.9 4.4}

proc draw_array {unit y0 bar source left_drain right_drain left_gate right_gate} {
    global pitch row_pitch strips sd_lane gate_lane lanes
    # lanes(name) collects {net y1 y2 via-x ...}; draw_lanes draws them once every unit is wired.
    array unset lanes
    set y1 [expr {$y0 + $row_pitch}]
    foreach level {inner outer} net [list $left_gate $right_gate] {
        lassign $gate_lane($level) a b
        set lanes(below_$level) [list $net [expr {$y0 - $b}] [expr {$y0 - $a}]]
        set lanes(between_$level) [list $net [expr {$y0 + $a}] [expr {$y0 + $b}]]
        set lanes(above_$level) [list $net [expr {$y1 + $a}] [expr {$y1 + $b}]]
    }
    foreach row {0 1} {
        set cy [expr {$y0 + $row * $row_pitch}]
        foreach side {left source right} net [list $left_drain $source $right_drain] {
            lassign $sd_lane($side) a b
            set lanes(sd$row$side) [list $net [expr {$cy + $a}] [expr {$cy + $b}]]
        }
        for {set column 0} {$column < 8} {incr column} {
            set cx [expr {($column - 3.5) * $pitch}]
            set mirror [expr {$column < 4 ? 1 : -1}]
            if {$column == 0 || $column == 7} {
                set kind dummy
            } elseif {($column + $row) % 2 == 1} {
                set kind left
            } else {
                set kind right
            }
            place $unit $cx $cy [expr {$mirror == 1 ? 0 : "h"}]

            # strips to lanes
            foreach sx $strips index {0 1 2 3 4} {
                if {$kind eq "dummy" || $index % 2 == 0} {
                    set side source
                } else {
                    set side $kind
                }
                lassign $sd_lane($side) a b
                set x [expr {$cx + $sx}]
                rect metal1 [expr {$x - 0.17}] [expr {$cy + $a + 0.06}] [expr {$x + 0.17}] [expr {$cy + $b - 0.06}]
                via1 [expr {$x - 0.13}] [expr {$cy + $a + 0.1}] [expr {$x + 0.13}] [expr {$cy + $b - 0.1}]
                lappend lanes(sd$row$side) $x
            }

            # gate bars, top and bottom
            lassign $bar b0 b1
            set top [list [expr {$cy + $b0}] [expr {$cy + $b1}]]
            set bottom [list [expr {$cy - $b1}] [expr {$cy - $b0}]]
            foreach span [list $top $bottom] {
                lassign $span ya yb
                rect metal1 [expr {$cx - 0.885}] $ya [expr {$cx + 0.885}] $yb
            }
            if {$kind eq "dummy"} {
                # dummy gates to the ring
                set edge [expr {$mirror * -10.8}]
                foreach span [list $top $bottom] {
                    lassign $span ya yb
                    rect metal1 [expr {min($edge, $cx + 0.885)}] $ya [expr {max($edge, $cx - 0.885)}] $yb
                }
                continue
            }

            # Gate stubs of the two rows meet between them, so row 0 takes the outer half of
            # the unit and row 1 the inner half.
            set xs [expr {$cx - 0.5 * $mirror * ($row == 0 ? 1 : -1)}]
            set inner [expr {$kind eq "left" ? "inner" : "outer"}]
            if {$row == 0} {
                set up between_$inner
                set down below_$inner
            } else {
                set up above_$inner
                set down between_$inner
            }
            foreach lane [list $up $down] span [list $top $bottom] {
                lassign $lanes($lane) net la lb
                lassign $span ya yb
                set ym [expr {($la + $lb) / 2.0}]
                if {$ym > $yb} {
                    rect metal1 [expr {$xs - 0.17}] $ya [expr {$xs + 0.17}] [expr {$ym + 0.17}]
                } else {
                    rect metal1 [expr {$xs - 0.17}] [expr {$ym - 0.17}] [expr {$xs + 0.17}] $yb
                }
                via1 [expr {$xs - 0.13}] [expr {$ym - 0.13}] [expr {$xs + 0.13}] [expr {$ym + 0.13}]
                lappend lanes($lane) $xs
            }
        }
    }
}

# Each lane runs from its last via out to its net's collector; source lanes reach the ring
# at both ends.
proc draw_lanes {source left_nets collector} {
    global lanes
    foreach name [array names lanes] {
        set xs [lassign $lanes($name) net ya yb]
        if {[llength $xs] == 0} {
            continue
        }
        if {$net eq $source} {
            rect metal2 -11.4 $ya 11.4 $yb
            foreach x {-11.1 11.1} {
                via1 [expr {$x - 0.13}] [expr {$ya + 0.1}] [expr {$x + 0.13}] [expr {$yb - 0.1}]
            }
            continue
        }
        lassign [dict get $collector $net] ca cb
        if {[lsearch $left_nets $net] >= 0} {
            set xa $ca
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        } else {
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set xb $cb
        }
        rect metal2 $xa $ya $xb $yb
        via2 [expr {$ca + 0.15}] [expr {$ya + 0.11}] [expr {$cb - 0.15}] [expr {$yb - 0.11}]
    }
}

# nfet pair: MN1 (drain TP, gate TN) and MN2 (drain TN, gate TP), sources and dummies on VSS
set nmos_y 49.9
draw_array $nunit $nmos_y {2.66 2.89} VSS TP TN TN TP
draw_lanes VSS {TP} {TP {-11.2 -9.0} TN {9.0 11.2}}
tap_ring psd psc -10.8 [expr {$nmos_y - 4.9}] 10.8 [expr {$nmos_y + $row_pitch + 4.9}]

# The rings carry the whole core current, so their metal1 is wider than the taps.
rect metal1 -11.9 43.9 -10.5 63.3
rect metal1 10.5 43.9 11.9 63.3
rect metal1 -11.9 43.9 11.9 45.0
rect metal1 -11.9 62.3 11.9 63.3

# pfet pair: MP1 (drain TP, gate GP1) and MP2 (drain TN, gate GP2), sources, wells and dummies on TOP
set pmos_y 69.6
draw_array $punit $pmos_y {2.705 2.935} TOP TP TN GP1 GP2
draw_lanes TOP {TP GP2} {TP {-11.2 -9.0} TN {9.0 11.2} GP2 {-12.7 -11.7} GP1 {11.7 12.7}}
tap_ring nsd nsc -10.8 [expr {$pmos_y - 4.9}] 10.8 [expr {$pmos_y + $row_pitch + 4.9}]
rect nwell -11.6 [expr {$pmos_y - 5.7}] 11.6 [expr {$pmos_y + $row_pitch + 5.7}]
rect metal1 -11.9 63.7 -10.5 83.2
rect metal1 10.5 63.7 11.9 83.2
rect metal1 -11.9 63.7 11.9 64.7
rect metal1 -11.9 82.0 11.9 83.2

# COLLECTORS AND TANK STRAPS
# Drains and gates of each side meet in metal3 over the end dummies; TP and TN then rise to
# the 6.4 um metal4 straps that carry them out of the top edge.
foreach mirror {1 -1} {
    set drain_x [list [expr {-11.2 * $mirror}] [expr {-9.0 * $mirror}]]
    set gate_x [list [expr {-12.7 * $mirror}] [expr {-11.7 * $mirror}]]
    lassign [lsort -real $drain_x] a b
    rect metal3 $a 45.45 $b 82.4
    lassign [lsort -real $gate_x] a b
    rect metal3 $a 18.0 $b 82.4
    set via_x [lsort -real [list [expr {-11.0 * $mirror}] [expr {-9.2 * $mirror}]]]
    via3 [lindex $via_x 0] 45.6 [lindex $via_x 1] 82.2
    set strap_x [lsort -real [list [expr {-15.4 * $mirror}] [expr {-9.0 * $mirror}]]]
    rect metal4 [lindex $strap_x 0] 23.4 [lindex $strap_x 1] 84.0
    set foot_x [lsort -real [list [expr {-15.4 * $mirror}] [expr {-11.2 * $mirror}]]]
    rect metal4 [lindex $foot_x 0] 4.0 [lindex $foot_x 1] 23.4
}

# COUPLING AND BYPASS CAPACITORS
# CC2 (TP to GP2) is the mirror image of CC1 (TN to GP1); each bottom plate reaches its gate
# collector, each top plate lies under its strap's foot. CB is turned so that its plate is
# centred on the axis and its bottom-plate strap lies along the bottom edge.
place $coupling 22.93 12.39
place $coupling -22.93 12.39 h
place $bypass 0 11.66 90
rect metal3 -13.2 18.0 -11.7 21.59
rect metal3 11.7 18.0 13.2 21.59

# GATE RESISTORS
# RB stands in two mirrored columns, fed from the VB bus below them.
foreach mirror {1 -1} {
    set orientation [expr {$mirror == 1 ? 0 : "h"}]
    place $gate_resistor [expr {-13.6 * $mirror}] 52.58 $orientation
}

# BIAS ROW
# The VB bus runs in metal2 under the resistor columns; VSS comes up from the bypass
# capacitor's bottom plate to the nfet tap ring in two metal3 straps.
rect metal2 -17.5 27.1 13.9 27.6
foreach mirror {1 -1} {
    set strap_x [lsort -real [list [expr {7.5 * $mirror}] [expr {9.5 * $mirror}]]]
    lassign $strap_x a b
    rect metal3 $a 21.0 $b 45.0
    via1 [expr {$a + 0.2}] 44.57 [expr {$b - 0.2}] 44.83
    via2 [expr {$a + 0.2}] 44.56 [expr {$b - 0.2}] 44.84

    # CB's top plate up to VB
    set tab_x [lsort -real [list [expr {3.5 * $mirror}] [expr {5.5 * $mirror}]]]
    lassign $tab_x a b
    rect metal4 $a 21.0 $b 27.55
    via3 [expr {$a + 0.2}] 27.19 [expr {$b - 0.2}] 27.51
    via2 [expr {$a + 0.2}] 27.21 [expr {$b - 0.2}] 27.49

    # resistor feet
    set x [expr {-13.6 * $mirror}]
    rect metal1 [expr {$x - 0.2}] 27.1 [expr {$x + 0.2}] 28.1
    via1 [expr {$x - 0.13}] 27.22 [expr {$x + 0.13}] 27.48

    # RB to gate collector
    set x [expr {-13.6 * $mirror}]
    via1 [expr {$x - 0.13}] 75.4 [expr {$x + 0.13}] 76.7
    set pad_x [lsort -real [list [expr {-13.8 * $mirror}] [expr {-11.8 * $mirror}]]]
    rect metal2 [lindex $pad_x 0] 75.36 [lindex $pad_x 1] 76.74
    set via_x [lsort -real [list [expr {-12.55 * $mirror}] [expr {-11.85 * $mirror}]]]
    via2 [lindex $via_x 0] 75.4 [lindex $via_x 1] 76.7
}

# TOP FEED
rect metal2 -11.4 82.1 11.4 83.1
via1 -11.2 82.37 11.2 82.83
via2 -1.8 82.36 1.8 82.84
rect metal3 -2.0 82.26 2.0 84.0

# PORTS
# The core draws nothing from VDD: its port is a rail that carries VDD across the block.
foreach {name layer x1 y1 x2 y2} {
    VDD metal2 -32.86 83.4 32.86 84.0
    TOP metal3 -2.0 83.4 2.0 84.0
    TP metal4 -15.4 83.0 -9.0 84.0
    TN metal4 9.0 83.0 15.4 84.0
    VSS metal3 -3.0 0 3.0 1.0
    VB metal2 -17.5 27.1 -16.9 27.6
} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Internal net names for the benches' probes, each on metal1 at a corner of its net, so that the
# project's own extraction (layout/extract.tcl) carries them
foreach {name x y} {
    gp2 -13.77 75.36
    gp1 -7.385 66.665
} {
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    label $name c metal1
}

writeall force
