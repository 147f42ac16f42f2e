# TANK SIZES
set cf_side 13.4
set cs_side 10.45
set sw_finger_w 5.85
set sw_fingers 18

# BIAS AND DELAY RESISTORS
# Magic extracts a snaked res_high_po as nx segments plus a fixed length at each bend (0.0856 um
# for 0p69 and -0.167 um for 0p35 on this kit), so the segment length is sized for the extracted
# length to equal the schematic's.
set bias_l 100
set bias_nx 9
set bias_seg [expr {round(($bias_l - 0.0856 * ($bias_nx - 1)) / $bias_nx * 200) / 200.0}]
set delay_l 215
set delay_nx 15
set delay_seg [expr {round(($delay_l + 0.167 * ($delay_nx - 1)) / $delay_nx * 200) / 200.0}]
set cd_side 10

# FLOORPLAN
# The switched MIMs sit beside the switch, top-aligned with the fixed ones; the switch node planes
# cover whichever of the two is taller.
set half [expr {$sw_finger_w / 2.0}]
set strip_top [expr {$sw_fingers * 0.24}]
set plane_half [expr {max($cs_side / 2.0 + 0.2, $strip_top + 1.9)}]
set cs_gap [expr {$half + 1.5}]
set cf_gap [expr {$cs_gap + $cs_side + 2.0}]
set sw_y [expr {$cf_side + 0.2 - $plane_half}]
set top_y [expr {$cf_side + 2.8}]
set edge_x [expr {$cf_gap + $cf_side + 1.66}]
set block_x [expr {max($edge_x, 33.0)}]
set drop_x [expr {$block_x - 1.5}]

snap internal
cellname rename (UNNAMED) errtank_bank
load errtank_bank

proc grid {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Paints a shape and its mirror image about the tank axis.
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        return [getcell $cell child 0 0 parent [grid $x] [grid $y]]
    }
    return [getcell $cell $orient child 0 0 parent [grid $x] [grid $y]]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Via from metal1 to metal3 with the extra metal Magic's via types need.
proc stack12 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# FIXED AND SWITCHED MIMS
# The generator puts the capacitor 0.73 um left of the cell origin, beside a via3 column on the
# bottom plate. CF1 is mirrored so that column faces the block edge, away from the TP plate.
set cf [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side]
set cs [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cs_side l $cs_side]
set cf_x [expr {$cf_gap + $cf_side / 2.0}]
set cs_x [expr {$cs_gap + $cs_side / 2.0}]
place $cf [expr {-$cf_x - 0.73}] [expr {$cf_side / 2.0}] h
place $cf [expr {$cf_x + 0.73}] [expr {$cf_side / 2.0}]
place $cs [expr {-$cs_x + 0.73}] $sw_y
place $cs [expr {$cs_x - 0.73}] $sw_y h

# TP AND TN PLATES
pair metal4 [expr {-$cf_gap - $cf_side + 0.2}] [expr {$sw_y - $cs_side / 2.0 + 0.2}] [expr {-$cs_gap - 0.2}] $top_y

# VSS BOTTOM PLATES
# CF1 and CF2 carry opposite currents in the differential mode: they are joined by wide metal3
# below and above the switched capacitors so the return does not run round the block.
set bar_top [expr {min($sw_y - $cs_side / 2.0 - 1.5, $sw_y - $plane_half - 0.5)}]
rect metal3 -$block_x -1.7 $block_x -0.2
rect metal3 [expr {-$cf_gap - 0.2}] -0.2 [expr {$cf_gap + 0.2}] $bar_top
rect metal3 -$edge_x [expr {$cf_side + 1.4}] $edge_x [expr {$cf_side + 2.3}]
pair metal3 -$edge_x [expr {$cf_side + 0.2}] [expr {-$cf_gap + 0.2}] [expr {$cf_side + 1.4}]

# BAND SWITCH
# The switch lies across the axis with its fingers horizontal. Odd strips (SW1) rise to the SW1
# plane over the left half and even strips (SW2) to the SW2 plane over the right half, so both
# sides see the same path. Each strip has metal2 only over its own half, to keep the coupling
# across the open switch low.
set sw [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $sw_finger_w l 0.15 nf $sw_fingers guard 1 viagl 100]
place $sw 0 $sw_y 90

