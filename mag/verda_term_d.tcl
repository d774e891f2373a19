# verda_term_d: R_TD, the drain line's near-end termination, with its low-frequency shelf
set width 55
set length 54.80
set shelf_length 12.5
set shelf_gap 2
set shelf_side 30
set shelf_columns 2
set shelf_rows 3

# Spacings in um
set plate_gap 0.84
set surround 0.2
set contact_inset 0.2
set mim_gap 2
set strap 5

load verda_term_d
snap internal
set um 200

proc grid {value} {
    global um
    return [expr {round($value * $um)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Head metal1 inside a box, lifted to metal2 over its whole width
# The licon row, not a narrow tap, then sets the contact resistance that the sizing counts.
proc head {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select area metal1
    lassign [select bbox] hx1 hy1 hx2 hy2
    select clear
    paint_box metal2 $hx1 $hy1 $hx2 $hy2
    paint_box via1 [expr {$hx1 + 20}] [expr {$hy1 + 20}] [expr {$hx2 - 20}] [expr {$hy2 - 20}]
    return [list $hx1 $hy1 $hx2 $hy2]
}

proc resistor {name w l y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l guard 0
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move n [expr {$y - $y1}]
    set outline [select bbox]
    flatten -doinplace $name
    select clear
    return $outline
}

# R_TD at the bottom, B its lower head
lassign [resistor R1 $width $length 0] x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2}]
set head_b [head $x1 $y1 $x2 $middle]
set head_t [head $x1 $middle $x2 $y2]
box values {*}$head_b
label B c metal2
port make

# R_SH above it, its lower head joined to R_TD's upper head as T
lassign [resistor R2 $width $shelf_length [expr {$y2 + [grid $shelf_gap]}]] sx1 sy1 sx2 sy2
set middle [expr {($sy1 + $sy2) / 2}]
set head_s [head $sx1 $sy1 $sx2 $middle]
set head_a [head $sx1 $middle $sx2 $sy2]
paint_box metal2 [lindex $head_t 0] [lindex $head_t 1] [lindex $head_s 2] [lindex $head_s 3]
box values {*}$head_a
label A c metal2
port make

# C_SH: 2 x 3 MIM units above R_SH, bottom plates on one metal3 sheet
set pitch [expr {[grid $shelf_side] + [grid $plate_gap]}]
set size [grid $shelf_side]
set mx [grid $surround]
set my [expr {$sy2 + [grid $mim_gap]}]
for {set i 0} {$i < $shelf_columns} {incr i} {
    for {set j 0} {$j < $shelf_rows} {incr j} {
        set ux [expr {$mx + $i * $pitch}]
        set uy [expr {$my + $j * $pitch}]
        paint_box mimcap $ux $uy [expr {$ux + $size}] [expr {$uy + $size}]
        paint_box mimcc [expr {$ux + [grid $contact_inset]}] [expr {$uy + [grid $contact_inset]}] \
            [expr {$ux + $size - [grid $contact_inset]}] [expr {$uy + $size - [grid $contact_inset]}]
    }
}
set mim_right [expr {$mx + ($shelf_columns - 1) * $pitch + $size}]
set mim_top [expr {$my + ($shelf_rows - 1) * $pitch + $size}]
paint_box metal4 $mx $my $mim_right $mim_top
paint_box metal3 0 [expr {$my - [grid $surround]}] [expr {$mim_right + [grid $surround]}] [expr {$mim_top + [grid $surround]}]

# A up to the bottom-plate sheet
lassign $head_a ax1 ay1 ax2 ay2
paint_box metal3 $ax1 $ay1 $ax2 $my
paint_box via2 [expr {$ax1 + 40}] [expr {$ay1 + 40}] [expr {$ax2 - 40}] [expr {$ay2 - 40}]

# T: a metal4 strap down the right side from the top plates to R_TD's upper head
# It stays right of the resistors' heads and under the sheet's lower edge, so metal3 of A and metal4
# of T never share a contact cut.
set strap_x1 [expr {$mim_right - [grid $strap]}]
set strap_x2 $mim_right
lassign $head_t tx1 ty1 tx2 ty2
paint_box metal4 $strap_x1 $ty1 $strap_x2 $my
paint_box metal2 $tx2 $ty1 $strap_x2 $ty2
paint_box metal3 [expr {$x2 + [grid 0.6]}] $ty1 $strap_x2 $ty2
paint_box via2 [expr {$x2 + [grid 0.6] + 40}] [expr {$ty1 + 40}] [expr {$strap_x2 - 40}] [expr {$ty2 - 40}]
paint_box via3 [expr {$strap_x1 + 40}] [expr {$ty1 + 40}] [expr {$strap_x2 - 40}] [expr {$ty2 - 40}]
box values $strap_x1 $ty1 $strap_x2 $ty2
label T c metal4
port make

save verda_term_d
quit -noprompt
