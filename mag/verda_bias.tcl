# verda_bias: the bias block in rows of devices, joined through net tracks between the rows
load verda_bias
snap internal
set device_gap 400
set guard_gap 1.5
set inset 70
set track_gap 80
set channel_margin 200

# Net widths in internal units (5 nm), for tracks on metal3 and trunks on metal4
set power_nets {VDD VSS VSSO}
set heavy_nets {VD VGB VCAS SK OST1 OSF1 OST1B OSF1B ONF OXF OXO OTAIL OTS OPT OPF}
proc track_width {net} {
    global power_nets heavy_nets
    if {$net in $power_nets} {return 1000}
    if {$net in $heavy_nets} {return 300}
    return 120
}
# The drive's target and loop nets sit first in every channel and among the trunks, with wide gaps and
# the VSS track or trunk after them, so the logic's edges do not couple into the pin or VGB.
# VSSO, the drive's own return, follows VSS, so its pin lands beside the bias's VSS pin.
set quiet_nets {IREF VGB VD OFB VDZ}
set quiet_gap 400
proc net_order {nets} {
    global quiet_nets
    set result {}
    foreach net [concat $quiet_nets VSS VSSO] {
        if {$net in $nets} {lappend result $net}
    }
    foreach net [lsort $nets] {
        if {$net ni $result} {lappend result $net}
    }
    return $result
}
proc gap_after {net normal} {
    global quiet_nets quiet_gap
    if {$net in $quiet_nets} {return $quiet_gap}
    return $normal
}
proc trunk_width {net} {
    global power_nets heavy_nets
    if {$net in $power_nets} {return 1600}
    if {$net in $heavy_nets} {return 400}
    return 200
}

# Device rows, bottom to top
# A MOS entry is name, model, finger width, length, fingers, drain, gate and source. A resistor is name,
# res, width, segment length, segments, upper and lower net. A capacitor is name, cap, width, length,
# units per edge, top and bottom plate.
proc copies {count name args} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [list ${name}_$k {*}$args]
    }
    return $result
}
proc ordered {pattern piece_list} {
    array set pieces $piece_list
    set result {}
    set used [dict create]
    foreach key $pattern {
        dict incr used $key
        lappend result [list [lindex $pieces($key) 0]_[dict get $used $key] {*}[lrange $pieces($key) 1 end]]
    }
    return $result
}
set replica {n 5 0.15 1}

# Replica and its copies, with dummies at the row ends
set row0 [list [list DA0 {*}$replica VSS VSS VSS] \
    [list MR1 {*}$replica XR IREF VSS] [list MQR1 {*}$replica XG IREF VSS] \
    [list MSR1 {*}$replica XF IREF VSS] {*}[copies 3 MQ1 {*}$replica XQ BQ VSS] \
    {*}[copies 10 MK1 {*}$replica DQK BQ VSS] {*}[copies 10 MTL {*}$replica OTS IREF VSSO] \
    [list DB0 {*}$replica VSS VSS VSS]]
foreach row {1 2} first {1 16} {
    set copy_row$row [list [list DA$row {*}$replica VSS VSS VSS]]
    for {set k $first} {$k < $first + 15} {incr k} {
        lappend copy_row$row [list MNF1_$k {*}$replica OXF ONF VSSO] [list MNO1_$k {*}$replica OXO ONF VSSO]
    }
    lappend copy_row$row [list DB$row {*}$replica VSS VSS VSS]
}

# Native cascodes
set row2 {
    {MR2 nv 7 0.9 1 IREF IREF XR} {MQR2 nv 7 0.9 1 PGQ IREF XG} {MSR2 nv 7 0.9 1 PG IREF XF}
    {MQ2 nv 7 0.9 1 BQ BQ XQ} {MNF2 nv 7 0.9 30 ONF ONF OXF} {MNO2 nv 7 0.9 30 VD ONF OXO}
}

# VCAS stack, kick and tail switch
set row3 {
    {MCP n 4 1 2 PDA IREF PDA} {MPD n 4 0.15 1 VCAS PDA VSS} {MS2 n 5 0.15 2 VCAS VCAS XQ}
    {MK2 n 5 0.15 10 VCAS VCAS SKS} {MKS2 n 5 0.15 20 SKS KICKD XQ} {MKQ n 5 0.15 20 XQ KICKD DQK}
    {MKSD n 2 0.15 1 SK KICKB VSS} {MIKN n 4 0.15 3 KICKB KICK VSS} {MIDN n 4 0.15 1 KICKD KICKB VSS}
    {MND n 1 0.15 1 ONF ONB VSSO} {MTSW n 5 0.15 20 OTAIL ON OTS}
}

