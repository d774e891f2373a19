# Magic's full rules on the core's GDS, read back with its hierarchy kept (make core-drc)
set top $env(CORE_DRC_TOP)
set gds $env(CORE_DRC_GDS)
drc off

if {$env(CORE_DRC_STEP) eq "write"} {
    path search $env(CORE_DRC_MAG)
    load $top
    gds write $gds
    puts "WRITTEN $gds"
    quit -noprompt
}

gds read $gds
if {[cellname list exists $top] eq 0} { puts "no cell $top in $gds"; quit -noprompt }
load $top
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup

set count 0
foreach {why boxes} [drc listall why] {
    puts "RULE [llength $boxes] $why"
    incr count [llength $boxes]
}
puts "DRC_COUNT $count"
quit -noprompt
