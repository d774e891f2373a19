# verda_trim_d: MIM trims of the drain line's nodes N2, N4, N6
set size(N2) {21.13 21.13}
set size(N4) {22.43 22.43}
set size(N6) {21.13 21.13}
set gap 2
set bar 4

load verda_trim_d
snap internal
set um 200
set x 0
set height 0

# Trims in a row
foreach node {N2 N4 N6} {
    lassign $size($node) width length
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$node w $width l $length
    select cell C$node
    set outline($node) [select bbox]
    flatten -doinplace C$node
    select clear
    lassign $outline($node) x1 y1 x2 y2
    set height [expr {max($height, $y2)}]
    set x [expr {$x2 + $gap * $um}]
}
set right [lindex $outline(N6) 2]

# Node pins on the top plates
foreach node {N2 N4 N6} {
    box values {*}$outline($node)
    select area mimcapcontact
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    box values $cx1 $cy1 $cx2 $cy2
    label $node c metal4
    port make
}

# Bottom plates joined on metal3
foreach {left next} {N2 N4 N4 N6} {
    box values [lindex $outline($left) 2] 0 [lindex $outline($next) 0] $height
    paint metal3
}
box values 0 [expr {-$bar * $um}] $right 0
paint metal3
label VSS c metal3
port make

# Substrate tie under the VSS bar
# The contacts stack on one strip, and the plain layers are painted wider first so that each cut keeps
# its enclosure.
set tie [list $um [expr {-($bar - 1) * $um}] [expr {$right - $um}] [expr {-$um}]]
foreach {layer grow} {psd 40 locali 20 metal1 20 metal2 20} {
    box values {*}$tie
    box grow c $grow
    paint $layer
}
box values {*}$tie
foreach contact {psc viali via1 via2} {
    paint $contact
}

save verda_trim_d
quit -noprompt
