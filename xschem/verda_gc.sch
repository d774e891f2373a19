v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_gc: one gain cell of the distributed amplifier, a cascode common-source stage.
M1 takes the gate-line tap G; M2, gated by VCAS, gives the drain-line tap D its high output resistance
and cuts the cell in power-down (VCAS at VSS).
Sizes: 48 fingers of 5 um at L = 0.15 um. At 4.8 mA (48 x the 100 uA replica finger in verda_bias)
this gives gm 46 mS at tt (42 mS at ss, 85 C) with 0.345 pF at G and 0.135 pF at D (cell bench at tt,
drain 1.5 V, VCAS 1.3 V), inside the 0.35 pF a shunt node may give to a cell.
RG and CL damp the cascode gate, whose input is a negative resistance (-26 ohm at 1 GHz).
With them the vcas row holds for a VCAS route of up to 2 nH with 0.5 ohm; without them a route
under about 1 ohm, or 1 nH at the estimated resistance, turns negative between 12 and 20 GHz.} -400 -460 0 0 0.25 0.25 {}
T {M1: 240 um (48 x 5 um fingers) for gm >= 45 mS at 4.8 mA
(gm/Id about 9.6); L 0.15 um, the least gate capacitance for that gm;
5 um fingers match the one-finger replica in verda_bias.} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {M2: 240 um, 48 fingers, as M1: the same density, so VCAS - VGB sets
M1's VDS near 0.45 V; a narrower M2 needs a VCAS that ss_cold's 1.62 V leaves no room for.} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=VG2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 -150 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -300 -90 0 0 {name=p3 lab=VCAS}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
T {RG: 50 ohm body (kit model, W 2 um, L 2 um, the generator's shortest is 1.65 um), about 62 ohm
with its two contact heads. The vcas row passes from 25 to 100 ohm. No DC current, and with CL
the time constant is about 40 ps.} -380 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -200 220 0 0 {name=RG
W=2
L=2
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 190 0 0 {name=l9 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -200 250 0 0 {name=l10 sig_type=std_logic lab=VG2}
T {CL: 16 x 16 um MIM, 0.52 pF at tt, a local AC ground for M2's gate that moves the route's
resonance down to where the gate's negative conductance is small; 3.5 times the gate's own 0.148 pF.
Adds 1.6 pF to the 10 pF of C_CAS that the kick charges.} -380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 380 0 0 {name=CL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 350 0 0 {name=l11 sig_type=std_logic lab=VG2}
C {devices/lab_pin.sym} -200 410 0 0 {name=l12 sig_type=std_logic lab=VSS}
