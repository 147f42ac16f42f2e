# SEGMENTS, from the axis outward: name, device, total width, fingers, MIM side, gate bias, well
set segments {
    {A sky130_fd_pr__pfet_01v8_lvt 118.8 12 12.6 VSS VTUNE}
    {C sky130_fd_pr__pfet_01v8_lvt 83.16 12 16.25 BC VDD}
}
set var_l 0.5
set gate_res_w 1.41
set gate_res_l 9.85

# GATE BIAS: R1 from VDD to BC, R2 from BC to VSS, CDBC from BC to VSS
set bias_res_w 1.41
set r1_l 10.9
set r2_l 4.7
set bias_mim_side 30
set filter_mim_side 50          ;# CT, four in parallel

snap internal
cellname rename (UNNAMED) errtank_var
load errtank_var

proc grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Magic's via types carry only the least enclosure, so each cut gets 0.05 um of metal around it.
proc via {level x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    foreach metal [lrange $metals [expr {$level - 1}] $level] {
        rect $metal [expr {min($x1, $x2) - 0.05}] [expr {min($y1, $y2) - 0.05}] \
            [expr {max($x1, $x2) + 0.05}] [expr {max($y1, $y2) + 0.05}]
    }
    rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc place {cell x y {orientation 0}} {
    load errtank_var
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

# ptap strip 0.17 um wide: contacts stop 0.3 um short of the ends, so that corners and tees keep the
# tap and li1 enclosure; mcon and 1 um of metal1 unless asked not to
proc tap_strip {x1 y1 x2 y2 {metal 1}} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
    if {$horizontal} {
        set inner [list [expr {min($x1, $x2) + 0.3}] $y1 [expr {max($x1, $x2) - 0.3}] $y2]
    } else {
        set inner [list $x1 [expr {min($y1, $y2) + 0.3}] $x2 [expr {max($y1, $y2) - 0.3}]]
    }
    rect psc {*}$inner
    if {!$metal} {
        return
    }
    rect viali {*}$inner
    if {$horizontal} {
        set center [expr {($y1 + $y2) / 2.0}]
        rect m1 [expr {min($x1, $x2) - 0.415}] [expr {$center - 0.5}] [expr {max($x1, $x2) + 0.415}] [expr {$center + 0.5}]
    } else {
        set center [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$center - 0.5}] [expr {min($y1, $y2) - 0.415}] [expr {$center + 0.5}] [expr {max($y1, $y2) + 0.415}]
    }
}

proc res_cell {w l args} {
    set flavour [string map {. p} [format %.2f $w]]
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$flavour w $w l $l {*}$args]
}

# GENERATOR OFFSETS
# pfet gated from the top only: fingers at l + 0.29, diffusion 0.18 um below the cell centre
set pitch [expr {$var_l + 0.29}]
# MIM: bottom plate 0.2 um round the cap, 1.2 um more on the via side
proc mim_plate {mim} {return [expr {$mim / 2.0 + 0.93}]}
proc mim_height {mim} {return [expr {$mim / 2.0 + 0.2}]}
# gate resistor centred under the strip of bottom plate left beside the cap
proc gate_res_offset {mim} {return [expr {([mim_plate $mim] + $mim / 2.0 - 0.7) / 2.0}]}
# high-po: contact heads reach l/2 + 2.05, the guard ring's metal1 l/2 + 2.76
set res_head [expr {$gate_res_l / 2.0 + 1.0}]
set res_ring [expr {$gate_res_l / 2.0 + 2.76}]

# DEVICES
set gate_res [res_cell $gate_res_w $gate_res_l guard 1 viagb 100]
foreach segment $segments {
    lassign $segment name device width fingers side
    set finger_w($name) [expr {double($width) / $fingers}]
    set varactor($name) [magic::gencell_makecell sky130::$device w $finger_w($name) l $var_l nf $fingers \
        topc 1 botc 0 guard 1 viagb 100]
    set coupling_mim($name) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}