# Drive output switch and trim
set row4 {
    {MTN nl 6 0.15 4 IREF TGB VGB} {MSA nl 4 0.15 1 OFB SWPD VD} {MSB nl 4 0.15 1 OFB SWD VGB}
    {MON nl 7.5 0.15 20 VGB SWNG VD} {MOND nl 7.5 0.15 10 VGB SWPG VGB}
}

# Drive input pair, common centroid in pieces of ten fingers
set pieces(T) {MIT nl 10 0.2 10 OPT IREF OTAIL}
set pieces(F) {MIF nl 10 0.2 10 OPF OFB OTAIL}
set row5 [ordered [split [string repeat TFFT 5] ""] [array get pieces]]
array unset pieces

# Local logic
set row6 {
    {MLSN0 n 1 0.25 1 SEEN PDA VSS} {MLSN1 n 1 0.25 1 SEEN KICKR VSS} {MLSN2 n 1 0.25 1 SEEN SEENB VSS}
    {MLBN0 n 1 0.25 1 SEENB KICK VSS} {MLBN1 n 1 0.25 1 SEENB SEEN VSS}
    {MLDN0 n 1 0.25 1 DONE SEENB VSS} {MLDN1 n 1 0.25 1 DONE KICK VSS}
    {MLWN0 n 1 0.25 1 WIN PDA VSS} {MLWN1 n 1 0.25 1 WIN DONE VSS}
    {MIPN n 1 0.25 1 PDAB PDA VSS} {MIS1N n 1 0.25 1 PSB PDA VSS} {MIS2N n 1 0.25 1 PSD PSR VSS}
    {MLLN0 n 1 0.25 1 SLP PDAB VSS} {MLLN1 n 1 0.25 1 SLP PSD VSS}
    {MLEN0 n 2 0.25 1 ENB KICKR VSS} {MLEN1 n 6 0.25 1 ENB WIN VSS} {MLEN2 n 2 0.25 1 ENB SLP VSS}
    {MIEN n 6 0.25 1 EN ENB VSS} {MID1N n 2 0.25 1 EDB EN VSS} {MID2N n 2 0.25 1 EDS EDR VSS}
    {MID3N n 2 0.25 1 EEB EDS VSS} {MID4N n 2 0.25 1 EES EER VSS} {MI3N n 4 0.25 1 SWPB EDS VSS}
    {MI4N n 8 0.25 1 SWN SWPB VSS} {MI5N n 2 0.25 1 SWPD SWN VSS} {MI6N n 2 0.25 1 SWD SWPD VSS}
    {MIQN n 8 0.25 1 SWPQ SWN VSS}
    {MLON0 n 12 0.25 1 ONB EN VSS} {MLON1 n 12 0.25 1 ONB SWD VSS} {MION n 12 0.25 1 ON ONB VSS}
    {MLTN0 n 2 0.25 1 TGB EN VSS} {MLTN1 n 2 0.25 1 TGB EES VSS} {MITN n 2 0.25 1 TGO TGB VSS}
}
set row7 {
    {MLSP0 p 6 0.25 1 LS_0 PDA VDD} {MLSP1 p 6 0.25 1 LS_1 KICKR LS_0} {MLSP2 p 6 0.25 1 SEEN SEENB LS_1}
    {MLBP0 p 4 0.25 1 LB_0 KICK VDD} {MLBP1 p 4 0.25 1 SEENB SEEN LB_0}
    {MLDP0 p 4 0.25 1 LD_0 SEENB VDD} {MLDP1 p 4 0.25 1 DONE KICK LD_0}
    {MLWP0 p 12 0.25 1 LW_0 PDA VDD} {MLWP1 p 12 0.25 1 WIN DONE LW_0}
    {MIPP p 2 0.25 1 PDAB PDA VDD} {MIS1P p 2 0.25 1 PSB PDA VDD} {MIS2P p 2 0.25 1 PSD PSR VDD}
    {MLLP0 p 4 0.25 1 LL_0 PDAB VDD} {MLLP1 p 4 0.25 1 SLP PSD LL_0}
    {MLEP0 p 12 0.25 1 LE_0 KICKR VDD} {MLEP1 p 12 0.25 1 LE_1 WIN LE_0} {MLEP2 p 12 0.25 1 ENB SLP LE_1}
    {MIEP p 12 0.25 1 EN ENB VDD} {MID1P p 4 0.25 1 EDB EN VDD} {MID2P p 4 0.25 1 EDS EDR VDD}
    {MID3P p 4 0.25 1 EEB EDS VDD} {MID4P p 4 0.25 1 EES EER VDD} {MI3P p 8 0.25 1 SWPB EDS VDD}
    {MI4P p 16 0.25 1 SWN SWPB VDD} {MI5P p 4 0.25 1 SWPD SWN VDD} {MI6P p 4 0.25 1 SWD SWPD VDD}
    {MIQP p 16 0.25 1 SWPQ SWN VDD}
    {MLOP0 p 16 0.25 1 LO_0 EN VDD} {MLOP1 p 16 0.25 1 ONB SWD LO_0} {MIOP p 12 0.25 2 ON ONB VDD}
    {MLTP0 p 8 0.25 1 LT_0 EN VDD} {MLTP1 p 8 0.25 1 TGB EES LT_0} {MITP p 4 0.25 1 TGO TGB VDD}
}