for {set k 0} {$k <= $sw_fingers} {incr k} {
    set y [expr {$sw_y + $strip_top - 0.48 * $k}]
    set side [expr {$k % 2 ? -1 : 1}]
    set x1 [expr {$side * 0.3}]
    set x2 [expr {$side * $half}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    rect via1 [expr {$side * 0.35}] [expr {$y - 0.13}] [expr {$side * ($half - 0.05)}] [expr {$y + 0.13}]
    rect via2 [expr {$side * 0.4}] [expr {$y - 0.14}] [expr {$side * ($half - 0.08)}] [expr {$y + 0.14}]
}
pair metal3 [expr {-$cs_gap - 0.2}] [expr {$sw_y - $plane_half}] -0.2 [expr {$sw_y + $plane_half}]

# switch gate: both ends of the fingers, joined below the guard ring
set gate_in [expr {$half + 0.16}]
set gate_out [expr {$half + 0.39}]
set loop_top [expr {$sw_y - $strip_top - 1.03}]
set loop_bottom [expr {$loop_top - 0.35}]
pair metal1 -$gate_out $loop_bottom -$gate_in [expr {$sw_y + $strip_top - 0.095}]
rect metal1 -$gate_out $loop_bottom $gate_out $loop_top
rect via1 -0.13 [expr {$loop_bottom + 0.045}] 0.13 [expr {$loop_top - 0.045}]
rect metal2 -0.15 $loop_bottom 0.15 $loop_top

# switch guard ring to the VSS strip above
set vss_top_y [expr {$cf_side + 1.85}]
rect metal1 -0.2 [expr {$sw_y + $strip_top + 0.5}] 0.2 $vss_top_y
stack12 0 $vss_top_y
stack23 0 $vss_top_y

# BIAS RESISTORS
# RL next to the axis and RH outside it on each side, SW ends at the top. The snake generator
# leaves its end contacts without mcon and metal1, which are drawn here.
set rbias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l $bias_seg nx $bias_nx snake 1 viagb 100]
set contact_x [expr {($bias_nx - 1) * 0.585}]
set ring_x [expr {$contact_x + 0.995}]
set res_y [expr {-3.3 - $bias_seg / 2.0 - 3.3325}]
set sw_tap [expr {$cs_gap - 0.5}]
set rl_x [expr {-$sw_tap - $contact_x}]
set rh_x [expr {$rl_x - 2 * $ring_x - 1.0}]
foreach x [list $rl_x $rh_x] {
    place $rbias $x $res_y
    place $rbias [expr {-$x}] $res_y h
}
set top_in [expr {$res_y + $bias_seg / 2.0 + 0.5225}]
set top_out [expr {$res_y + $bias_seg / 2.0 + 2.6825}]
set bottom_in [expr {$res_y - $bias_seg / 2.0 - 0.5225}]
set bottom_out [expr {$res_y - $bias_seg / 2.0 - 2.6825}]
set ring_bottom [expr {$res_y - $bias_seg / 2.0 - 3.3625}]
foreach x [list $rl_x $rh_x] {
    foreach {cx y1 y2} [list [expr {$x + $contact_x}] $top_in $top_out [expr {$x - $contact_x}] $bottom_out $bottom_in] {
        pair viali [expr {$cx - 0.265}] [expr {$y1 + 0.085}] [expr {$cx + 0.265}] [expr {$y2 - 0.09}]
        pair metal1 [expr {$cx - 0.295}] [expr {$y1 + 0.025}] [expr {$cx + 0.295}] [expr {$y2 - 0.03}]
    }
}

