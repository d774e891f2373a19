v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_term_g: R_TG, the gate line's far-end termination, from the line end A to VGB at B.
VGB is the line's AC ground through C_GB; R_TG carries no DC (the gates draw none).
Target: 40 ohm with the contact heads counted, so that the coils' 30.7 ohm in series with R_TG and C_GB
keeps the return loss at 0.1 GHz (architecture, R3). Kit poly: 48.2 ohm/sq at tt, 55.6 (res high),
42.1 (res low); tc1 8.9e-4/K from 27 C.} -480 -300 0 0 0.25 0.25 {}
T {R1: W 30 um, L 22.66 um. Body 36.48 ohm (kit model, 48.2 ohm/sq over W - 0.056 um) plus contact heads
3.53 ohm = 40.0 ohm at tt. The kit model leaves the heads out, so they are added in this sizing:
each end is 88 licons across 30 um (0.34 um pitch) at 145.3 ohm (kit rcp1) and 83 mcons at 9.3 ohm,
1.76 ohm an end. 30 um wide keeps the heads under 10% of R_TG, so their corner spread (61 to 214 ohm
a licon) moves it by 2 ohm at most; a 0.05 um edge shift is 0.2%; mismatch sigma 0.5% (0.12/sqrt(WL)).
No DC; a signal current of a few mA is under 0.2 mA/um of width.
Not in the kit model: the poly's capacitance to the substrate, about 0.07 pF (106 aF/um2), half at each end.} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1
W=30
L=22.66
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/iopin.sym} -400 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -50 0 0 {name=p2 lab=B}