set r1 [res_cell $bias_res_w $r1_l guard 0]
set r2 [res_cell $bias_res_w $r2_l guard 0]
set bias_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $bias_mim_side l $bias_mim_side]
set filter_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $filter_mim_side l $filter_mim_side]
load errtank_var

# FLOOR PLAN
# The right half is drawn in its own coordinates and the left half is its mirror image. Every varactor
# has its gate contacts at y = 0, the gate resistor head beside them and the MIM above.
set position [expr {[mim_plate [lindex $segments 0 4]] + 1.37}]
set first 1
foreach segment $segments {
    lassign $segment name device width fingers side
    set plate [mim_plate $side]
    set res_offset [gate_res_offset $side]
    set well_x [expr {$fingers * $pitch / 2.0 + 0.835}]
    if {!$first} {
        set position [expr {max($position + $last_plate + 1.74 + $plate,
            $previous_edge + 1.3 + $gate_res_w / 2.0 + 0.65 + $res_offset)}]
    }
    set first 0
    set column($name) $position
    set column_offset($name) $res_offset
    set previous_edge [expr {$position + 1.0 + $well_x}]
    set last_plate $plate
    set outer_column [expr {$position + $plate}]
}

set strap_bottom 0
foreach segment $segments {
    lassign $segment name device width fingers side
    set mim_y($name) [expr {3.8 + $side / 2.0}]
    set strap_bottom [expr {max($strap_bottom, $mim_y($name) + $side / 2.0 + 0.9)}]
}
set strap_top [expr {$strap_bottom + 4.0}]
set res_y [expr {0.5 - $res_head}]

# BUSES
# Metal1 under the gate resistors, VSS first; every drop from above is metal2.
set bus_nets {VSS VTUNE}
foreach segment $segments {
    lassign $segment name device width fingers side bias well
    foreach net [list $well $bias] {
        if {[lsearch $bus_nets $net] < 0} {lappend bus_nets $net}
    }
}
if {[lsearch $bus_nets BC] < 0} {lappend bus_nets BC}
set y [expr {$res_y - $res_ring}]
set bus_top(VSS) [expr {$y + 0.23}]
set bus_bottom(VSS) [expr {$y - 1.74}]
set y [expr {$bus_bottom(VSS) - 1.0}]
foreach net [lrange $bus_nets 1 end] {
    set height [expr {$net eq "VTUNE" ? 3.0 : 1.5}]
    set bus_top($net) $y
    set bus_bottom($net) [expr {$y - $height}]
    set y [expr {$bus_bottom($net) - 1.0}]
}
set lowest_bus $bus_bottom([lindex $bus_nets end])

set ladder_y [expr {$lowest_bus - 4.0}]
set bias_mim_top [expr {$ladder_y - 6.0}]
set bias_mim_y [expr {$bias_mim_top - $bias_mim_side / 2.0}]
set filter_plate [mim_plate $filter_mim_side]
set filter_height [mim_height $filter_mim_side]
set filter_x [expr {$filter_plate + 0.75}]
set filter_top_y [expr {$bias_mim_y - [mim_height $bias_mim_side] - 1.5 - $filter_height}]
set filter_bottom_y [expr {$filter_top_y - 2 * $filter_height - 1.5}]

set edge [expr {max($outer_column, $filter_x + $filter_plate) + 2.4}]
set bottom [expr {$filter_bottom_y - $filter_height - 2.0}]
set ring_x [expr {$edge - 0.7}]
set ring_top [expr {$strap_bottom + 2.3}]
set ring_bottom [expr {$bottom + 0.7}]

