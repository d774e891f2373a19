v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_term_g: R_TG, gate line far end to VGB} -480 -300 0 0 0.25 0.25 {}
T {R1: three high_po legs of 5.73 x 1.27 um in parallel, 48.2 ohm at tt.
A generic poly resistor moves 1.56 to 1 from res low at -40 C to res high at 85 C, which no nominal
fits into 40 to 57 ohm. The kit's high_po model puts about 40% of each leg in its contact head, which
spreads 12.5% over the res corners and has no temperature term, so the three legs move 1.37 to 1.
Above 40 ohm so a res-low, cap-low corner still has 11 dB of return loss near 1 GHz, and at most
57 ohm so the coils' 30.7 ohm in series keeps it at 0.1 GHz with res high.
The legs' body pin is the substrate under them, which the macro ties to VSS, so it is on ground here.} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1[2:0]
L=1.27
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/gnd.sym} -20 0 0 0 {name=l3 lab=GND}
C {devices/iopin.sym} -400 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -50 0 0 {name=p2 lab=B}
