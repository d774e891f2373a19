* verda_wires: wire-load estimates of the core, before layout. Each value is a hand estimate of the route
* a floorplan of about 400 x 300 um needs; a drawn block drops its estimates here.
* Metal-3/4 over substrate is about 0.04 fF/um of area plus 0.04 fF/um of fringe for a 2 um wide route,
* so a 250 um route to a shunt node is about 0.020 pF.
.subckt verda_wires G2 G4 G6 D2 D4 D6 VGB VCAS VSS
* Gate-line shunt nodes: 250 um of 2 um metal from the pad-side coil to the cell's gate finger bus.
CWG2 G2 VSS 20f
CWG4 G4 VSS 20f
CWG6 G6 VSS 20f
* Drain-line shunt nodes: the same length on the drain side.
CWD2 D2 VSS 20f
CWD4 D4 VSS 20f
CWD6 D6 VSS 20f
* VGB and VCAS fan out to three cells across the core: about 600 um each, 1 um wide.
CWVGB VGB VSS 50f
CWVCAS VCAS VSS 50f
.ends verda_wires
