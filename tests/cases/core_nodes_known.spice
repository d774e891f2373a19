* core_nodes_known: a stand-in for verda_core with known shunt nodes and VCAS routes, for the bench's tests
* Expects .param cg2 cg4 cg6 cd2 cd4 cd6 (node capacitances), r12 r23 r3 (VCAS route pieces from cell 1 to
* the bias), inside (each cell's drop from VCAS pin to cascode gate) and drain (each cell's drain load).
.subckt verda_core G2 G4 G6 GT D2 D4 D6 DT IREF PDA KICK KICKR VDD VSS
CG2 G2 VSS {cg2}
CG4 G4 VSS {cg4}
CG6 G6 VSS {cg6}
CD2 D2 VSS {cd2}
CD4 D4 VSS {cd4}
CD6 D6 VSS {cd6}
XGC1 D2 P1 VSS known_cell
XGC2 D4 P2 VSS known_cell
XGC3 D6 P3 VSS known_cell

* VCAS from a 1 kohm source, cell 1 at the far end
VBIAS BIAS VSS dc 1.285
RBIAS BIAS VCAS 1k
RR3 VCAS P3 {r3}
RR23 P3 P2 {r23}
RR12 P2 P1 {r12}

* VGB, the terminations and the reference pin
VVGB VGB VSS dc 0.85
RTG GT VGB 40
RTD VDD DT 50
RIREF IREF VSS 8k
.ends verda_core

.subckt known_cell D VCAS VSS
RD D VSS {drain}
RIN VCAS VG2 {inside}
CL VG2 VSS 1p
.ends known_cell

* the kit resistor the bench sizes like RG, at 48.2 ohm a square
.subckt sky130_fd_pr__res_generic_po A B W=1 L=1
R1 A B {48.2 * L / W}
.ends sky130_fd_pr__res_generic_po