# VARACTOR HALVES
# TN on the right (side 1), TP on the left
foreach side {1 -1} {
    foreach segment $segments {
        lassign $segment name device width fingers mim_side bias well
        set center $column($name)
        set res_offset $column_offset($name)
        set half_w [expr {$finger_w($name) / 2.0}]
        set sd_x [expr {$fingers * $pitch / 2.0}]
        set plate [mim_plate $mim_side]
        set xm [expr {$side * $center}]
        set xf [expr {$side * ($center + 1.0)}]
        set xr [expr {$side * ($center - $res_offset)}]
        set yf [expr {-$half_w}]

        # coupling MIM, via side toward the axis
        if {$side > 0} {
            place $coupling_mim($name) $xm $mim_y($name) h
        } else {
            place $coupling_mim($name) $xm $mim_y($name)
        }
        set top_inner [expr {$xm - $side * ($mim_side / 2.0 - 0.925)}]
        set top_outer [expr {$xm + $side * ($mim_side / 2.0 + 0.535)}]
        rect m4 $top_inner [expr {$mim_y($name) + $mim_side / 2.0 - 1.0}] $top_outer $strap_bottom

        # varactor
        place $varactor($name) $xf $yf

        # source and drain to a metal2 plate that drops to VTUNE
        for {set finger 0} {$finger <= $fingers} {incr finger} {
            set x [expr {$xf + ($finger - $fingers / 2.0) * $pitch}]
            via 1 [expr {$x - 0.13}] [expr {$yf - $half_w + 0.32}] [expr {$x + 0.13}] [expr {$yf + $half_w - 0.58}]
        }
        rect m2 [expr {$xf - $sd_x - 0.25}] [expr {$yf - $half_w - 0.18}] [expr {$xf + $sd_x + 0.25}] [expr {$yf + $half_w - 0.53}]
        rect m2 [expr {$xf - 2.0}] [expr {$yf - $half_w - 0.18}] [expr {$xf + 2.0}] $bus_bottom(VTUNE)
        via 1 [expr {$xf - 1.8}] [expr {$bus_bottom(VTUNE) + 0.3}] [expr {$xf + 1.8}] [expr {$bus_top(VTUNE) - 0.3}]

        # well ring to its own net
        set wx1 [expr {$xf + $side * 3.0}]
        set wx2 [expr {$xf + $side * 4.3}]
        via 1 $wx1 [expr {$yf - $half_w - 0.785}] $wx2 [expr {$yf - $half_w - 0.525}]
        rect m2 [expr {$wx1 - $side * 0.05}] [expr {$yf - $half_w - 0.835}] [expr {$wx2 + $side * 0.05}] $bus_bottom($well)
        via 1 $wx1 [expr {$bus_bottom($well) + 0.3}] $wx2 [expr {$bus_top($well) - 0.3}]

        # gate resistor beside the varactor
        place $gate_res $xr $res_y

        # gate: fingers, resistor head and the MIM bottom plate
        rect m1 [expr {$xr - $side * ($gate_res_w / 2.0 - 0.05)}] 0.025 [expr {$xf + $side * ($sd_x - 0.165)}] 1.1
        via 1 [expr {$xr - 0.4}] 0.1 [expr {$xr + 0.4}] 0.8
        rect m2 [expr {$xr - 0.45}] 0.1 [expr {$xr + 0.45}] 2.0
        via 2 [expr {$xr - 0.4}] 1.3 [expr {$xr + 0.4}] 2.0
        rect m3 [expr {$xm - $side * $plate}] 1.2 [expr {$xm - $side * ($mim_side / 2.0 - 0.7)}] \
            [expr {$mim_y($name) - [mim_height $mim_side] + 0.1}]

        # gate bias: VSS through the guard ring, any other net on its own bus
        set foot [expr {$res_y - $res_head}]
        if {$bias eq "VSS"} {
            rect m1 [expr {$xr - $gate_res_w / 2.0 + 0.05}] [expr {$res_y - $res_ring}] \
                [expr {$xr + $gate_res_w / 2.0 - 0.05}] [expr {$foot + 0.5}]
        } else {
            via 1 [expr {$xr - 0.4}] [expr {$foot - 0.4}] [expr {$xr + 0.4}] [expr {$foot + 0.4}]
            rect m2 [expr {$xr - 0.45}] [expr {$foot + 0.4}] [expr {$xr + 0.45}] $bus_bottom($bias)
            via 1 [expr {$xr - 0.4}] [expr {$bus_bottom($bias) + 0.3}] [expr {$xr + 0.4}] [expr {$bus_top($bias) - 0.3}]
        }
    }

    # tank strap
    rect m4 [expr {$side * 1.5}] $strap_bottom [expr {$side * $edge}] $strap_top
}

