v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_decap: the macro's decoupling. C_GB holds VGB (the gate line's AC ground and the cells' gate bias),
C_CAS holds VCAS (the cascode gates), and the damped C_DD decouples VDD at the core, where R_TD and the
feed coil return, against the package's 1 nH (design review R4).
Kit MIM (cap_mim_m3_1): C = 2.0 fF/um2 x (W + 0.15 um) x (L + 0.15 um) at tt, 1.78 fF/um2 and 0.055 um at
cap low, 2.23 fF/um2 and 0.245 um at cap high; no perimeter, bottom-plate or series-resistance term.
Large capacitors are units of 30 x 30 um, the largest the kit's MIM generator draws (wmax = lmax = 30 um).
Every bottom plate (metal3, pin c1) is on VSS, the quiet grounded side: the plates' capacitance to the
substrate (about 12 aF/um2) is shorted there, and substrate noise does not couple into VGB, VCAS or VDD.
Area of plates: C_GB 75600 + C_CAS 4949 + C_DD 72900 um2 = 0.153 mm2; with the six trims 0.156 mm2.} -520 -420 0 0 0.25 0.25 {}
T {C1 (C_GB): 84 units of 30 x 30 um (a 7 x 12 array): 152.7 pF at tt,
135.1 pF at cap low, 171.4 pF at cap high, so C_GB >= 135 pF at every corner:
with the coils' 30.7 ohm and R_TG it keeps the return loss at 0.1 GHz (R3).
Top plate on VGB, bottom plate on VSS.} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=84 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {C2 (C_CAS): 10 pF at tt from 6 units of 28.72 x 28.72 um
(a 2 x 3 array): 10.00 pF at tt, 8.84 pF at cap low, 11.23 pF at cap high.
Top plate on VCAS, bottom plate on VSS.} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C2 model=cap_mim_m3_1 W=28.72 L=28.72 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {R1 (R_DD): 35 high_po legs of 5.73 x 0.52 um in parallel, 2.92 ohm at tt, in series with C_DD.
Generic poly at this length is 18% contact head, and the heads (rcp1 61 to 229 ohm) move it 1.72 to 1
over the res corners and temperature. In the kit's high_po model the head is more than half of a short
leg, spreads 12.5% and has no temperature term, so R_DD moves 1.35 to 1 and stays within 2.3 to 3.6 ohm.
2.9 ohm is about sqrt(1 nH / C_DD) = 2.6 ohm, which damps the package coil's resonance with C_DD: by
hand, |Z| of VDD at the core stays near 4 ohm or less from 0.1 to 3 GHz over R_DD 2.3 to 3.6 ohm and
C_DD 130 to 165 pF. AC current only, no DC.
R1 sits on the VDD side so that C_DD's bottom plate stays on VSS. The legs' body pin is VSS.} 160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=R1[34:0]
L=0.52
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=DDR}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {C3 (C_DD): 81 units of 30 x 30 um (a 9 x 9 array): 147.3 pF at tt,
130.2 pF at cap low, 165.2 pF at cap high, so C_DD >= 130 pF at every corner.
MIM, not thin-oxide MOS: MOS is about 4 times denser, but its capacitance and
channel resistance move with bias and corner, its gate leaks at ff_hot, and the
MIM fits the 0.2 mm2 budget. Top plate on DDR, bottom plate on VSS.} 160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=81 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 0 {name=l7 sig_type=std_logic lab=DDR}
C {devices/lab_pin.sym} 0 480 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=VGB}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=VCAS}
C {devices/iopin.sym} -400 -100 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p4 lab=VSS}