# SW1 and SW2 to the bias resistors
set sw_route_y -2.55
set sw_via_y [expr {$sw_y - $plane_half + 0.25}]
foreach x [list [expr {$rl_x + $contact_x}] [expr {$rh_x + $contact_x}]] {
    pair metal1 [expr {$x - 0.2}] [expr {$top_out - 0.5}] [expr {$x + 0.2}] [expr {$sw_route_y + 0.2}]
    stack12 $x $sw_route_y
    stack12 [expr {-$x}] $sw_route_y
}
pair metal2 [expr {$rh_x + $contact_x - 0.2}] [expr {$sw_route_y - 0.15}] [expr {$rl_x + $contact_x + 0.2}] [expr {$sw_route_y + 0.15}]
pair metal2 [expr {-$sw_tap - 0.15}] $sw_route_y [expr {-$sw_tap + 0.15}] $sw_via_y
stack23 -$sw_tap $sw_via_y
stack23 $sw_tap $sw_via_y

# RL to VSS, RH to BANDB
set bus_y -22.5
set rl_bottom [expr {$rl_x - $contact_x}]
set rh_bottom [expr {$rh_x - $contact_x}]
pair metal1 [expr {$rl_bottom - 0.295}] [expr {$ring_bottom + 0.23}] [expr {$rl_bottom + 0.295}] [expr {$bottom_out + 0.5}]
foreach x [list $rh_bottom [expr {-$rh_bottom}]] {
    stack12 $x [expr {$bottom_in - 1.0}]
    stack23 $x $bus_y
}
pair metal2 [expr {$rh_bottom - 0.15}] $bus_y [expr {$rh_bottom + 0.15}] [expr {$bottom_in - 1.0}]
rect metal3 [expr {$rh_bottom - 0.2}] [expr {$bus_y - 0.3}] [expr {-$rh_bottom + 0.2}] [expr {$bus_y + 0.3}]

# BAND LOGIC
# Inverter and NAND in three columns left of the axis, pfets above with their rings tied to VDD
# along the top, nfets below with their rings tied to VSS along the bottom. Each gate has one
# contact, facing the gap between the rows; the offsets below are the generated cells'.
set xa -7.4
set xb -4.8
set xc -2.2
set vdd_y -24.0
set vss_y -33.2
set p1 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]
set p2 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]
set n1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
set n2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
place $p1 $xa [expr {$vdd_y - 1.27}]
place $p2 $xb [expr {$vdd_y - 1.77}]
place $p2 $xc [expr {$vdd_y - 1.77}]
place $n1 $xa [expr {$vss_y + 0.995}]
place $n2 $xb [expr {$vss_y + 1.745}]
place $n2 $xc [expr {$vss_y + 1.745}]
rect nwell [expr {$xa - 1.055}] [expr {$vdd_y - 3.69}] [expr {$xc + 1.055}] [expr {$vdd_y + 0.15}]

# rails and sources
rect metal1 -$block_x [expr {$vdd_y - 0.23}] [expr {$xc + 0.765}] [expr {$vdd_y + 0.15}]
rect metal1 [expr {-$drop_x - 0.5}] [expr {$vss_y - 0.3}] [expr {$xc + 0.765}] [expr {$vss_y + 0.23}]
foreach x [list $xa $xb $xc] {
    rect metal1 [expr {$x - 0.335}] [expr {$vdd_y - 0.6}] [expr {$x - 0.105}] [expr {$vdd_y - 0.2}]
}
rect metal1 [expr {$xa - 0.335}] [expr {$vss_y + 0.2}] [expr {$xa - 0.105}] [expr {$vss_y + 0.6}]
rect metal1 [expr {$xc + 0.105}] [expr {$vss_y + 0.2}] [expr {$xc + 0.335}] [expr {$vss_y + 0.6}]

