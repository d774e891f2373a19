v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_trim_g: the MIM trims of the gate line's shunt nodes N2, N4, N6 (G2, G4, G6) to VSS.
Each node's total is the ladder value: 1.132 pF at N2 and N6, 1.252 pF at N4
= the gain cell's gate (0.345 pF) + wire estimate (0.020 pF) + this trim.
Kit MIM (cap_mim_m3_1): C = 2.0 fF/um2 x (W + 0.15 um) x (L + 0.15 um) at tt; the kit model has no
perimeter, bottom-plate or series-resistance term, so the trims alone make up the sum.
Every bottom plate (metal3, pin c1) is on VSS: its capacitance to the substrate is shorted there instead of
loading the line node, and the plate shields the top plate (on the node) from the substrate.} -480 -340 0 0 0.25 0.25 {}
T {C1: 0.767 pF = 1.132 - 0.345 - 0.020 pF at N2.
W 19.43, L 19.44 um: 0.7671 pF at tt.} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=19.43 L=19.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {C2: 0.887 pF = 1.252 - 0.345 - 0.020 pF at N4.
W 20.91, L 20.91 um: 0.8871 pF at tt.} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C2 model=cap_mim_m3_1 W=20.91 L=20.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {C3: 0.767 pF at N6, drawn as C1
(the ladder is symmetric). W 19.43, L 19.44 um.} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C3 model=cap_mim_m3_1 W=19.43 L=19.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=N2}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=N4}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=N6}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=VSS}