# Mirrors that set VCAS, in pieces of four fingers around a common centre
set row8 {
    {MQS0 p 5 0.25 4 SQ0 PDA VDD} {MQS1 p 5 0.25 4 SQ1 PDA VDD}
    {MSS0 p 5 0.25 4 SS0 PDA VDD} {MSS1 p 5 0.25 8 SS1 PDA VDD}
}
set pieces(A) {MQP0 pl 5 1 4 PGQ PGQ SQ0}
set pieces(B) {MQP1 pl 5 1 4 BQ PGQ SQ1}
lappend row8 {*}[ordered {A B B A} [array get pieces]]
set pieces(A) {MSP0 pl 5 0.5 4 PG PG SS0}
set pieces(B) {MSP1 pl 5 0.5 4 VCAS PG SS1}
lappend row8 {*}[ordered {B A B B A B B A B} [array get pieces]]
array unset pieces

# Kick
set row9 [list {MKS p 5 0.25 40 SK KICKB VDD} {*}[copies 6 MKP pl 5 0.5 20 VCAS PG SK] \
    {MIKP p 4 0.15 6 KICKB KICK VDD} {MIDP p 4 0.25 2 KICKD KICKB VDD}]

# Drive mirrors and their power-down switches
# One unit of each output mirror runs whenever the OTA does; the other five only while SWO is closed.
set row10 [list {MPT0 pl 5 0.5 40 OPT OPT OST0} {MPT1 pl 5 0.5 40 VD OPT OST1} {*}[copies 5 MPT1B pl 5 0.5 40 VD OPT OST1B]]
set row11 [list {MPF0 pl 5 0.5 40 OPF OPF OSF0} {MPF1 pl 5 0.5 40 ONF OPF OSF1} {*}[copies 5 MPF1B pl 5 0.5 40 ONF OPF OSF1B]]
set row12 [list {MQT0 p 5 0.25 20 OST0 ONB VDD} {MQT1 p 5 0.25 20 OST1 ONB VDD} {*}[copies 5 MQT1B p 5 0.25 20 OST1B SWPQ VDD]]
set row13 [list {MQF0 p 5 0.25 20 OSF0 ONB VDD} {MQF1 p 5 0.25 20 OSF1 ONB VDD} {*}[copies 5 MQF1B p 5 0.25 20 OSF1B SWPQ VDD]]
set row14 {
    {MTP pl 6 0.35 8 IREF TGO VGB} {MSAP pl 4 0.35 2 OFB SWD VD} {MSBP pl 4 0.35 2 OFB SWPD VGB}
    {MOP pl 10 0.35 8 VGB SWPG VD} {MOPD pl 10 0.35 4 VGB SWNG VGB}
}

# The logic's delays beside the logic rows, to keep their nets short
set row7r {
    {RSL res 0.35 40.55 9 PSB PSR} {RDL1 res 0.35 14 5 EDB EDR} {RDL2 res 0.35 28 5 EEB EER}
    {RSN res 0.35 15 1 SWN SWNG} {RSP res 0.35 15 1 SWPB SWPG}
    {CSL cap 16 16 1 PSR VSS} {CDL1 cap 8 8 1 EDR VSS} {CDL2 cap 8 8 1 EER VSS}
}

