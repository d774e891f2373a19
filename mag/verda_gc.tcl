# verda_gc: the cascode gain cell, M1 under M2 with RG and CL beside them
set fingers 48
set finger_width 5
set length 0.15
set guard_gap 1.5
set rg_width 2
set rg_length 2
set cl_side 16

load verda_gc
snap internal
set um 200

proc bounds {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc transistor {name y} {
    global finger_width length fingers guard_gap
    box values 0 $y 0 $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $finger_width l $length nf $fingers \
        guard 1 full_metal 1 viagb 90 viagt 90 viagl 90 viagr 90 \
        set_x_to_guard $guard_gap set_y_to_guard $guard_gap
    select cell $name
    set outline [select bbox]
    flatten -doinplace $name
    select clear
    return $outline
}

# Both transistors, each in its own tap ring
# The ring's contacts stop short of its corners (90%), where the generator's full rows collide.
# The rings are widened by guard_gap, which leaves room inside them for a metal1 ring joining the
# gate contacts. At L = 0.15 um the generator alternates them between the top and bottom ends.
# The generator puts the ring's lower left contact centre on the box, 53 units inside the outline.
# M2 sits on M1's top ring, so the two rings share that row.
lassign [transistor M1 0] - - bx2 by2
set ring_width [expr {$bx2 - 53}]
set ring_height [expr {$by2 - 53}]
transistor M2 $ring_height

# Finger geometry, from M1's contacts
lassign [bounds ndiffc 0 0 $ring_width $ring_height] cx1 cy1 cx2 cy2
set pitch [expr {($cx2 - $cx1 - 34) / $fingers}]
set strip_left [expr {$cx1 - 6}]
set strip_right [expr {$cx2 + 6}]
set middle [expr {$ring_height / 2}]
lassign [bounds polycont $cx1 0 $cx2 $middle] - - - pad_low
lassign [bounds polycont $cx1 $middle $cx2 $ring_height] - pad_high - -
set inset 70

# Gate rings and source/drain bars, per device
# Each device gets a metal1 ring over its gate contacts and two metal2 bars over its fingers, the
# lower bar on the even strips (sources) and the upper bar on the odd ones (drains).
set bar 450
foreach {name base} [list M1 0 M2 $ring_height] {
    set top [expr {$base + $ring_height}]
    rect metal1 $inset [expr {$base + $inset}] [expr {$ring_width - $inset}] [expr {$base + $pad_low + 6}]
    rect metal1 $inset [expr {$base + $pad_high - 6}] [expr {$ring_width - $inset}] [expr {$top - $inset}]
    rect metal1 $inset [expr {$base + $inset}] [expr {$strip_left - 40}] [expr {$top - $inset}]
    rect metal1 [expr {$strip_right + 40}] [expr {$base + $inset}] [expr {$ring_width - $inset}] [expr {$top - $inset}]

    set low1 [expr {$base + $cy1}]
    set high2 [expr {$base + $cy2}]
    set bars($name) [list $low1 [expr {$low1 + $bar}] [expr {$high2 - $bar}] $high2]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xc [expr {$cx1 + 17 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$xc - 26}] [expr {$low1 + 10}] [expr {$xc + 26}] [expr {$low1 + $bar - 10}]
        } else {
            rect via1 [expr {$xc - 26}] [expr {$high2 - $bar + 10}] [expr {$xc + 26}] [expr {$high2 - 10}]
        }
    }
}
lassign $bars(M1) m1_low1 m1_low2 m1_high1 m1_high2
lassign $bars(M2) m2_low1 m2_low2 m2_high1 m2_high2
set top [expr {2 * $ring_height}]

# X: M1's drains to M2's sources, one metal2 plate across the shared ring
rect metal2 $strip_left $m1_high1 $strip_right $m2_low2

# D: M2's drain bar, carried over M2's top ring as the cell's wide drain strap
rect metal2 $strip_left $m2_high1 $strip_right [expr {$top + 300}]
pin D metal2 $strip_left [expr {$top + 100}] $strip_right [expr {$top + 300}]

