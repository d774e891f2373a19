* bench_env: the test environment every Verda bench puts around the macro (architecture, "Benches").
* Nothing here is part of the macro; ideal sources stand only for the board and the system.

* The package's supply path from the board: 0.2 ohm and 1 nH.
.subckt bench_pkg VBRD VDD
RPKG VBRD M 0.2
LPKG M VDD 1n
.ends bench_pkg

* The system's 100 uA reference as the macro's IREF pin sees it: a kit PMOS mirror on its own supply at the
* corner's VDD. The ideal 100 uA sink stands for the system's reference; it ramps with the supplies (tr) from i0.
* W/L 20/1: a long channel for output resistance; VSG about 0.75 V, so the mirror keeps about 0.3 V of
* headroom at 1.62 V with the pin at 1.0 V.
.subckt bench_iref IREF VSUP VSS tr=10n i0=0
IREF0 PG VSS dc 100u PWL(0 {i0} {tr} 100u)
XMA PG PG VSUP VSUP sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=12.9 ps=25.8 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMB IREF PG VSUP VSUP sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=12.9 ps=25.8 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_iref

* A digital input of the macro, driven the way the chip drives it: two kit inverters on a separate bench
* supply VBL, so their current is not the macro's VDD current; real edges of a kit gate.
.subckt bench_drv A Y VBL VSS
XI1 A VSS VSS VBL VBL N sky130_fd_sc_hd__inv_2
XI2 N VSS VSS VBL VBL Y sky130_fd_sc_hd__inv_2
.ends bench_drv

* READY's load: one kit buffer input on the bench supply.
.subckt bench_load A VBL VSS
XB A VSS VSS VBL VBL Y sky130_fd_sc_hd__buf_2
.ends bench_load

* The couplings the macro asks of the system, as kit MIM of 30 x 30 um units (1.818 pF each at tt).
* Input: 136 pF (152 pF at cap high), under the 150 pF that the DC step at wake allows and near C_GB,
* so the gate line's termination and the coupling cancel at low frequency.
.subckt bench_cin A B
XC A B sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=75 m=75
.ends bench_cin

* Output: 1 nF into the next stage's 50 ohm, a corner near 1.6 MHz.
.subckt bench_cout A B
XC A B sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
.ends bench_cout
