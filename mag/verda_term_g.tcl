# verda_term_g: R_TG, the gate line's far-end termination
set width 30
set length 28.33

load verda_term_g
snap internal
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_po R1 w $width l $length guard 0
select cell R1
set outline [select bbox]
flatten -doinplace R1
select clear

# Straps over both heads
# Each head's metal1 is lifted to metal2 over its whole width, so the licon row, not a narrow tap, sets
# the contact resistance that the sizing counts.
lassign $outline x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2}]
foreach {pin ylow yhigh} [list A $middle $y2 B $y1 $middle] {
    box values $x1 $ylow $x2 $yhigh
    select area metal1
    lassign [select bbox] hx1 hy1 hx2 hy2
    select clear
    box values $hx1 $hy1 $hx2 $hy2
    paint metal2
    box values [expr {$hx1 + 20}] [expr {$hy1 + 20}] [expr {$hx2 - 20}] [expr {$hy2 - 20}]
    paint via1
    box values $hx1 $hy1 $hx2 $hy2
    label $pin c metal2
    port make
}

save verda_term_g
quit -noprompt
