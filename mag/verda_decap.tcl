# verda_decap: C_GB on VGB, C_CAS on VCAS, and C_DD damped by R_DD on VDD
set gb_units 84
set gb_rows 7
set gb_side 30
set cas_units 6
set cas_rows 2
set cas_side 28.72
set dd_units 81
set dd_rows 9
set dd_side 30
set rdd_units 4
set rdd_width 50
set rdd_length 9.42
set bus 10
set gap 3
set bar 4

load verda_decap
snap internal
set um 200

proc bounds {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# One MIM array with its bottom plates joined on metal3 and its top plates on a metal4 bus above it
# Each column's top plates are strapped on metal4 over its whole width up to the bus, since the
# generator joins the rows through 0.5 um strips only. Returns the metal3 outline and the bus.
proc mim_array {name side columns rows x y {bus_low ""}} {
    global um bus
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx $columns ny $rows \
        tconnect 1 bconnect 0
    select cell $name
    move to $x $y
    lassign [select bbox] x1 y1 x2 y2
    flatten -doinplace $name
    select clear
    lassign [bounds metal3 $x1 $y1 $x2 $y2] mx1 my1 mx2 my2

    set step [expr {($x2 - $x1) / $columns}]
    set plates {}
    set edges {}
    for {set i 0} {$i < $columns} {incr i} {
        set sx1 [expr {$x1 + $i * $step}]
        set sx2 [expr {$sx1 + $step}]
        lappend plates [bounds mimcapcontact $sx1 $y1 $sx2 $y2]
        lappend edges [bounds metal3 $sx1 $y1 $sx2 $y2]
    }
    set step [expr {($y2 - $y1) / $rows}]
    set levels {}
    for {set j 0} {$j < $rows} {incr j} {
        set sy1 [expr {$y1 + $j * $step}]
        lappend levels [bounds metal3 $x1 $sy1 $x2 [expr {$sy1 + $step}]]
    }

    for {set i 1} {$i < $columns} {incr i} {
        box values [lindex $edges [expr {$i - 1}] 2] $my1 [lindex $edges $i 0] $my2
        paint metal3
    }
    for {set j 1} {$j < $rows} {incr j} {
        box values $mx1 [lindex $levels [expr {$j - 1}] 3] $mx2 [lindex $levels $j 1]
        paint metal3
    }

    if {$bus_low eq ""} {
        set bus_low [expr {$my2 + 2 * $um}]
    }
    set bus_high [expr {$bus_low + $bus * $um}]
    box values $mx1 $bus_low $mx2 $bus_high
    paint metal4
    foreach plate $plates {
        lassign $plate px1 py1 px2 py2
        box values $px1 $py1 $px2 $bus_high
        paint metal4
    }
    return [list $mx1 $my1 $mx2 $my2 $bus_low $bus_high]
}

# A MIM bank of any count: full columns, then one short column beside them on the same bus
proc mim_bank {name side units rows x y} {
    global um
    set columns [expr {$units / $rows}]
    set rest [expr {$units % $rows}]
    lassign [mim_array $name $side $columns $rows $x $y] mx1 my1 mx2 my2 low high
    if {$rest > 0} {
        set shortx [expr {$mx2 + 1.2 * $um}]
        lassign [mim_array ${name}R $side 1 $rest $shortx $y $low] rx1 ry1 rx2 ry2
        box values $mx2 $ry1 $rx1 $ry2
        paint metal3
        box values $mx1 $low $rx2 $high
        paint metal4
        set mx2 $rx2
    }
    return [list $mx1 $my1 $mx2 $my2 $low $high]
}

# Metal stack from metal1 to metal4 over one row of resistor heads
proc head_stack {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer {metal1 metal2 metal3 metal4} {
        paint $layer
    }
    box values [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
    foreach contact {via1 via2 via3} {
        paint $contact
    }
}

# C_GB, with C_CAS above its bus
lassign [mim_bank CGB $gb_side $gb_units $gb_rows 0 0] gx1 gy1 gx2 gy2 gb_low gb_high
box values $gx1 $gb_low $gx2 $gb_high
label VGB c metal4
port make

set casy [expr {$gb_high + $gap * $um}]
lassign [mim_bank CCAS $cas_side $cas_units $cas_rows $gx1 $casy] cx1 cy1 cx2 cy2 cas_low cas_high
box values $cx1 $cas_low $cx2 $cas_high
label VCAS c metal4
port make
box values $cx1 $gy2 $cx2 $cy1
paint metal3

# C_DD beside C_GB
set ddx [expr {$gx2 + $gap * $um}]
lassign [mim_bank CDD $dd_side $dd_units $dd_rows $ddx 0] dx1 dy1 dx2 dy2 dd_low dd_high
box values $gx2 0 $dx1 [expr {min($gy2, $dy2)}]
paint metal3

# R_DD above the DDR bus
box values $dx1 [expr {$dd_high + $um}] $dx1 [expr {$dd_high + $um}]
magic::gencell sky130::sky130_fd_pr__res_generic_po RDD w $rdd_width l $rdd_length nx $rdd_units guard 0
select cell RDD
move to $dx1 [expr {$dd_high + $um}]
lassign [select bbox] rx1 ry1 rx2 ry2
flatten -doinplace RDD
select clear
set middle [expr {($ry1 + $ry2) / 2}]
lassign [bounds metal1 $rx1 $ry1 $rx2 $middle] hx1 hy1 hx2 hy2
head_stack $hx1 $hy1 $hx2 $hy2
box values $hx1 $dd_low $hx2 $hy2
paint metal4
lassign [bounds metal1 $rx1 $middle $rx2 $ry2] hx1 hy1 hx2 hy2
head_stack $hx1 $hy1 $hx2 $hy2
box values $hx1 $hy1 $hx2 $hy2
label VDD c metal4
port make

# VSS bar and substrate tie under the banks
set right [expr {max($dx2, $cx2)}]
set base [expr {min($gy1, $dy1)}]
box values $gx1 [expr {$base - $bar * $um}] $right $base
paint metal3
label VSS c metal3
port make
set tie [list [expr {$gx1 + $um}] [expr {$base - ($bar - 1) * $um}] [expr {$right - $um}] [expr {$base - $um}]]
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
