* verda_wires: wire-load estimates of the core, before layout. Each value is a hand estimate of the route
* a floorplan of about 400 x 300 um needs; a drawn block drops its estimates here.
* Metal-3/4 over substrate is about 0.04 fF/um of area plus 0.04 fF/um of fringe for a 2 um wide route,
* so a 250 um route to a shunt node is about 0.020 pF.
.subckt verda_wires G2 G4 G6 D2 D4 D6 VGB VCAS VCAS1 VCAS2 VCAS3 VSS
* Gate-line shunt nodes: 250 um of 2 um metal from the pad-side coil to the cell's gate finger bus.
CWG2 G2 VSS 20f
CWG4 G4 VSS 20f
CWG6 G6 VSS 20f
* Drain-line shunt nodes: the same length on the drain side.
CWD2 D2 VSS 20f
CWD4 D4 VSS 20f
CWD6 D6 VSS 20f
* VGB fans out to three cells across the core: about 600 um, 1 um wide.
CWVGB VGB VSS 50f
* VCAS routes, one from the bias's C_CAS to each cell's cascode gate
* The cells sit at a 120 um pitch with the bias beside cell 3, so the routes are 370, 250 and 130 um of
* metal 3, 1 um wide. R is 47 mohm/sq. L is the loop with a VSS strap about 20 um away,
* (mu0/pi) ln(20 um / 0.41 um) = 1.5 nH/mm. C is 0.06 fF/um, half at each end.
* Inductance stays here after layout, since extraction gives none
CWCAS VCAS VSS 23f
LWCAS1 VCAS WCAS1 0.56n
RWCAS1 WCAS1 VCAS1 17.4
CWCAS1 VCAS1 VSS 11f
LWCAS2 VCAS WCAS2 0.38n
RWCAS2 WCAS2 VCAS2 11.8
CWCAS2 VCAS2 VSS 7.5f
LWCAS3 VCAS WCAS3 0.20n
RWCAS3 WCAS3 VCAS3 6.1
CWCAS3 VCAS3 VSS 4f
.ends verda_wires
