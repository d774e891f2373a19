# verda_decap: C_GB on VGB, C_CAS on VCAS, and C_DD damped by R_DD on VDD
set gb_units 84
set gb_side 30
set cas_units 6
set cas_side 28.72
set dd_units 81
set dd_side 30
set rows 9
set rdd_legs 35
set rdd_length 0.52

# Spacings in um
set plate_gap 0.84
set surround 0.2
set contact_inset 0.2
set bar 5

load verda_decap
snap internal
set um 200

proc grid {value} {
    global um
    return [expr {round($value * $um)}]
}

proc bounds {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# One MIM unit, its top plate contacted over all but the rim
proc mim_unit {x y side} {
    global contact_inset
    set size [grid $side]
    paint_box mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    box grow c [expr {-[grid $contact_inset]}]
    paint mimcc
}

# A column of units from y upwards, returning its top
proc mim_column {x y side count} {
    global plate_gap
    set pitch [expr {[grid $side] + [grid $plate_gap]}]
    for {set j 0} {$j < $count} {incr j} {
        mim_unit $x [expr {$y + $j * $pitch}] $side
    }
    return [expr {$y + ($count - 1) * $pitch + [grid $side]}]
}

# Metal stack from metal1 to metal4 over one column of resistor heads
proc head_stack {x1 y1 x2 y2} {
    paint_box metal1 $x1 $y1 $x2 $y2
    foreach layer {metal2 metal3 metal4} {
        paint $layer
    }
    box values [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
    foreach contact {via1 via2 via3} {
        paint $contact
    }
}

# Unit grid
# All bottom plates are VSS, so every unit sits on one metal3 sheet and neighbours need only the
# plate-to-plate space of a shared bottom plate (0.84 um), not the 1.2 um between separate ones.
set pitch [expr {[grid $gb_side] + [grid $plate_gap]}]
set gb_columns [expr {$gb_units / $rows}]
set gb_rest [expr {$gb_units % $rows}]
set dd_columns [expr {$dd_units / $rows}]
set x0 [grid $surround]
set y0 [expr {[grid $bar] + [grid 1.2]}]
set top [expr {$y0 + ($rows - 1) * $pitch + [grid $gb_side]}]

# C_GB: full columns, then a short column that C_CAS completes
for {set i 0} {$i < $gb_columns} {incr i} {
    mim_column [expr {$x0 + $i * $pitch}] $y0 $gb_side $rows
}
set shared [expr {$x0 + $gb_columns * $pitch}]
set gb_rest_top [mim_column $shared $y0 $gb_side $gb_rest]
paint_box metal4 $x0 $y0 [expr {$shared - [grid $plate_gap]}] $top
paint_box metal4 $x0 $y0 [expr {$shared + [grid $gb_side]}] $gb_rest_top
box values $x0 $y0 [expr {$x0 + [grid $gb_side]}] [expr {$y0 + [grid $gb_side]}]
label VGB c metal4
port make

# C_CAS
set cas_y [expr {$gb_rest_top + [grid $plate_gap]}]
set cas_top [mim_column $shared $cas_y $cas_side $cas_units]
if {$cas_top > $top} {
    error "C_CAS does not fit above the short C_GB column"
}
paint_box metal4 $shared $cas_y [expr {$shared + [grid $cas_side]}] $cas_top
label VCAS c metal4
port make

# C_DD
set dd_x [expr {$shared + $pitch}]
for {set i 0} {$i < $dd_columns} {incr i} {
    mim_column [expr {$dd_x + $i * $pitch}] $y0 $dd_side $rows
}
set dd_right [expr {$dd_x + ($dd_columns - 1) * $pitch + [grid $dd_side]}]
paint_box metal4 $dd_x $y0 $dd_right $top

# Bottom plate sheet, down into the VSS bar
set sheet_right [expr {$dd_right + [grid $surround]}]
set sheet_top [expr {$top + [grid $surround]}]
paint_box metal3 0 0 $sheet_right $sheet_top

# R_DD legs stacked beside C_DD
# The right edge and the VDD pin (internal units) are fixed because the floorplan is drawn around them.
set edge 120168
set vdd_pin {119749 8853 120158 48971}
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 RDD l $rdd_length nx $rdd_legs guard 0
select cell RDD
rotate 90
lassign [select bbox] rx1 ry1 rx2 ry2
set rdd_y [expr {($y0 + $top - ($ry2 - $ry1)) / 2}]
move e [expr {$edge - $rx2}]
move n [expr {$rdd_y - $ry1}]
lassign [select bbox] rx1 ry1 rx2 ry2
flatten -doinplace RDD
select clear
set middle [expr {($rx1 + $rx2) / 2}]
set right [expr {$rx2 + [grid $surround]}]

# DDR heads strapped to the C_DD top plates
lassign [bounds metal1 $rx1 $ry1 $middle $ry2] hx1 hy1 hx2 hy2
head_stack $hx1 $hy1 $hx2 $hy2
paint_box metal4 $dd_right $hy1 $hx2 $hy2

# VDD heads under the pin
lassign [bounds metal1 $middle $ry1 $rx2 $ry2] hx1 hy1 hx2 hy2
head_stack $hx1 $hy1 $hx2 $hy2
lassign $vdd_pin px1 py1 px2 py2
paint_box metal4 [expr {min($hx1, $px1)}] [expr {min($hy1, $py1)}] [expr {max($hx2, $px2)}] [expr {max($hy2, $py2)}]
box values {*}$vdd_pin
label VDD c metal4
port make

# VSS bar with the substrate tie under the banks
set bar_top [grid $bar]
paint_box metal3 0 0 $right $bar_top
paint_box metal4 0 0 $right [expr {$bar_top - [grid 0.4]}]
paint_box via3 [grid 0.4] [grid 2.8] [expr {$right - [grid 0.4]}] [expr {$bar_top - [grid 0.8]}]
box values 0 0 $right [expr {$bar_top - [grid 0.4]}]
label VSS c metal4
port make
set tie [list [grid 1] [grid 0.6] [expr {$right - [grid 1]}] [grid 2.2]]
foreach {layer grow} {psd 40 locali 20 metal1 20 metal2 20} {
    box values {*}$tie
    box grow c $grow
    paint $layer
}
box values {*}$tie
foreach contact {psc viali via1 via2} {
    paint $contact
}

save verda_decap
quit -noprompt
