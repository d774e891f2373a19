v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_trim_g: MIM trims of the gate line's shunt nodes} -480 -340 0 0 0.25 0.25 {}
T {Each trim fills its node to the ladder value (1.132, 1.252, 1.132 pF) after the extracted
0.394 pF of cell gate, its own extracted wiring and the 20 fF route estimate (nodes bench).
Bottom plates on VSS, so their substrate capacitance stays off the line.} -480 -240 0 0 0.2 0.2 {}
T {C1: N2, sized on the extracted netlist} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=18.38 L=18.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {C2: N4, the middle node} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C2 model=cap_mim_m3_1 W=19.86 L=19.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {C3: N6, as C1 (the ladder is symmetric)} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C3 model=cap_mim_m3_1 W=18.38 L=18.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=N2}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=N4}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=N6}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=VSS}