# drain vias
set p_via_y [expr {$vdd_y - 0.99}]
set n_via_y [expr {$vss_y + 0.84}]
foreach {x y} [list [expr {$xa + 0.22}] $p_via_y [expr {$xa + 0.22}] $n_via_y \
        [expr {$xb + 0.22}] $p_via_y [expr {$xb + 0.22}] $n_via_y [expr {$xb - 0.22}] $n_via_y \
        [expr {$xc + 0.22}] $p_via_y [expr {$xc - 0.22}] $n_via_y] {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gates
set gap_y [expr {$vdd_y - 4.4}]
rect metal1 [expr {$xa - 0.145}] [expr {$vss_y + 1.25}] [expr {$xa + 0.145}] [expr {$vdd_y - 1.795}]
foreach x [list $xb $xc] {
    rect metal1 [expr {$x - 0.145}] [expr {$vss_y + 2.75}] [expr {$x + 0.145}] [expr {$vdd_y - 2.795}]
}
rect metal1 -$block_x [expr {$gap_y - 0.55}] $xa [expr {$gap_y - 0.25}]
rect metal1 [expr {$xb - 1.0}] [expr {$gap_y - 0.17}] $xb [expr {$gap_y + 0.17}]
rect metal1 $xc [expr {$gap_y - 0.97}] [expr {$xc + 1.0}] [expr {$gap_y - 0.63}]
rect via1 [expr {$xb - 0.93}] [expr {$gap_y - 0.13}] [expr {$xb - 0.67}] [expr {$gap_y + 0.13}]
rect via1 [expr {$xc + 0.67}] [expr {$gap_y - 0.93}] [expr {$xc + 0.93}] [expr {$gap_y - 0.67}]

# BANDB
rect metal2 [expr {$xa + 0.09}] [expr {$n_via_y - 0.16}] [expr {$xa + 0.35}] [expr {$p_via_y + 0.16}]
rect metal2 [expr {$xa - 1.55}] [expr {$gap_y - 0.17}] [expr {$xb - 0.64}] [expr {$gap_y + 0.17}]
rect metal2 [expr {$xa - 1.55}] [expr {$gap_y - 0.17}] [expr {$xa - 1.25}] $bus_y
stack23 [expr {$xa - 1.4}] $bus_y

# BANDG
set jog_y [expr {$vdd_y + 0.55}]
rect metal2 [expr {$xb + 0.09}] [expr {$n_via_y - 0.16}] [expr {$xb + 0.35}] [expr {$jog_y + 0.3}]
rect metal2 [expr {$xc + 0.09}] [expr {$p_via_y - 0.16}] [expr {$xc + 0.35}] [expr {$jog_y + 0.3}]
rect metal2 [expr {$xb + 0.09}] $jog_y 0.15 [expr {$jog_y + 0.3}]
rect metal2 -0.15 $jog_y 0.15 $loop_top

# NX
set nx_y [expr {$vss_y - 0.8}]
rect metal2 [expr {$xb - 0.35}] $nx_y [expr {$xb - 0.09}] [expr {$n_via_y + 0.16}]
rect metal2 [expr {$xc - 0.35}] $nx_y [expr {$xc - 0.09}] [expr {$n_via_y + 0.16}]
rect metal2 [expr {$xb - 0.35}] $nx_y [expr {$xc - 0.09}] [expr {$nx_y + 0.3}]

# DELAY RESISTOR AND CAPACITOR
set rd_x 10.0
set rd_y -31.5
set rd_contact [expr {($delay_nx - 1) * 0.415}]
set rd [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $delay_seg nx $delay_nx snake 1 viagb 100]
place $rd $rd_x $rd_y
set rd_top [expr {$rd_x + $rd_contact}]
set rd_bottom [expr {$rd_x - $rd_contact}]
foreach {cx y1 y2} [list $rd_top [expr {$rd_y + $delay_seg / 2.0 - 2.16}] [expr {$rd_y + $delay_seg / 2.0}] \
        $rd_bottom [expr {$rd_y - $delay_seg / 2.0}] [expr {$rd_y - $delay_seg / 2.0 + 2.16}]] {
    rect viali [expr {$cx - 0.095}] [expr {$y1 + 0.085}] [expr {$cx + 0.095}] [expr {$y2 - 0.09}]
    rect metal1 [expr {$cx - 0.125}] [expr {$y1 + 0.025}] [expr {$cx + 0.125}] [expr {$y2 - 0.03}]
}
rect metal1 [expr {$rd_top - 0.2}] [expr {$rd_y + $delay_seg / 2.0 - 0.6}] [expr {$rd_top + 0.2}] [expr {$bus_y + 0.2}]
stack12 $rd_top $bus_y
stack23 $rd_top $bus_y

set bd_y [expr {$rd_y - $delay_seg / 2.0 + 1.08}]
set cd_x 24.5
set cd_y -33.0
set bd_x 16.9
stack12 $rd_bottom $bd_y
rect metal2 [expr {$rd_bottom - 0.15}] $bd_y [expr {$rd_bottom + 0.15}] [expr {$gap_y - 0.63}]
rect metal2 [expr {$xc + 0.64}] [expr {$gap_y - 0.97}] [expr {$rd_bottom + 0.15}] [expr {$gap_y - 0.63}]
rect metal2 [expr {$rd_bottom - 0.15}] [expr {$bd_y - 0.15}] [expr {$bd_x + 0.15}] [expr {$bd_y + 0.15}]
rect metal2 [expr {$bd_x - 0.15}] $bd_y [expr {$bd_x + 0.15}] $cd_y
stack23 $bd_x $cd_y
rect metal3 [expr {$bd_x - 0.4}] [expr {$cd_y - 0.4}] [expr {$bd_x + 0.4}] [expr {$cd_y + 0.4}]
rect via3 [expr {$bd_x - 0.2}] [expr {$cd_y - 0.2}] [expr {$bd_x + 0.2}] [expr {$cd_y + 0.2}]

set cdcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cd_side l $cd_side]
place $cdcell [expr {$cd_x + 0.73}] $cd_y
rect metal4 [expr {$bd_x - 0.5}] [expr {$cd_y - 1.0}] [expr {$cd_x - $cd_side / 2.0 + 0.4}] [expr {$cd_y + 1.0}]