# The drive's zero, and the resistor that holds VD at VGB while the drive is off
set row15 {
    {RVZ res 20 75 1 VD VDZ} {CVD cap 28.33 28.33 6 VDZ VSS} {RVH res 0.35 80.55 9 VGB VD}
}
set rows [list $row0 $copy_row1 $copy_row2 $row2 $row3 $row4 $row5 $row6 $row7 $row7r $row8 $row9 $row10 $row11 \
    $row12 $row13 $row14 $row15]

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

# A kit cell drawn at the origin, moved so its outline starts at x y, and flattened
proc place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    select cell $name
    box values {*}[select bbox]
    move to $x $y
    set outline [select bbox]
    flatten -doinplace $name
    select clear
    return $outline
}

# Each terminal is a drop {net up|down x1 x2 y layer} from y to the channel above or below
set contact_type(n) ndc
set contact_type(nl) ndc
set contact_type(nv) mvndc
set contact_type(p) pdc
set contact_type(pl) pdc
set tap_type(n) psc
set tap_type(nl) psc
set tap_type(nv) mvpsc
set tap_type(p) nsc
set tap_type(pl) nsc
set model(n) nfet_01v8
set model(nl) nfet_01v8_lvt
set model(nv) nfet_03v3_nvt
set model(p) pfet_01v8
set model(pl) pfet_01v8_lvt
set body(n) VSS
set body(nl) VSS
set body(nv) VSS
set body(p) VDD
set body(pl) VDD

# A MOS in its own tap ring, with a metal1 gate ring and metal2 source and drain bars as in the gain cell
proc mos {entry x y} {
    global guard_gap inset contact_type tap_type model body
    lassign $entry name kind w l nf drain gate source
    set outline [place $name $model($kind) $x $y w $w l $l nf $nf guard 1 full_metal 1 \
        viagb 90 viagt 90 viagl 90 viagr 90 set_x_to_guard $guard_gap set_y_to_guard $guard_gap]
    lassign [bounds $tap_type($kind) {*}$outline] tx1 ty1 tx2 ty2
    set left [expr {$tx1 + 17}]
    set right [expr {$tx2 - 17}]
    set bottom [expr {$ty1 + 17}]
    set top [expr {$ty2 - 17}]
    lassign [bounds $contact_type($kind) $left $bottom $right $top] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 34) / $nf}]
    set strip_left [expr {$cx1 - 30}]
    set strip_right [expr {$cx2 + 30}]
    set middle [expr {($cy1 + $cy2) / 2}]
    lassign [bounds polycont $cx1 $bottom $cx2 $middle] - - - pad_low
    lassign [bounds polycont $cx1 $middle $cx2 $top] - pad_high - -

    # Gate ring
    rect metal1 [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$pad_low + 6}]
    rect metal1 [expr {$left + $inset}] [expr {$pad_high - 6}] [expr {$right - $inset}] [expr {$top - $inset}]
    rect metal1 [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$strip_left - 16}] [expr {$top - $inset}]
    rect metal1 [expr {$strip_right + 16}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]

    # Sources on the lower bar, drains on the upper one
    # The contact columns are narrower than a via, so each via gets a metal1 pad the width of the via.
    # Bars wider than 3 um need the wide-metal spacing between them.
    set split [expr {$strip_right - $strip_left > 560 ? 60 : 30}]
    set bar [expr {min(450, ($cy2 - $cy1 - $split) / 2)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$cx1 + 17 + $k * $pitch}]
        if {$k % 2 == 0} {
            set y1 [expr {$cy1 + 10}]
            set y2 [expr {$cy1 + $bar - 10}]
        } else {
            set y1 [expr {$cy2 - $bar + 10}]
            set y2 [expr {$cy2 - 10}]
        }
        rect metal1 [expr {$xc - 29}] [expr {$y1 - 10}] [expr {$xc + 29}] [expr {$y2 + 10}]
        rect via1 [expr {$xc - 26}] $y1 [expr {$xc + 26}] $y2
    }
    rect metal2 $strip_left $cy1 $strip_right [expr {$cy1 + $bar}]
    rect metal2 $strip_left [expr {$cy2 - $bar}] $strip_right $cy2

    # Gate and body vias for their drops