# BUS BARS
foreach net $bus_nets {
    set reach [expr {$net eq "VSS" ? $ring_x : $ring_x - 1.0}]
    rect m1 -$reach $bus_bottom($net) $reach $bus_top($net)
}

# BIAS LADDER
# R1 and R2 in one row with BC on the axis, where no varactor drop runs. BC rises in metal2 to its bus
# and falls to CDBC; VDD comes in from the left edge in metal2 and climbs to its bus by the ring.
set r1_left [expr {-1.5 - $r1_l - 4.1}]
set r2_right [expr {1.5 + $r2_l + 4.1}]
place $r1 [expr {($r1_left - 1.5) / 2.0}] $ladder_y 90
place $r2 [expr {(1.5 + $r2_right) / 2.0}] $ladder_y 90

via 1 [expr {$r1_left + 0.2}] [expr {$ladder_y - 0.13}] [expr {$r1_left + 0.8}] [expr {$ladder_y + 0.13}]
rect m2 -$edge [expr {$ladder_y - 0.5}] [expr {$r1_left + 0.85}] [expr {$ladder_y + 0.5}]
if {[info exists bus_top(VDD)]} {
    set channel [expr {-$ring_x + 2.0}]
    rect m2 [expr {$channel - 0.5}] [expr {$ladder_y - 0.5}] [expr {$channel + 0.5}] [expr {$bus_top(VDD) - 0.2}]
    via 1 [expr {$channel - 0.4}] [expr {$bus_bottom(VDD) + 0.3}] [expr {$channel + 0.4}] [expr {$bus_top(VDD) - 0.3}]
}

rect m1 -2.5 [expr {$ladder_y - 0.25}] 2.5 [expr {$ladder_y + 0.25}]
via 1 -0.3 [expr {$ladder_y - 0.13}] 0.3 [expr {$ladder_y + 0.13}]
set patch_y [expr {$bias_mim_top + 1.85}]
rect m2 -0.5 [expr {$patch_y - 0.4}] 0.5 [expr {$bus_top(BC) - 0.2}]
via 1 -0.4 [expr {$bus_bottom(BC) + 0.3}] 0.4 [expr {$bus_top(BC) - 0.3}]
place $bias_mim 0 $bias_mim_y
stack 2 4 -0.4 [expr {$patch_y - 0.4}] 0.4 [expr {$patch_y + 0.4}]
rect m4 -0.6 [expr {$bias_mim_top - 1.0}] 0.6 [expr {$patch_y + 0.45}]

rect m1 [expr {$r2_right - 1.0}] [expr {$ladder_y - 0.25}] $ring_x [expr {$ladder_y + 0.25}]

# substrate tap rows either side of the ladder
tap_strip -$ring_x [expr {$lowest_bus - 1.585}] $ring_x [expr {$lowest_bus - 1.415}] 0
tap_strip -$ring_x [expr {$ladder_y - 2.585}] $ring_x [expr {$ladder_y - 2.415}] 0

# VTUNE FILTER
# Four MIMs with their via sides outward under one metal4 sheet, which climbs to the VTUNE bus at both sides.
foreach y [list $filter_top_y $filter_bottom_y] {
    place $filter_mim -$filter_x $y h
    place $filter_mim $filter_x $y
}
set sheet_x [expr {$filter_x + $filter_mim_side / 2.0 - 0.925}]
rect m4 -$sheet_x [expr {$filter_bottom_y - $filter_mim_side / 2.0 + 0.195}] \
    $sheet_x [expr {$filter_top_y + $filter_mim_side / 2.0 - 0.195}]