# G: the whole bottom gate bar of M1 lifted to metal2, out under the bottom ring
rect via1 [expr {$strip_left + 20}] [expr {$inset + 20}] [expr {$strip_right - 20}] [expr {$pad_low - 30}]
rect metal2 $strip_left -300 $strip_right [expr {$pad_low - 10}]
pin G metal2 $strip_left -300 $strip_right -100

# RG and CL columns, right of the rings
set rg_x [expr {$ring_width + 200}]
set stack_x [expr {$rg_x + $rg_width * $um + 150}]
set cl_x [expr {$stack_x + 440}]

# VSS: M1's source bar out over both sides of the ring, and on to CL's bottom plate
rect metal2 -30 $m1_low1 [expr {$stack_x + 140}] $m1_low2
foreach xr [list 0 $ring_width] {
    rect via1 [expr {$xr - 26}] [expr {$m1_low1 + 10}] [expr {$xr + 26}] [expr {$m1_low2 - 10}]
}
pin VSS metal2 -30 $m1_low1 30 $m1_low2

# CL: top plate on VG2 (metal4), bottom plate on VSS (metal3)
box values $cl_x 0 $cl_x 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CL w $cl_side l $cl_side tconnect 1 bconnect 0
select cell CL
move to $cl_x 0
lassign [select bbox] clx1 cly1 clx2 cly2
flatten -doinplace CL
select clear
rect metal3 $stack_x $m1_low1 [expr {$clx1 + 20}] $m1_low2
rect via2 [expr {$stack_x + 20}] [expr {$m1_low1 + 20}] [expr {$stack_x + 120}] [expr {$m1_low2 - 20}]

# RG: VG2 at its lower head, VCAS at its upper head
box values $rg_x $m2_low1 $rg_x $m2_low1
magic::gencell sky130::sky130_fd_pr__res_generic_po RG w $rg_width l $rg_length guard 0
select cell RG
move to $rg_x $m2_low1
lassign [select bbox] rx1 ry1 rx2 ry2
flatten -doinplace RG
select clear
set rmid [expr {($ry1 + $ry2) / 2}]
lassign [bounds metal1 $rx1 $ry1 $rx2 $rmid] h1x1 h1y1 h1x2 h1y2
lassign [bounds metal1 $rx1 $rmid $rx2 $ry2] h2x1 h2y1 h2x2 h2y2

# VG2: M2's gate ring, RG's lower head and CL's top plate on one metal2 line
set vg_y1 $h1y1
set vg_y2 $h1y2
rect metal2 [expr {$strip_right + 60}] $vg_y1 [expr {$stack_x + 140}] $vg_y2
rect via1 [expr {$strip_right + 80}] [expr {$vg_y1 + 20}] [expr {$ring_width - $inset - 20}] [expr {$vg_y2 - 20}]
rect via1 [expr {$h1x1 + 20}] [expr {$h1y1 + 20}] [expr {$h1x2 - 20}] [expr {$h1y2 - 20}]
rect metal3 $stack_x $vg_y1 [expr {$stack_x + 140}] $vg_y2
rect via2 [expr {$stack_x + 20}] [expr {$vg_y1 + 20}] [expr {$stack_x + 120}] [expr {$vg_y2 - 20}]
rect via3 [expr {$stack_x + 20}] [expr {$vg_y1 + 20}] [expr {$stack_x + 120}] [expr {$vg_y2 - 20}]
rect metal4 $stack_x $vg_y1 [expr {$clx1 + 400}] $vg_y2

# VCAS: RG's upper head up to the top edge
rect via1 [expr {$h2x1 + 20}] [expr {$h2y1 + 20}] [expr {$h2x2 - 20}] [expr {$h2y2 - 20}]
rect metal2 $h2x1 $h2y1 $h2x2 [expr {$top + 300}]
pin VCAS metal2 $h2x1 [expr {$top + 100}] $h2x2 [expr {$top + 300}]

save verda_gc
quit -noprompt