# The tap ring's own metal1 stops short of its corners, so a strip carries the body via to it.
    set gx1 [expr {$left + $inset + 10}]
    set gx2 [expr {$strip_left - 60}]
    rect via1 [expr {$gx1 + 10}] [expr {$pad_high + 10}] [expr {$gx2 - 10}] [expr {$top - $inset - 10}]
    set bx1 [expr {$strip_right + 60}]
    set bx2 [expr {$right - 30}]
    rect metal1 [expr {($left + $right) / 2}] [expr {$top - 23}] $right [expr {$top + 23}]
    rect via1 [expr {$bx1 + 10}] [expr {$top - 26}] [expr {$bx2 - 10}] [expr {$top + 26}]

    return [list $outline [list \
        [list $source down $strip_left $strip_right [expr {$cy1 + $bar}] metal2] \
        [list $drain up $strip_left $strip_right [expr {$cy2 - $bar}] metal2] \
        [list $gate up $gx1 $gx2 [expr {$pad_high - 6}] metal2] \
        [list $body($kind) up $bx1 $bx2 [expr {$top - 26}] metal2]]]
}

# A poly resistor, its upper head dropping up and its lower head down
# The generator leaves the heads on local interconnect at this width, so we lift them to metal2 here.
proc res {entry x y} {
    lassign $entry name - w l nx upper lower
    set outline [place $name res_generic_po $x $y w $w l $l nx $nx snake [expr {$nx > 1}] guard 0]
    lassign $outline ox1 oy1 ox2 oy2
    set middle [expr {($oy1 + $oy2) / 2}]
    set terminals {}
    foreach net [list $upper $lower] y1 [list $middle $oy1] y2 [list $oy2 $middle] side {up down} {
        lassign [bounds locali $ox1 $y1 $ox2 $y2] hx1 hy1 hx2 hy2
        set xc [expr {($hx1 + $hx2) / 2}]
        set yc [expr {($hy1 + $hy2) / 2}]
        set reach [expr {max(23, ($hx2 - $hx1) / 2 - 20)}]
        rect locali [expr {$xc - $reach - 27}] [expr {$yc - 50}] [expr {$xc + $reach + 27}] [expr {$yc + 50}]
        rect metal1 [expr {$xc - $reach - 17}] [expr {$yc - 40}] [expr {$xc + $reach + 17}] [expr {$yc + 40}]
        rect viali [expr {$xc - $reach}] [expr {$yc - 23}] [expr {$xc + $reach}] [expr {$yc + 23}]
        rect via1 [expr {$xc - $reach - 3}] [expr {$yc - 26}] [expr {$xc + $reach + 3}] [expr {$yc + 26}]
        set half [expr {max(60, $reach + 30)}]
        set from [expr {$side eq "up" ? $yc - 60 : $yc + 60}]
        lappend terminals [list $net $side [expr {$xc - $half}] [expr {$xc + $half}] $from metal2]
    }
    return [list $outline $terminals]
}

# A MIM array in columns, each column's top plate rising on metal4 and its bottom plate falling through a
# metal2 stub
# The generator runs both plates up to the column's top edge in metal4, so each column gets its own stub
# rather than a shared bar, which would short them.
proc cap {entry x y} {
    global device_gap
    lassign $entry name - w l n upper lower
    set terminals {}
    set left $x
    for {set i 1} {$i <= $n} {incr i} {
        set outline [place ${name}_$i cap_mim_m3_1 $x [expr {$y + 400}] w $w l $l nx 1 ny $n]
        lassign $outline ox1 oy1 ox2 oy2
        lassign [bounds mimcapcontact {*}$outline] cx1 - cx2 cy2
        lassign [bounds metal3 {*}$outline] bx1 by1 bx2 by2
        set xc [expr {($cx1 + $cx2) / 2}]
        rect metal3 $bx1 [expr {$by1 - 300}] $bx2 $by1
        rect via2 [expr {$bx1 + 40}] [expr {$by1 - 260}] [expr {$bx1 + 360}] [expr {$by1 - 40}]
        lappend terminals [list $upper up [expr {$xc - 100}] [expr {$xc + 100}] [expr {$cy2 - 100}] metal4] \
            [list $lower down $bx1 [expr {$bx1 + 400}] [expr {$by1 - 150}] metal2]
        set x [expr {$ox2 + $device_gap}]
    }
    return [list [list $left $y $ox2 $oy2] $terminals]
}