foreach side {-1 1} {
    set riser_x1 [expr {$side * ($sheet_x - 3.0)}]
    set riser_x2 [expr {$side * ($sheet_x - 0.6)}]
    rect m4 $riser_x1 [expr {$filter_top_y + $filter_mim_side / 2.0 - 1.0}] $riser_x2 [expr {$bus_top(VTUNE) - 0.2}]
    stack 1 4 [expr {$riser_x1 + $side * 0.2}] [expr {$bus_bottom(VTUNE) + 0.4}] \
        [expr {$riser_x2 - $side * 0.2}] [expr {$bus_top(VTUNE) - 0.4}]
}

# VSS plane: bottom plates of CDBC and the filter MIMs, tied to the ring
rect m3 -$edge $bottom $edge [expr {$bias_mim_top + 0.2}]
foreach side {-1 1} {
    stack 1 3 [expr {$side * ($ring_x - 0.35)}] [expr {$bottom + 1.0}] \
        [expr {$side * ($ring_x + 0.35)}] [expr {$bias_mim_top - 0.5}]
}
stack 1 3 [expr {-$ring_x + 1.0}] [expr {$ring_bottom - 0.35}] [expr {$ring_x - 1.0}] [expr {$ring_bottom + 0.35}]

# SUBSTRATE RING
set corner [expr {$ring_x + 0.085}]
tap_strip -$corner [expr {$ring_bottom - 0.085}] $corner [expr {$ring_bottom + 0.085}]
tap_strip -$corner [expr {$ring_top - 0.085}] $corner [expr {$ring_top + 0.085}]
tap_strip [expr {-$ring_x - 0.085}] [expr {$ring_bottom - 0.085}] [expr {-$ring_x + 0.085}] [expr {$ring_top + 0.085}]
tap_strip [expr {$ring_x - 0.085}] [expr {$ring_bottom - 0.085}] [expr {$ring_x + 0.085}] [expr {$ring_top + 0.085}]

# PORTS
via 1 [expr {-$ring_x - 0.3}] [expr {$bus_bottom(VSS) + 0.3}] [expr {-$ring_x + 0.3}] [expr {$bus_top(VSS) - 0.3}]
rect m2 -$edge [expr {$bus_bottom(VSS) + 0.2}] [expr {-$ring_x + 0.35}] [expr {$bus_top(VSS) - 0.2}]
via 1 [expr {-$ring_x + 1.4}] [expr {$bus_bottom(VTUNE) + 0.4}] [expr {-$ring_x + 2.2}] [expr {$bus_top(VTUNE) - 0.4}]
rect m2 -$edge [expr {$bus_bottom(VTUNE) + 0.3}] [expr {-$ring_x + 2.25}] [expr {$bus_top(VTUNE) - 0.3}]

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}
pin VDD metal2 -$edge [expr {$ladder_y - 0.5}] [expr {-$edge + 0.5}] [expr {$ladder_y + 0.5}] 1
pin TP metal4 [expr {-$edge / 2.0 - 1.0}] [expr {$strap_top - 2.0}] [expr {-$edge / 2.0 + 1.0}] $strap_top 2
pin TN metal4 [expr {$edge / 2.0 - 1.0}] [expr {$strap_top - 2.0}] [expr {$edge / 2.0 + 1.0}] $strap_top 3
pin VTUNE metal2 -$edge [expr {$bus_bottom(VTUNE) + 0.3}] [expr {-$edge + 0.5}] [expr {$bus_top(VTUNE) - 0.3}] 4
pin VSS metal2 -$edge [expr {$bus_bottom(VSS) + 0.2}] [expr {-$edge + 0.5}] [expr {$bus_top(VSS) - 0.2}] 5

select top cell
puts "errtank_var bounding box [box values]"
# Internal net names for the benches' probes, each on metal1 at a corner of its net, so that the
# project's own extraction (layout/extract.tcl) carries them
foreach {name x y} {
    ga1 -14.175 0.025
    ga2 1.53 0.025
    gc1 -32.2 0.025
    gc2 17.73 0.025
    bc -53.31 -23.85
} {
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    label $name c metal1
}

writeall force
quit -noprompt
