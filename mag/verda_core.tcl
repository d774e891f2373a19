# verda_core: gain cells, trims and terminations in a strip, then the decap and the bias, joined on metal
set pitch 120
set cell_left 80
set term_d_left 2
set bias_margin 1
set trim_gap 5
set decap_gap 30
set term_gap 3
set term_g_bottom 22
set channel 30
set route 2
set vdd_link 10
set vgb_tap 100
set vss_tie 5

snap internal
set um 200
proc internal {value} {
    global um
    return [expr {round($value * $um)}]
}

# Leaf outlines and pins
# Pins are read from each leaf's own file, so a leaf may change inside its outline.
proc read_pins {cell} {
    set pins [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line - layer x1 y1 x2 y2 name]} {
            dict set pins $name [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $pins
}
set leaves {verda_gc verda_trim_g verda_trim_d verda_term_g verda_term_d verda_decap verda_bias}
foreach cell $leaves {
    load $cell
    select top cell
    set outline($cell) [box values]
    set leaf_pins($cell) [read_pins $cell]
}
load verda_core

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Metals from low to high over one rectangle, with the vias between them inset
set metals {metal1 metal2 metal3 metal4 metal5}
set vias {via1 via2 via3 via4}
proc stack {x1 y1 x2 y2 low high} {
    global metals vias
    for {set k [expr {$low - 1}]} {$k < $high} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
    }
    for {set k [expr {$low - 1}]} {$k < $high - 1} {incr k} {
        set inset [internal [expr {$k == 3 ? 0.3 : 0.2}]]
        rect [lindex $vias $k] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Placement: orientation N, FS (upside down) or R270 (pins on the top edge turned to the left),
# then the outline's lower left corner moved to x y
proc place {cell instance orientation x y} {
    global placed
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    switch -- $orientation {
        N {}
        FS {upsidedown}
        R270 {rotate 270}
        default {error "unknown orientation $orientation"}
    }
    lassign [select bbox] x1 y1 x2 y2
    move e [expr {$x - $x1}]
    move n [expr {$y - $y1}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set placed($instance) [list $cell $orientation $x $y]
    return [list $x1 $y1 $x2 $y2]
}

# A leaf pin's rectangle where the instance sits
proc pin {instance name} {
    global placed outline leaf_pins
    lassign $placed($instance) cell orientation px py
    lassign $outline($cell) bx1 by1 bx2 by2
    if {![dict exists $leaf_pins($cell) $name]} {
        error "$cell has no pin $name"
    }
    lassign [dict get $leaf_pins($cell) $name] x1 y1 x2 y2
    switch -- $orientation {
        N {set corners [list [expr {$px + $x1 - $bx1}] [expr {$py + $y1 - $by1}] [expr {$px + $x2 - $bx1}] [expr {$py + $y2 - $by1}]]}
        FS {set corners [list [expr {$px + $x1 - $bx1}] [expr {$py + $by2 - $y1}] [expr {$px + $x2 - $bx1}] [expr {$py + $by2 - $y2}]]}
        R270 {set corners [list [expr {$px + $by2 - $y1}] [expr {$py + $x1 - $bx1}] [expr {$px + $by2 - $y2}] [expr {$py + $x2 - $bx1}]]}
    }
    lassign $corners ax1 ay1 ax2 ay2
    return [list [expr {min($ax1, $ax2)}] [expr {min($ay1, $ay2)}] [expr {max($ax1, $ax2)}] [expr {max($ay1, $ay2)}]]
}
proc centre_x {box} {return [expr {([lindex $box 0] + [lindex $box 2]) / 2}]}
proc centre_y {box} {return [expr {([lindex $box 1] + [lindex $box 3]) / 2}]}

# Core height from the bias turned on its side
lassign $outline(verda_bias) bx1 by1 bx2 by2
set height [expr {$bx2 - $bx1 + 2 * [internal $bias_margin]}]
set half [internal [expr {$route / 2.0}]]
set route_w [internal $route]

# Gain cells, centred between the two long edges
lassign $outline(verda_gc) gx1 gy1 gx2 gy2
set cell_y [expr {($height - ($gy2 - $gy1)) / 2}]
foreach k {1 2 3} {
    set cell_box($k) [place verda_gc XGC$k N [internal [expr {$cell_left + ($k - 1) * $pitch}]] $cell_y]
}
set cell_bottom $cell_y
set cell_top [lindex $cell_box(1) 3]
set cell3_right [lindex $cell_box(3) 2]

# Trims under and over cell 2, their middle plates in line with its gate and drain
# The gate trim is turned over, so both trims have their VSS bar towards the cells.
lassign $outline(verda_trim_g) tx1 ty1 tx2 ty2
set trim_g_x [expr {[centre_x [pin XGC2 G]] - ([centre_x [dict get $leaf_pins(verda_trim_g) N4]] - $tx1)}]
set trim_g_box [place verda_trim_g XTRIMG FS $trim_g_x [expr {$cell_bottom - [internal $trim_gap] - ($ty2 - $ty1)}]]
lassign $outline(verda_trim_d) tx1 ty1 tx2 ty2
set trim_d_x [expr {[centre_x [pin XGC2 D]] - ([centre_x [dict get $leaf_pins(verda_trim_d) N4]] - $tx1)}]
set trim_d_box [place verda_trim_d XTRIMD N $trim_d_x [expr {$cell_top + [internal $trim_gap]}]]

# Decap right of the strip, on the bottom edge; the bias beyond it, pins facing the decap
set decap_x [expr {$cell3_right + [internal $decap_gap]}]
set decap_box [place verda_decap XDEC N $decap_x 0]
set decap_right [lindex $decap_box 2]
set bias_left [expr {$decap_right + [internal $channel]}]
set bias_box [place verda_bias XBIAS R270 $bias_left [internal $bias_margin]]
set width [lindex $bias_box 2]

# Terminations: R_TG right of G6 with GT below it, R_TD in the top left corner with DT above it
set term_g_box [place verda_term_g XTERMG FS [expr {[centre_x [pin XGC3 G]] + $half + [internal $term_gap]}] [internal $term_g_bottom]]
lassign $outline(verda_term_d) rx1 ry1 rx2 ry2
set term_d_box [place verda_term_d XTERMD FS [internal $term_d_left] [expr {$height - [internal $bias_margin] - ($ry2 - $ry1)}]]

# Bias pins
foreach name {IREF VGB VCAS PDA KICK KICKR VDD VSS VSSO} {
    set bias_pin($name) [pin XBIAS $name]
}
set vdd_y1 [lindex $bias_pin(VDD) 1]
set vdd_y2 [lindex $bias_pin(VDD) 3]

# Shunt nodes
# The coils land on a metal5 pad beside the trim, so the node's metal4 runs only from the cell and the
# trim plates to that pad. Its width keeps the series R under an ohm, which at 3 GHz would otherwise act
# as a loss across the whole node.
set lift [internal 2.2]
set overlap [internal 0.4]
set node_w [internal 6]
set node_half [expr {$node_w / 2}]
set pad_half [internal 5]
set branch_gap [expr {[internal 2] + $pad_half}]
set branch_y(G) [expr {[lindex $trim_g_box 1] - $branch_gap}]
set branch_y(D) [expr {[lindex $trim_d_box 3] + $branch_gap}]
# Cell 2's route crosses its trims and stays narrow there, under the 3 um at which metal4's wide spacing applies.
array set width_of [list 1 $node_half 2 $half 3 $node_half]
foreach k {1 2 3} {
    set gx [centre_x [pin XGC$k G]]
    rect metal2 [expr {$gx - $node_half}] [expr {$cell_bottom - $lift - $overlap}] [expr {$gx + $node_half}] [expr {$cell_bottom + $overlap}]
    stack [expr {$gx - $node_half}] [expr {$cell_bottom - $lift - $overlap}] [expr {$gx + $node_half}] [expr {$cell_bottom - [internal 0.2]}] 2 4
    rect metal4 [expr {$gx - $width_of($k)}] [expr {$branch_y(G) - $node_half}] [expr {$gx + $width_of($k)}] [expr {$cell_bottom - [internal 0.2]}]

    set dx [centre_x [pin XGC$k D]]
    rect metal2 [expr {$dx - $node_half}] [expr {$cell_top - $overlap}] [expr {$dx + $node_half}] [expr {$cell_top + $lift + $overlap}]
    stack [expr {$dx - $node_half}] [expr {$cell_top + [internal 0.2]}] [expr {$dx + $node_half}] [expr {$cell_top + $lift + $overlap}] 2 4
    rect metal4 [expr {$dx - $width_of($k)}] [expr {$cell_top + [internal 0.2]}] [expr {$dx + $width_of($k)}] [expr {$branch_y(D) + $node_half}]
}

# Outer trim plates down (gate) or up (drain) to a branch that runs across to the cell's route
# The branches leave the trim on its outer side, because each MIM's bottom plate comes up to metal4
# along its right edge and a branch straight out of N6 would touch VSS.
foreach trim {XTRIMG XTRIMD} side {G D} {
    set y $branch_y($side)
    foreach node {N2 N6} k {1 3} {
        set plate [pin $trim $node]
        set px [centre_x $plate]
        set x [centre_x [pin XGC$k $side]]
        rect metal4 [expr {$px - $node_half}] [centre_y $plate] [expr {$px + $node_half}] $y
        rect metal4 [expr {min($px, $x) - $node_half}] [expr {$y - $node_half}] [expr {max($px, $x) + $node_half}] [expr {$y + $node_half}]
        set pad_x($side$k) [expr {($px + $x) / 2}]
    }
    set pad_x(${side}2) [centre_x [pin XGC2 $side]]
}

# Coil pads, midway along each outer branch and on the end of the middle route
foreach side {G D} {
    set y $branch_y($side)
    foreach k {1 2 3} node {2 4 6} {
        set x $pad_x($side$k)
        set pin_box($side$node) [list [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]]
        stack {*}$pin_box($side$node) 4 5
    }
}

# R_TG: GT from the bottom edge, VGB across to C_GB's plate
set head [pin XTERMG A]
set x [centre_x $head]
stack [expr {$x - $half}] [lindex $head 1] [expr {$x + $half}] [lindex $head 3] 2 4
rect metal4 [expr {$x - $half}] 0 [expr {$x + $half}] [lindex $head 3]
set pin_box(GT) [list [expr {$x - $half}] 0 [expr {$x + $half}] $route_w]
set head [pin XTERMG B]
set plate [pin XDEC VGB]
set plate_overlap [internal 1]
stack [lindex $head 0] [lindex $head 1] [lindex $head 2] [lindex $head 3] 2 4
rect metal4 [lindex $head 0] [lindex $head 1] [expr {[lindex $plate 0] + $plate_overlap}] [lindex $head 3]

# R_TD: DT to the top edge, VDD down from the strap
set head [pin XTERMD B]
set x [centre_x $head]
stack [expr {$x - $half}] [lindex $head 1] [expr {$x + $half}] [lindex $head 3] 2 4
rect metal4 [expr {$x - $half}] [lindex $head 1] [expr {$x + $half}] $height
set pin_box(DT) [list [expr {$x - $half}] [expr {$height - $route_w}] [expr {$x + $half}] $height]
set head [pin XTERMD A]
set link_x1 [expr {[lindex $term_d_box 2] + [internal 2]}]
set link_x2 [expr {$link_x1 + [internal $vdd_link]}]
rect metal2 [expr {[lindex $head 2] - [internal 1]}] [lindex $head 1] $link_x2 [lindex $head 3]
stack $link_x1 [lindex $head 1] $link_x2 [lindex $head 3] 2 5
rect metal5 $link_x1 [lindex $head 1] $link_x2 $vdd_y2

# VDD strap from the bias along the top, over the drain routes, to R_TD
set bias_edge [lindex $bias_pin(VDD) 0]
stack [expr {$bias_edge - [internal 8]}] $vdd_y1 [expr {$bias_edge + [internal 0.2]}] $vdd_y2 4 5
rect metal5 $link_x1 $vdd_y1 $bias_edge $vdd_y2

# C_DD's VDD head joined to the strap through the channel side
set head [pin XDEC VDD]
set link_right [expr {$decap_right + [internal 10]}]
rect metal4 [lindex $head 0] [lindex $head 1] $link_right $vdd_y2
stack [lindex $head 0] $vdd_y1 $link_right $vdd_y2 4 5
rect metal5 [lindex $head 0] $vdd_y1 $link_right $height
set pin_box(VDD) [list [lindex $head 0] [expr {$height - [internal 2]}] $link_right $height]

# Cells' ground plane
# The cells' 14.4 mA returns on a metal5 plane round the shunt-node routes, down both sides and the
# gaps to a pin along the bottom edge, where the chip's ground grid lands. The bias and the decap have
# their own sheet, which meets the plane at one tie, so the replica's ground carries no cell current.
# The tie is at the strip's right end because there, with the bias's own drop added, the bias's ground
# comes within 0.2 mV of every cell's source.
set plane_x2 [expr {$decap_x - [internal 1.8]}]
set strip_y1 [expr {$cell_bottom + [internal 0.5]}]
set strip_y2 [expr {$cell_top + [internal 0.8]}]
set pads_y1 [expr {$branch_y(G) - $pad_half - [internal 2]}]
set pads_y2 [expr {$branch_y(G) + $pad_half + [internal 2]}]
set side_x2 [expr {[centre_x [pin XGC1 G]] - $node_half - [internal 2]}]
set side_x1 [expr {[centre_x [pin XGC3 G]] + $node_half + [internal 2]}]
set term_top [expr {[lindex $term_g_box 3] + [internal 2.4]}]

# Below the gate pads, up both sides, along the strip and into the gaps
rect metal5 [internal 2] 0 [expr {[lindex $term_g_box 0] - [internal 2]}] $term_top
rect metal5 [internal 2] $term_top $plane_x2 $pads_y1
rect metal5 [internal 2] 0 $side_x2 $strip_y2
rect metal5 $side_x1 $term_top $plane_x2 $strip_y2
rect metal5 [internal 2] $strip_y1 $plane_x2 $strip_y2
stack [expr {[lindex $cell_box(1) 2] + [internal 1]}] $pads_y2 [expr {min([lindex $trim_g_box 0], [lindex $trim_d_box 0]) - [internal 1]}] $strip_y2 4 5
stack [expr {max([lindex $trim_g_box 2], [lindex $trim_d_box 2]) + [internal 1]}] $pads_y2 [expr {[lindex $cell_box(3) 0] - [internal 1]}] $strip_y2 4 5

# Bridges across the gate pads' row, either side of the trim, from the gaps down to the plane
# They give cell 2 a short way down. The branches to the shunt nodes run on metal4 along that row, so
# each bridge passes under them on metal1 and metal2, which adds about 6 fF to G2 and to G6. Metal5
# over a branch would add twice that. Cells 1 and 3 go down the sides and get no bridge.
set branch_y1 [expr {$branch_y(G) - $node_half - [internal 1]}]
set branch_y2 [expr {$branch_y(G) + $node_half + [internal 1]}]
set bridges [list \
    [expr {[lindex $pin_box(G2) 2] + [internal 2]}] [expr {min([lindex $trim_g_box 0], [lindex $trim_d_box 0]) - [internal 1]}] \
    [expr {max([lindex $trim_g_box 2], [lindex $trim_d_box 2]) + [internal 1]}] [expr {[lindex $pin_box(G6) 0] - [internal 2]}]]
foreach {x1 x2} $bridges {
    stack $x1 $pads_y1 $x2 $branch_y1 1 5
    stack $x1 $branch_y2 $x2 $pads_y2 1 5
    rect metal1 $x1 $pads_y1 $x2 $pads_y2
    rect metal2 $x1 $pads_y1 $x2 $pads_y2
}

# The pin runs along the bottom edge under the whole strip, up to R_TG.
set pin_box(VSS) [list [internal 2] 0 [expr {[lindex $term_g_box 0] - [internal 2]}] [internal 2]]

# Bias and decap sheet
# Its top stays 1.6 um under the VGB route. It leaves C_CAS uncovered, so that VCAS, which the wake
# is timed on, gains no capacitance.
set sheet_y2 [expr {[lindex $decap_box 3] + [internal 6] - [internal 1.6]}]
set sheet_x2 [expr {$bias_left - [internal 8]}]
lassign [pin XDEC VCAS] column_x1 column_y1 column_x2 -
rect metal5 $decap_x 0 [expr {$column_x1 - [internal 1]}] $sheet_y2
rect metal5 [expr {$column_x2 + [internal 1]}] 0 $sheet_x2 $sheet_y2
rect metal5 $decap_x 0 $sheet_x2 [expr {$column_y1 - [internal 2]}]
lassign [pin XDEC VSS] - bar_y1 - bar_y2
stack $decap_x $bar_y1 $decap_right $bar_y2 4 5
set tie_y [expr {$strip_y2 - [internal $vss_tie]}]
rect metal5 $plane_x2 [expr {$tie_y - [internal 10]}] $decap_x $tie_y

# VSS through the cell row, on the cells' source bars, up to the plane
lassign [pin XGC1 VSS] - row_y1 - row_y2
set row_x1 [expr {[lindex $cell_box(1) 0] - [internal 6]}]
rect metal3 $row_x1 $row_y1 $plane_x2 $row_y2
set gap_left $row_x1
foreach k {1 2 3 end} {
    if {$k eq "end"} {
        set gap_right $plane_x2
    } else {
        set x [lindex $cell_box($k) 0]
        set gap_right [expr {$x - [internal 0.5]}]
        lassign [pin XGC$k VSS] bar_x1 bar_y1 - bar_y2
        rect via2 [expr {$x + [internal 0.6]}] [expr {$bar_y1 + [internal 0.2]}] [expr {$x + [internal 30]}] [expr {$bar_y2 - [internal 0.2]}]
        stack [expr {$x + [internal 0.6]}] $row_y1 [expr {$x + [internal 26]}] $row_y2 3 5
        # Metal4 runs 1.8 um past the bar, over the cell's X fingers, for a second row of via4.
        stack [expr {$x + [internal 0.6]}] $row_y1 [expr {$x + [internal 26]}] [expr {$row_y2 + [internal 1.8]}] 4 5
    }
    stack $gap_left $strip_y1 $gap_right $strip_y2 3 5
    if {$k ne "end"} {
        set gap_left [expr {[lindex $cell_box($k) 2] + [internal 0.5]}]
    }
}

# Trim bars down and up to the row, beside cell 2
set tie_x1 [expr {[lindex $cell_box(2) 0] - [internal 3]}]
set tie_x2 [expr {[lindex $cell_box(2) 0] - [internal 0.8]}]
rect metal3 $tie_x1 [lindex [pin XTRIMG VSS] 1] $tie_x2 $row_y2
rect metal3 $tie_x1 $row_y1 $tie_x2 [lindex [pin XTRIMD VSS] 3]

# VCAS: each cascode gate lifted to one metal5 line over the cells, up past cell 3 and along the top
# to the bias, with C_CAS tapped on the way
set vcas_y1 [expr {$cell_top + [internal 2.4]}]
set vcas_y2 [expr {$vcas_y1 + $route_w}]
foreach k {1 2 3} {
    lassign [pin XGC$k VCAS] x1 - x2 -
    rect metal2 $x1 [expr {$cell_top - $overlap}] $x2 $vcas_y2
    stack [expr {$x1 - [internal 0.25]}] $vcas_y1 [expr {$x2 + [internal 0.25]}] $vcas_y2 2 5
}
set vcas_x1 [expr {[lindex [pin XGC1 VCAS] 0] - [internal 0.25]}]
set riser_x1 [expr {$cell3_right + [internal 6]}]
set riser_x2 [expr {$riser_x1 + $route_w}]
set top_y2 [expr {$vdd_y1 - [internal 4.5]}]
set top_y1 [expr {$top_y2 - $route_w}]
rect metal5 $vcas_x1 $vcas_y1 $riser_x2 $vcas_y2
rect metal5 $riser_x1 $vcas_y1 $riser_x2 $top_y2
set drop_x1 [expr {$bias_left - [internal 12]}]
set drop_x2 [expr {$drop_x1 + $route_w}]
rect metal5 $riser_x1 $top_y1 $drop_x2 $top_y2
lassign $bias_pin(VCAS) - pin_y1 - pin_y2
rect metal4 $drop_x1 $pin_y1 [expr {$bias_left + [internal 0.2]}] $pin_y2
rect metal4 $drop_x1 $top_y1 $drop_x2 $pin_y2
stack $drop_x1 $top_y1 $drop_x2 $top_y2 4 5
set column [pin XDEC VCAS]
set x [centre_x $column]
rect metal4 [expr {$x - [internal 2]}] [expr {[lindex $column 3] - [internal 1]}] [expr {$x + [internal 2]}] $top_y2
stack [expr {$x - [internal 2]}] $top_y1 [expr {$x + [internal 2]}] $top_y2 4 5

# VGB: from the bias up over the decap's top edge, then down onto C_GB's plate
lassign $bias_pin(VGB) - pin_y1 - pin_y2
set up_x1 [expr {$bias_left - [internal 4]}]
set up_x2 [expr {$up_x1 + $route_w}]
set vgb_y1 [expr {[lindex $decap_box 3] + [internal 6]}]
set vgb_y2 [expr {$vgb_y1 + $route_w}]
rect metal4 $up_x1 $pin_y1 [expr {$bias_left + [internal 0.2]}] $pin_y2
stack $up_x1 $pin_y1 $up_x2 $pin_y2 4 5
rect metal5 $up_x1 $pin_y1 $up_x2 $vgb_y2
set plate [pin XDEC VGB]
set x [expr {[lindex $plate 0] + [internal $vgb_tap]}]
rect metal5 $x $vgb_y1 $up_x2 $vgb_y2
rect metal4 $x [expr {[lindex $decap_box 3] - [internal 1]}] [expr {$x + $route_w}] $vgb_y2
stack $x $vgb_y1 [expr {$x + $route_w}] $vgb_y2 4 5

# IREF down the channel to the bottom edge
lassign $bias_pin(IREF) - pin_y1 - pin_y2
set x1 [expr {$bias_left - [internal 5]}]
set x2 [expr {$x1 + [internal 1]}]
rect metal4 $x1 $pin_y1 [expr {$bias_left + [internal 0.2]}] $pin_y2
rect metal4 $x1 0 $x2 $pin_y2
set pin_box(IREF) [list $x1 0 $x2 [internal 1]]

# Bias VSS down the channel onto its sheet and the decap's VSS bar
lassign $bias_pin(VSS) - pin_y1 - pin_y2
set x1 [expr {$bias_left - [internal 16]}]
set x2 [expr {$bias_left - [internal 8]}]
rect metal4 $x1 $pin_y1 [expr {$bias_left + [internal 0.2]}] $pin_y2
rect metal4 $x1 0 $x2 $pin_y2
lassign [pin XDEC VSS] - bar_y1 - bar_y2
rect metal4 [expr {$decap_right - [internal 5]}] $bar_y1 $x2 $bar_y2
stack $x1 0 $x2 $sheet_y2 4 5

# Drive's return over the decap to the plane's right end
# VSSO carries the gate-bias drive's 7 mA. It must not share the bias's VSS pin, riser, sheet or tie, or
# that current lifts the replica's ground while the drive runs, so it has its own metal5 above the sheet
# and joins the plane's top edge beside the tie. Over C_CAS's riser it narrows, to keep VCAS as it was.
lassign $bias_pin(VSSO) - pin_y1 - pin_y2
set x1 [expr {$link_right + [internal 1]}]
set x2 [expr {$bias_left - [internal 0.6]}]
set y2 [expr {[lindex $bias_pin(KICK) 1] - [internal 1]}]
rect metal4 $x2 $pin_y1 [expr {$bias_left + [internal 0.2]}] $pin_y2
rect metal4 $x1 $pin_y1 $x2 $y2
set low [expr {$vgb_y2 + [internal 1.8]}]
set high [expr {$top_y1 - [internal 1.8]}]
set left [expr {$riser_x2 + [internal 1.8]}]
set right [expr {$bias_left - [internal 9] - [internal 1.8]}]
stack $x1 $low $x2 $y2 4 5
set x [centre_x [pin XDEC VCAS]]
set neck [internal 20]
rect metal5 $left $low [expr {$x - [internal 4]}] $high
rect metal5 [expr {$x - [internal 4]}] $low [expr {$x + [internal 4]}] [expr {$low + $neck}]
rect metal5 [expr {$x + [internal 4]}] $low $right $high
rect metal5 $left [expr {$strip_y2 - [internal 1]}] $plane_x2 $low

# Sequencer inputs up the channel on metal3, under VCAS and VDD, to the top edge
# The highest pin turns up nearest the bias, so no stub crosses another input's riser.
foreach name {PDA KICKR KICK} offset {3 6 9} {
    lassign $bias_pin($name) - pin_y1 - pin_y2
    set x1 [expr {$bias_left - [internal $offset]}]
    set x2 [expr {$x1 + [internal 1.4]}]
    set y [centre_y $bias_pin($name)]
    rect metal4 $x1 $pin_y1 [expr {$bias_left + [internal 0.2]}] $pin_y2
    stack $x1 [expr {$y - [internal 0.7]}] $x2 [expr {$y + [internal 0.7]}] 3 4
    rect metal3 $x1 $y $x2 [expr {$height - [internal 1.4]}]
    stack $x1 [expr {$height - [internal 2.8]}] $x2 [expr {$height - [internal 1.4]}] 3 4
    rect metal4 $x1 [expr {$height - [internal 2.8]}] $x2 $height
    set pin_box($name) [list $x1 [expr {$height - [internal 1.4]}] $x2 $height]
}

# Pins in the order of the netlist's ports
set layer_of [dict create VDD metal5 VSS metal5 G2 metal5 G4 metal5 G6 metal5 D2 metal5 D4 metal5 D6 metal5]
foreach name {G2 G4 G6 GT D2 D4 D6 DT IREF PDA KICK KICKR VDD VSS} {
    set layer metal4
    if {[dict exists $layer_of $name]} {set layer [dict get $layer_of $name]}
    box values {*}$pin_box($name)
    label $name c $layer
    port make
}

# Inner nets named where they leave the bias
box values $drop_x1 [lindex $bias_pin(VCAS) 1] [expr {$drop_x1 + [internal 1]}] [lindex $bias_pin(VCAS) 3]
label VCAS c metal4
box values $up_x1 [lindex $bias_pin(VGB) 1] [expr {$up_x1 + [internal 1]}] [lindex $bias_pin(VGB) 3]
label VGB c metal4

select top cell
puts "verda_core: [expr {$width / double($um)}] x [expr {$height / double($um)}] um"
save verda_core
quit -noprompt
