# verda_term_g: R_TG, the gate line's far-end termination
set legs 3
set length 1.27
set leg_width 5.73

load verda_term_g
snap internal
set um 200

# Outline and pins, in internal units, as the floorplan has them
set outline {0 0 6000 6526}
set pin_a {4 6107 5996 6516}
set pin_b {4 10 5996 419}

# Legs in the middle of the outline
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 R1 l $length nx $legs guard 0
select cell R1
lassign [select bbox] rx1 ry1 rx2 ry2
lassign $outline ox1 oy1 ox2 oy2
move e [expr {($ox2 - $ox1 - ($rx2 - $rx1)) / 2 - $rx1}]
move n [expr {($oy2 - $oy1 - ($ry2 - $ry1)) / 2 - $ry1}]
lassign [select bbox] rx1 ry1 rx2 ry2
flatten -doinplace R1
select clear
set middle [expr {($ry1 + $ry2) / 2}]
set half [expr {round($leg_width * $um / 2)}]
set pitch [expr {$legs > 1 ? ($rx2 - $rx1 - 2 * $half) / ($legs - 1) : 0}]

# Heads to the straps
# Each head gets a via1 field over its own metal1, and one metal2 sheet joins a side's heads to its strap.
foreach {pin ylow yhigh} [list A $middle $ry2 B $ry1 $middle] {
    for {set k 0} {$k < $legs} {incr k} {
        set centre [expr {$rx1 + $half + $k * $pitch}]
        box values [expr {$centre - $half}] $ylow [expr {$centre + $half}] $yhigh
        select area metal1
        lassign [select bbox] hx1 hy1 hx2 hy2
        select clear
        box values [expr {$hx1 + 20}] [expr {$hy1 + 20}] [expr {$hx2 - 20}] [expr {$hy2 - 20}]
        paint via1
    }
    if {$pin eq "A"} {
        box values $rx1 $hy1 $rx2 $oy2
        paint metal2
        box values $ox1 [lindex $pin_a 1] $ox2 $oy2
        paint metal2
        box values {*}$pin_a
    } else {
        box values $rx1 $oy1 $rx2 $hy2
        paint metal2
        box values $ox1 $oy1 $ox2 [lindex $pin_b 3]
        paint metal2
        box values {*}$pin_b
    }
    label $pin c metal2
    port make
}

save verda_term_g
quit -noprompt