# CD to VSS
set rail_y -39.6
rect metal3 [expr {$cd_x - $cd_side / 2.0 + 0.5}] [expr {$rail_y - 0.4}] [expr {$cd_x + $cd_side / 2.0 - 0.5}] [expr {$cd_y - $cd_side / 2.0 - 0.2}]
foreach x [list [expr {$cd_x - 3.5}] $cd_x [expr {$cd_x + 3.5}]] {
    stack12 $x $rail_y
    stack23 $x $rail_y
}

# VSS RAILS AND DROPS
rect metal1 [expr {-$drop_x - 0.5}] [expr {$rail_y - 0.4}] [expr {$drop_x + 0.5}] [expr {$rail_y + 0.4}]
rect metal1 [expr {-$drop_x - 0.5}] [expr {$ring_bottom - 0.37}] [expr {$drop_x + 0.5}] [expr {$ring_bottom + 0.23}]
pair metal2 [expr {-$drop_x - 0.5}] $rail_y [expr {-$drop_x + 0.5}] -1.0
foreach x [list -$drop_x $drop_x] {
    stack23 $x -1.0
    stack12 $x [expr {$ring_bottom - 0.07}]
    stack12 $x $rail_y
}
stack12 -$drop_x [expr {$vss_y - 0.035}]

# PORTS
set port_x [expr {-$block_x + 0.4}]
foreach {y} [list [expr {$gap_y - 0.4}] [expr {$vdd_y - 0.04}]] {
    stack12 $port_x $y
    stack23 $port_x $y
    rect metal3 -$block_x [expr {$y - 0.4}] [expr {$port_x + 0.4}] [expr {$y + 0.4}]
}
port_label VDD 1 metal3 -$block_x [expr {$vdd_y - 0.44}] $port_x [expr {$vdd_y + 0.36}]
port_label BAND 2 metal3 -$block_x [expr {$gap_y - 0.8}] $port_x $gap_y
port_label TP 3 metal4 [expr {-$cf_x - 1.0}] [expr {$top_y - 0.5}] [expr {-$cf_x + 1.0}] $top_y
port_label TN 4 metal4 [expr {$cf_x - 1.0}] [expr {$top_y - 0.5}] [expr {$cf_x + 1.0}] $top_y
port_label VSS 5 metal3 -$block_x -1.7 $port_x -0.2

# switch node names for the benches' probes
foreach {name x} {SW1 -1.2 SW2 0.7} {
    box [grid $x] [grid [expr {$sw_y + $plane_half - 0.5}]] [grid [expr {$x + 0.5}]] [grid [expr {$sw_y + $plane_half}]]
    label $name c metal3
}

select top cell
writeall force
