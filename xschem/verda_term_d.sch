v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_term_d: R_TD, the drain line's near-end termination, from the line end B to T, and the
low-frequency shelf R_SH with C_SH from T to VDD at A.
R_TD absorbs the backward waves of the drain line, and carries part of the cells' drain current:
up to about 5 mA of DC from VDD, the rest coming through the off-core feed coil at OUT.
Target: 50 ohm (the line's Z0) with the contact heads counted. Kit poly: 48.2 ohm/sq at tt,
55.6 (res high), 42.1 (res low); tc1 8.9e-4/K from 27 C.} -480 -340 0 0 0.25 0.25 {}
T {R1 (R_TD): W 55 um, L 54.80 um. Body 48.07 ohm (kit model, 48.2 ohm/sq over W - 0.056 um) plus contact heads
1.93 ohm = 50.0 ohm at tt. The kit model leaves the heads out, so they are added in this sizing:
each end is 161 licons across 55 um (0.34 um pitch) at 145.3 ohm (kit rcp1) and 152 mcons at 9.3 ohm,
0.96 ohm an end.
Width from the current: 5 mA over 55 um is 91 uA/um, inside the 100 uA/um the kit gives as the preferred
current for its poly resistors (500 uA/um at most), with 10% left for the "about" in 5 mA;
31 uA a licon, 33 uA an mcon (0.36 mA allowed); 1.25 mW spread over 3000 um2.
Not in the kit model: the poly's capacitance to the substrate, about 0.32 pF (106 aF/um2), half of it at the
line end B; the width the current needs sets it.} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1
W=55
L=54.80
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
T {R2 (R_SH): W 55 um, L 12.5 um, 10.97 ohm body and 1.93 ohm of heads, 12.9 ohm at tt.
C1 (C_SH): 6 MIM units of 30 x 30 um (2 x 3), 10.9 pF at tt, 9.7 pF at cap low.
The low-frequency gain is set by R_TG and R_TD against the 50 ohm ports and the 1 GHz gain by the ladders,
so res low pulls the low end down against 1 GHz: 1.90 dB at ss, 1.62 V, -40 C with res and cap low.
R_SH adds about 13 ohm to R_TD below a few hundred MHz and lifts that end by about 0.7 dB; C_SH shorts it
from about 1.1 GHz up, where R_TD alone must match the line. R_SH carries R_TD's DC, so it keeps its width.
Bottom plates on A (VDD), so their capacitance to the substrate sits on the quiet side.} 160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=R2
W=55
L=12.5
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 330 0 0 {name=l4 sig_type=std_logic lab=T}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} -200 270 0 0 {name=l5 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -200 330 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/iopin.sym} -400 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -50 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=T}
