* verda_wires: the routes between the core's blocks, from the drawn top level (mag/verda_core.tcl).
* Capacitance-only extraction gives C alone, so each route is written here as a pi of its extracted C
* (core_nodes at tt, less the cell and trim) around its R by squares and, for VCAS, its loop inductance.
.subckt verda_wires G2 G4 G6 D2 D4 D6 G2C G4C G6C D2C D4C D6C VGB VCAS VCAS1 VCAS2 VCAS3
+ VSSC1 VSSC2 VSSC3 VSST2 VSSB VSSD VSS VSSO
* Shunt-node routes, from the coil's pad (Gk, Dk) to the cell's finger bus and the trim (GkC, DkC).
* C is the extracted node less the cell and trim; R is by squares of 6 um metal4 (2 um over cell 2's trims).
XRG2 G2 G2C VSS verda_route r=0.63 c=33f
XRG4 G4 G4C VSS verda_route r=0.74 c=11f
XRG6 G6 G6C VSS verda_route r=0.63 c=33f
XRD2 D2 D2C VSS verda_route r=0.63 c=23f
XRD4 D4 D4C VSS verda_route r=0.74 c=11f
XRD6 D6 D6C VSS verda_route r=0.63 c=25f

* VGB under the bias's VSS sheet, which lies over the decoupling
CWVGB VGB VSS 5.26p

* VCAS, from C_CAS to each cell's cascode gate
* L is the loop with the VSS strap, (mu0/pi) ln(20 um / 0.41 um) = 1.5 nH/mm; extraction gives none.
CWCAS VCAS VSS 23f
LWCAS1 VCAS WCAS1 1.1n
RWCAS1 WCAS1 VCAS1 11.0
CWCAS1 VCAS1 VSS 11f
LWCAS2 VCAS WCAS2 1.0n
RWCAS2 WCAS2 VCAS2 9.3
CWCAS2 VCAS2 VSS 7.5f
LWCAS3 VCAS WCAS3 0.8n
RWCAS3 WCAS3 VCAS3 7.5
CWCAS3 VCAS3 VSS 4f

* VSS, from a sheet solve of the drawn metal: the cells return on a metal5 plane to a pin along the
* bottom edge, and the bias and the decoupling on their own sheet, which meets the plane at one tie
* (VSSQ). The segments are a tree fitted to the solve. Each cell's source stays within 0.1 mV of the
* bias's ground at 14.4 mA.
RVP VSS VSSP 0.017
RV1 VSSP VSST1 0.022
RV2 VSSP VSST2 0.053
RVR VSSP VSSN 0.015
RS3 VSSN VSST3 0.021
RQ VSSN VSSQ 0.043
RT1 VSST1 VSSC1 0.038
RT2 VSST2 VSSC2 0.038
RT3 VSST3 VSSC3 0.038
RSH VSSQ VSSR 0.172
RLK VSSR VSSB 0.067
RD VSSQ VSSD 0.040
* The gate-bias drive returns on its own metal5 over the decap and lands on the plane 4 um from the
* tie, so its current stays off the bias's sheet; R from a 0.5 um grid solve of that metal4 and metal5
* (47 and 29 mohm/sq). It shares the plane from the tie on (RQ) with the replica.
RVO VSSQ VSSO 0.40
.ends verda_wires

.subckt verda_route A B VSS r=1 c=1f
CA A VSS {c/2}
R1 A B {r}
CB B VSS {c/2}
.ends verda_route