# Channel heights from the nets each row sends up and down
set count [llength $rows]
for {set r 0} {$r <= $count} {incr r} {
    set up_nets($r) {}
    set down_nets($r) {}
}
proc entry_nets {entry} {
    global body
    set kind [lindex $entry 1]
    switch $kind {
        res - cap {return [list [lindex $entry 5] [lindex $entry 6]]}
        default {
            lassign $entry - - - - - drain gate source
            return [list [list $drain $gate $body($kind)] $source]
        }
    }
}
for {set r 0} {$r < $count} {incr r} {
    foreach entry [lindex $rows $r] {
        lassign [entry_nets $entry] ups down
        foreach net $ups {
            if {$net ni $up_nets([expr {$r + 1}])} {lappend up_nets([expr {$r + 1}]) $net}
        }
        foreach net $down {
            if {$net ni $down_nets($r)} {lappend down_nets($r) $net}
        }
    }
}

# Net tracks of one channel half
# Channel c lies below row c. Its lower half takes the rising drops of row c - 1 and its upper half the
# falling drops of row c.
proc stack_tracks {channel half nets y} {
    global track track_gap
    foreach net [net_order $nets] {
        set width [track_width $net]
        set track($channel,$half,$net) [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + [gap_after $net $track_gap]}]
    }
    return $y
}

# Rows and their channels, bottom to top
set y 0
set terminals {}
set right_edge 0
for {set c 0} {$c <= $count} {incr c} {
    set y [expr {$y + $channel_margin}]
    set y [stack_tracks $c low $up_nets($c) $y]
    set y [expr {$y + $channel_margin}]
    set y [stack_tracks $c high $down_nets($c) $y]
    set y [expr {$y + $channel_margin}]
    if {$c == $count} break

    set x 0
    set row_top $y
    foreach entry [lindex $rows $c] {
        set kind [lindex $entry 1]
        switch $kind {
            res {lassign [res $entry $x $y] outline found}
            cap {lassign [cap $entry $x $y] outline found}
            default {lassign [mos $entry $x $y] outline found}
        }
        foreach terminal $found {
            lappend terminals [list $c {*}$terminal]
        }
        set x [expr {[lindex $outline 2] + $::device_gap}]
        set row_top [expr {max($row_top, [lindex $outline 3])}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    set y $row_top
}
set top_edge $y

# Drops onto their tracks, noting each track's reach
foreach terminal $terminals {
    lassign $terminal row net side x1 x2 yfrom layer
    if {$side eq "up"} {
        lassign $track([expr {$row + 1}],low,$net) ty1 ty2
        set key [expr {$row + 1}],low,$net
        rect $layer $x1 $yfrom $x2 $ty2
    } else {
        lassign $track($row,high,$net) ty1 ty2
        set key $row,high,$net
        rect $layer $x1 $ty1 $x2 $yfrom
    }
    set via [expr {$layer eq "metal4" ? "via3" : "via2"}]
    rect $via [expr {$x1 + 20}] [expr {$ty1 + 20}] [expr {$x2 - 20}] [expr {$ty2 - 20}]
    if {![info exists reach($key)] || $x1 < $reach($key)} {set reach($key) $x1}
}

# Trunks right of the rows, one per net, with the tracks run out to them
set x [expr {$right_edge + 400}]
set ports {IREF VGB VCAS PDA KICK KICKR VDD VSS VSSO}
set nets {}
foreach key [array names track] {
    set net [lindex [split $key ,] 2]
    if {$net ni $nets} {lappend nets $net}
}
foreach net [net_order $nets] {
    set width [trunk_width $net]
    set low $top_edge
    set high 0
    foreach key [array names track *,$net] {
        if {[lindex [split $key ,] 2] ne $net || ![info exists reach($key)]} continue
        lassign $track($key) ty1 ty2
        rect metal3 $reach($key) $ty1 [expr {$x + $width}] $ty2
        rect via3 [expr {$x + 20}] [expr {$ty1 + 20}] [expr {$x + $width - 20}] [expr {$ty2 - 20}]
        set low [expr {min($low, $ty1)}]
        set high [expr {max($high, $ty2)}]
    }
    if {$net in $ports} {set high $top_edge}
    rect metal4 $x $low [expr {$x + $width}] $high
    if {$net in $ports} {
        box values $x [expr {$high - 200}] [expr {$x + $width}] $high
        label $net c metal4
        port make
    }
    set x [expr {$x + $width + [gap_after $net 120]}]
}

save verda_bias
quit -noprompt
