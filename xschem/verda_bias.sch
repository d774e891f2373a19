v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {verda_bias: gate and cascode bias of the Verda gain cells, with power-down and the two kicks.
Replica (MR1, MR2): one 5 um finger of the cells' M1 at L 0.15, cascoded by a native device whose gate is the
IREF pin itself. IREF (100 uA, on in power-down) is its only supply, so VGB = the pin voltage never moves
between sleep and wake (0.80-0.89 V; pin 0.89 V at ss -40 C, 1.62 V). The cells are the outputs of this mirror.
VCAS: a diode at the cells' M2 density (MS2) standing on a copy of the replica (MQ2, MQ1), fed by lvt PMOS
mirrors whose references are copies of the replica gated by the pin; so the cells' M1 VDS is the replica's.
PDA = 1: every PMOS branch off at its source (regular-Vt L 0.25 switches), VCAS pulled to VSS (cells off).
KICK: ten more units of current and the matching stack width switched in together (same target).
KICKR: the pin is isolated from VGB (MTP/MTN) and a kicked replica (MP1, MP2, 30 copies) fed by a cascoded
30:4 mirror of four replica copies charges VGB and its 236 pF to the replica's voltage in about 100-150 ns.
Block bench tests/cases/bias_block.sp (tt; ss -40 C 1.62 V; ss 85 C 1.62 V; ff 85 C 1.98 V): bias VDD current
0.44-0.56 mA awake, 0.02 uA asleep; cells within 2% 23-26 ns after PD release; VGB excursion 0.40-0.46 mV
on 135 pF + 100 pF; VGB within 2 mV 152-535 ns after RST_N release.
Model note: the kit bins nfet_01v8 by total W (a bin edge at 7 um), so the lone 5 um replica finger carries
11% (tt) to 23% (ss 85 C) less than a 5 um finger of the 240 um cell at the same bias; in simulation the
cells carry 4.76-5.95 mA rather than 48 x 100 uA. Every copy of the replica here is the same lone finger.} -700 -1500 0 0 0.3 0.3 {}
T {MR2: replica cascode, native 3.3 V device, 7 x 0.9 um, gate and drain at the IREF pin.
Its VGS (0.38-0.45 V) under VGB sets MR1's VDS to 0.41-0.44 V at every corner with no bias
from VDD (so it lives in power-down) and keeps the pin at VGB (0.89 V at ss -40 C, 1.62 V).
A thin-oxide cascode (lvt, even 80 um) left MR1 only 0.2-0.3 V under a pin at VGB.
L 0.9 um: least DIBL of the native bins, so copies whose drains sit higher still match.} 70 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MR2
L=0.9
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MR1: the replica, one 5 um finger at L 0.15 of the cells' M1 (48:1), gate at the IREF pin = VGB.
IREF (100 uA) flows here in power-down too, so VGB never moves between sleep and wake.
Every copy of MR1 below is the same single finger (mult), so all sit in the same model bin.} 70 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MR1
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MCP: MOS capacitor from the pin to PDA, 8 x 1 um. On wake the copies gated by the pin
(MQR1/2, MSR1/2) leave triode and release gate charge (+0.15 mV on VGB); PDA falling
forms this channel at the same instant and takes the same charge back. No DC current.} 70 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCP
L=1
W=8
nf=2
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l9 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 20 550 0 1 {name=l10 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 520 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MTP, MTN: transmission gate from the replica (pin) to VGB, open only during KICKR.
PMOS 100 um lvt and NMOS 25 um lvt: under 300 ohm at VGB level at every corner, small
against the replica's 1/gm of 1.1 kohm, so VGB's settling tau stays near C/gm.} 70 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MTP
L=0.35
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 1 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 750 0 1 {name=l14 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} -20 780 0 0 {name=l15 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 20 780 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MTN: NMOS half of the gate switch, lvt 25 um (strong at ff, where VGB is lowest).} 70 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MTN
L=0.15
W=25
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l18 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l19 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MQS0, MQS1, MSS0, MSS1: power-down switches, 20 um at L 0.25 per 100 uA, so every branch
drops the same 20-35 mV and the mirror ratios hold. L 0.25 leaks 0.3 pA/um at ff 85 C
(L 0.15 leaks 44 nA/um), which keeps the lvt mirror below off in power-down.} 970 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MQS0
L=0.25
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l21 sig_type=std_logic lab=SQ0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MQP0, MQP1: mirror for the Q copy, lvt 40 x 1 um. L 1 um: the output sits at VGB and the
diode at VDD - 0.5 V; at L 0.35 that VSD gap made 39% (ff 73%) error, at L 1 under 8%.
lvt keeps the reference's drain PGQ at 0.66 V at ss -40 C, 1.62 V, over the native cascode
(regular-Vt PMOS would put it near 0.4 V).} 970 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=MQP0
L=1
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 290 0 1 {name=l25 sig_type=std_logic lab=PGQ}
C {devices/lab_pin.sym} 920 230 0 1 {name=l26 sig_type=std_logic lab=SQ0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l27 sig_type=std_logic lab=PGQ}
C {devices/lab_pin.sym} 920 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MQR1, MQR2: copy of the replica at 100 uA, gates at the pin: the Q mirror's reference.} 970 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 520 0 0 {name=MQR2
L=0.9
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 490 0 1 {name=l29 sig_type=std_logic lab=PGQ}
C {devices/lab_pin.sym} 920 550 0 1 {name=l30 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 880 520 0 0 {name=l31 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 920 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MQR1: the reference copy's finger, as MR1.} 970 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MQR1
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 920 750 0 1 {name=l33 sig_type=std_logic lab=XG}
C {devices/lab_pin.sym} 920 810 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 780 0 0 {name=l35 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 920 780 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MQS1: power-down switch of the Q branch, as MQS0.} 970 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MQS1
L=0.25
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l37 sig_type=std_logic lab=SQ1}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l39 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MQP1: Q branch output, equal to MQP0 (1:1, 100 uA into BQ).} 970 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=MQP1
L=1
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l41 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l42 sig_type=std_logic lab=SQ1}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l43 sig_type=std_logic lab=PGQ}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MQ2, MQ1: Q copy of the replica. MQ2 carries 100 uA as MR2 does; MQ1 (three fingers) carries
that plus the 200 uA of MS2, so BQ = VGB and XQ = XR: the VCAS stack stands on a copy of the
replica's M1 drain, and the cells' M1 gets the replica's VDS (0.39-0.44 V over the corners).} 970 1500 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 1560 0 0 {name=MQ2
L=0.9
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l45 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l46 sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l47 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MQ1: three single fingers as MR1 (300 uA at the replica's density).} 970 1760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MQ1
L=0.15
W=5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l49 sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l51 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MSS0: power-down switch of the VCAS reference diode, 20 um.} 1870 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSS0
L=0.25
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l53 sig_type=std_logic lab=SS0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l55 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MSP0, MSP1, MKP: the VCAS mirror, lvt 60 x 0.5 um per 100 uA. Wide for VSD near 0.25 V at
ss -40 C, 1.62 V (VCAS 1.34 V); the kick devices are the same unit, so any ratio error is
the same with and without the kick. In power-down PG falls to VSS; on wake MSP0 pulls it up.} 1870 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=MSP0
L=0.5
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l57 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l58 sig_type=std_logic lab=SS0}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l59 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MSR1, MSR2: copy of the replica at 100 uA: the VCAS mirror's reference, mirrored from VGB.} 1870 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 520 0 0 {name=MSR2
L=0.9
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l61 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l62 sig_type=std_logic lab=XF}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l63 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MSR1: the reference copy's finger, as MR1.} 1870 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MSR1
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 1820 750 0 1 {name=l65 sig_type=std_logic lab=XF}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l67 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MSS1: power-down switch of MSP1, 40 um for 200 uA.} 1870 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MSS1
L=0.25
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l69 sig_type=std_logic lab=SS1}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l71 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MSP1: 2 units of MSP0: 200 uA into VCAS (MS2's density).} 1870 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1300 0 0 {name=MSP1
L=0.5
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l73 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l74 sig_type=std_logic lab=SS1}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l75 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {MS2: the VCAS diode, two 5 um fingers at 200 uA: the cells' M2 density, source on XQ,
so VCAS = XQ + VGS(M2): the cells' M1 VDS copies the replica's. M2 then has 1.0 V of VDS
against 0.09 V of VDSAT at ss -40 C, 1.62 V, drains at VDD - 0.2 V.} 1870 1500 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MS2
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l77 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l78 sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l79 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MPD: power-down pull-down of VCAS, 4 um: cells at zero current in sleep;
11 pF from 1.3 V in about 15 ns.} 1870 1760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MPD
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l81 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l83 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MKS: kick switch for MKP, 200 um (the same 20 um per 100 uA as the other branches).
MKSD pulls SK to VSS when KICK falls, so MKP stops at once and the charge on SK
does not drain into VCAS (a 50 mV step on VCAS otherwise).} 2770 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MKS
L=0.25
W=100
nf=20
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l85 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l87 sig_type=std_logic lab=KICKB}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MKSD: 2 um pull-down of SK while KICK is low.} 2770 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 260 0 0 {name=MKSD
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 2720 230 0 1 {name=l89 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 260 0 0 {name=l91 sig_type=std_logic lab=KICKB}
C {devices/lab_pin.sym} 2720 260 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MKP: kick current, 10 units of MSP0 (1 mA, five times MSP1) into VCAS.} 2770 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 520 0 0 {name=MKP
L=0.5
W=100
nf=20
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l93 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2720 490 0 1 {name=l94 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 2680 520 0 0 {name=l95 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MK2, MK1: the kicked stack, ten fingers each: five times MS2 and the matching share of MQ1,
switched in with the kick current, so the kicked VCAS target equals the steady one
(VCAS does not sag or overshoot when KICK falls). 11 pF charges in about 10 ns.} 2770 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 780 0 0 {name=MK2
L=0.15
W=50
nf=10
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
C {devices/lab_pin.sym} 2720 750 0 1 {name=l97 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2720 810 0 1 {name=l98 sig_type=std_logic lab=SKS}
C {devices/lab_pin.sym} 2680 780 0 0 {name=l99 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2720 780 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MKS2, MKQ: switches of the kicked stack on the XQ side (low impedance), 100 um: 10-15 mV
at 1 mA. Driven by KICKD, one gate after KICKB, so they open after MKS.} 2770 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1040 0 0 {name=MKS2
L=0.15
W=100
nf=20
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
C {devices/lab_pin.sym} 2720 1010 0 1 {name=l101 sig_type=std_logic lab=SKS}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l102 sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 2680 1040 0 0 {name=l103 sig_type=std_logic lab=KICKD}
C {devices/lab_pin.sym} 2720 1040 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MKQ: see MKS2.} 2770 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1300 0 0 {name=MKQ
L=0.15
W=100
nf=20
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
C {devices/lab_pin.sym} 2720 1270 0 1 {name=l105 sig_type=std_logic lab=XQ}
C {devices/lab_pin.sym} 2720 1330 0 1 {name=l106 sig_type=std_logic lab=DQK}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l107 sig_type=std_logic lab=KICKD}
C {devices/lab_pin.sym} 2720 1300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MK1: ten single fingers as MR1, gate BQ: the kicked share of MQ1.} 2770 1500 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1560 0 0 {name=MK1
L=0.15
W=5
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 1530 0 1 {name=l109 sig_type=std_logic lab=DQK}
C {devices/lab_pin.sym} 2720 1590 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 1560 0 0 {name=l111 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 2720 1560 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MIKP/MIKN, MIRP/MIRN: inverters for KICKB and KICKRB, 24/12 um: they drive 0.5-1.3 pF of
switch gates in about 0.3 ns. MIDP/MIDN, MIEP/MIEN (8/4 um) make KICKD and KICKRD, one
gate later, for the sink-side switches. MIDP and MIEP are off in power-down: L 0.25 um
(at L 0.15 each leaked 0.39 uA at ff 85 C, 1.98 V).} 3670 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MIKP
L=0.15
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l113 sig_type=std_logic lab=KICKB}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l115 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MIKN: NMOS of the KICKB inverter, half of MIKP.} 3670 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 260 0 0 {name=MIKN
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 3620 230 0 1 {name=l117 sig_type=std_logic lab=KICKB}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l119 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MIDP: KICKD inverter PMOS, 8 x 0.25 um.} 3670 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 520 0 0 {name=MIDP
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l121 sig_type=std_logic lab=KICKD}
C {devices/lab_pin.sym} 3620 490 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 520 0 0 {name=l123 sig_type=std_logic lab=KICKB}
C {devices/lab_pin.sym} 3620 520 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {MIDN: KICKD inverter NMOS, 4 um.} 3670 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 780 0 0 {name=MIDN
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 3620 750 0 1 {name=l125 sig_type=std_logic lab=KICKD}
C {devices/lab_pin.sym} 3620 810 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 780 0 0 {name=l127 sig_type=std_logic lab=KICKB}
C {devices/lab_pin.sym} 3620 780 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MIRP: KICKRB inverter PMOS, 24 um (MRS1's 600 um of gate).} 3670 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1040 0 0 {name=MIRP
L=0.15
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l129 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 3620 1010 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 1040 0 0 {name=l131 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 3620 1040 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MIRN: KICKRB inverter NMOS, 12 um.} 3670 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1300 0 0 {name=MIRN
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l133 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 3620 1330 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l135 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MIEP: KICKRD inverter PMOS, 8 x 0.25 um.} 3670 1500 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1560 0 0 {name=MIEP
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1590 0 1 {name=l137 sig_type=std_logic lab=KICKRD}
C {devices/lab_pin.sym} 3620 1530 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 1560 0 0 {name=l139 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 3620 1560 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {MIEN: KICKRD inverter NMOS, 4 um.} 3670 1760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1820 0 0 {name=MIEN
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 3620 1790 0 1 {name=l141 sig_type=std_logic lab=KICKRD}
C {devices/lab_pin.sym} 3620 1850 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 1820 0 0 {name=l143 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 3620 1820 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {MRS0, MRS1, MRBS0: KICKR switches, 20 um per 100 uA as in the other branches.
MRS0D, MRS1D pull the sources to VSS when KICKR falls, so the 3 mA stops at once.} 4570 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MRS0
L=0.25
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l145 sig_type=std_logic lab=SR0}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l147 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {MRS0D: 2 um pull-down of SR0 while KICKR is low.} 4570 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 260 0 0 {name=MRS0D
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 4520 230 0 1 {name=l149 sig_type=std_logic lab=SR0}
C {devices/lab_pin.sym} 4520 290 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4480 260 0 0 {name=l151 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 4520 260 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {MRP0, MRP1: KICKR mirror, lvt 40 x 0.35 um per 100 uA, 4 : 30 (3 mA into VGB).
Short L keeps PGR's load near 4 pF; the cascodes below give the accuracy.} 4570 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 520 0 0 {name=MRP0
L=0.35
W=80
nf=16
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 550 0 1 {name=l153 sig_type=std_logic lab=CR0}
C {devices/lab_pin.sym} 4520 490 0 1 {name=l154 sig_type=std_logic lab=SR0}
C {devices/lab_pin.sym} 4480 520 0 0 {name=l155 sig_type=std_logic lab=PGR}
C {devices/lab_pin.sym} 4520 520 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {MRC0, MRC1: cascodes, regular-Vt 40 x 0.5 um per 100 uA, gates at PGC: both mirror halves
see the same VSD whatever VGB is (CR0 = CR1 within 10 mV). With lvt cascodes the
ratio erred by 13% at ff 85 C; with these by 3%, that is +10 mV on VGB at the end of KICKR.} 4570 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 780 0 0 {name=MRC0
L=0.5
W=80
nf=16
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 810 0 1 {name=l157 sig_type=std_logic lab=PGR}
C {devices/lab_pin.sym} 4520 750 0 1 {name=l158 sig_type=std_logic lab=CR0}
C {devices/lab_pin.sym} 4480 780 0 0 {name=l159 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 4520 780 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {MRR1, MRR2: four copies of the replica (400 uA), the KICKR mirror's reference.
MRRS cuts them when KICKR is low (at the copies' drain: no degeneration); MRU holds PGR at VDD.} 4570 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4500 1040 0 0 {name=MRR2
L=0.9
W=7
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 1010 0 1 {name=l161 sig_type=std_logic lab=PGR}
C {devices/lab_pin.sym} 4520 1070 0 1 {name=l162 sig_type=std_logic lab=XRF2}
C {devices/lab_pin.sym} 4480 1040 0 0 {name=l163 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4520 1040 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MRRS: cut switch of the reference copies, 10 um per finger.} 4570 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1300 0 0 {name=MRRS
L=0.15
W=40
nf=8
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
C {devices/lab_pin.sym} 4520 1270 0 1 {name=l165 sig_type=std_logic lab=XRF2}
C {devices/lab_pin.sym} 4520 1330 0 1 {name=l166 sig_type=std_logic lab=XRF}
C {devices/lab_pin.sym} 4480 1300 0 0 {name=l167 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 4520 1300 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {MRR1: four single fingers as MR1.} 4570 1500 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1560 0 0 {name=MRR1
L=0.15
W=5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 1530 0 1 {name=l169 sig_type=std_logic lab=XRF}
C {devices/lab_pin.sym} 4520 1590 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4480 1560 0 0 {name=l171 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4520 1560 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {MRU: holds PGR at VDD while KICKR is low, 4 x 0.25 um.} 4570 1760 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1820 0 0 {name=MRU
L=0.25
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 1850 0 1 {name=l173 sig_type=std_logic lab=PGR}
C {devices/lab_pin.sym} 4520 1790 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 1820 0 0 {name=l175 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 4520 1820 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {MRS1: KICKR switch of MRP1, 600 um for 3 mA.} 5470 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MRS1
L=0.25
W=100
nf=20
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l177 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l179 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {MRS1D: 16 um pull-down of SR1, so MRP1 stops within 1 ns.} 5470 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 260 0 0 {name=MRS1D
L=0.15
W=16
nf=4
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
C {devices/lab_pin.sym} 5420 230 0 1 {name=l181 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 5420 290 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 260 0 0 {name=l183 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 5420 260 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {MRP1: 30 units of MRP0's 100 uA: 3 mA into VGB.} 5470 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 520 0 0 {name=MRP1
L=0.35
W=100
nf=20
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 550 0 1 {name=l185 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 5420 490 0 1 {name=l186 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 5380 520 0 0 {name=l187 sig_type=std_logic lab=PGR}
C {devices/lab_pin.sym} 5420 520 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {MRC1: cascode of MRP1, 30 units of MRC0.} 5470 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 780 0 0 {name=MRC1
L=0.5
W=100
nf=20
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 810 0 1 {name=l189 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 5420 750 0 1 {name=l190 sig_type=std_logic lab=CR1}
C {devices/lab_pin.sym} 5380 780 0 0 {name=l191 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 5420 780 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {MP2, MP1: the kicked replica on VGB, 30 copies of MR2/MR1, on only during KICKR:
with 30 x 100 uA from MRP1 it holds VGB where the replica holds the pin, at gm 27 mS
(tau 9 ns on 236 pF). 3 mA charges VGB from 0 in 70 ns, inside a 150 ns KICKR.} 5470 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5400 1040 0 0 {name=MP2
L=0.9
W=7
nf=1
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 1010 0 1 {name=l193 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 5420 1070 0 1 {name=l194 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 5380 1040 0 0 {name=l195 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 5420 1040 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {MPS: 300 um switch (the same 10 um per finger as MRRS), opened by KICKRD one gate after
the source side, so VGB takes no net charge when KICKR falls.} 5470 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1300 0 0 {name=MPS
L=0.15
W=100
nf=20
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 1270 0 1 {name=l197 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 5420 1330 0 1 {name=l198 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 5380 1300 0 0 {name=l199 sig_type=std_logic lab=KICKRD}
C {devices/lab_pin.sym} 5420 1300 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {MP1: thirty single fingers as MR1, gate VGB.} 5470 1500 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1560 0 0 {name=MP1
L=0.15
W=5
nf=1
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 1530 0 1 {name=l201 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 5420 1590 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 1560 0 0 {name=l203 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 5420 1560 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {MRBS0: KICKR switch of MRPB, 40 um.} 6370 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=MRBS0
L=0.25
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l205 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l207 sig_type=std_logic lab=KICKRB}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {MRPB: cascode gate bias, regular-Vt 20 x 0.5 um at 200 uA: four times the cascodes' density,
so PGC leaves MRP0 and MRP1 the same 0.1-0.15 V of VSD at every corner.} 6370 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 260 0 0 {name=MRPB
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 290 0 1 {name=l209 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 6320 230 0 1 {name=l210 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 6280 260 0 0 {name=l211 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 6320 260 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {MRB1, MRB2: two copies of the replica for MRPB; MRBS cuts them, MRBU holds PGC at VDD.} 6370 460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6300 520 0 0 {name=MRB2
L=0.9
W=7
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 490 0 1 {name=l213 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 6320 550 0 1 {name=l214 sig_type=std_logic lab=XRB2}
C {devices/lab_pin.sym} 6280 520 0 0 {name=l215 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 6320 520 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {MRBS: cut switch of MRB1, 10 um per finger.} 6370 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 780 0 0 {name=MRBS
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 6320 750 0 1 {name=l217 sig_type=std_logic lab=XRB2}
C {devices/lab_pin.sym} 6320 810 0 1 {name=l218 sig_type=std_logic lab=XRB}
C {devices/lab_pin.sym} 6280 780 0 0 {name=l219 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 6320 780 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {MRB1: two single fingers as MR1.} 6370 980 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1040 0 0 {name=MRB1
L=0.15
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 1010 0 1 {name=l221 sig_type=std_logic lab=XRB}
C {devices/lab_pin.sym} 6320 1070 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6280 1040 0 0 {name=l223 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 6320 1040 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {MRBU: holds PGC at VDD while KICKR is low.} 6370 1240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1300 0 0 {name=MRBU
L=0.25
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 1330 0 1 {name=l225 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 6320 1270 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6280 1300 0 0 {name=l227 sig_type=std_logic lab=KICKR}
C {devices/lab_pin.sym} 6320 1300 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=VGB}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=PDA}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=KICK}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=KICKR}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=VSS}
