v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_term_g: R_TG, gate line far end to VGB} -480 -300 0 0 0.25 0.25 {}
T {R1: 30 x 28.33 um, 45.6 ohm body at tt, about 49 with contact heads.
Above 40 ohm so a res-low, cap-low corner still has 11 dB of return loss near 1 GHz, and
below 50 so the coils' 30.7 ohm in series keeps it at 0.1 GHz with res high.
30 um wide keeps the heads under 10% of R_TG.} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1
W=30
L=28.33
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/iopin.sym} -400 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -50 0 0 {name=p2 lab=B}
