* bias_block: block bench of verda_bias (gate and cascode bias) with three verda_gc cells.
* Run from the project root (tt; netlists the two leaf cells, then simulates):
*   make build/xschem/verda_gc.spice build/xschem/verda_bias.spice && ngspice -b tests/cases/bias_block.sp
* Other corners: the same deck with the .lib section, .temp and vdd changed, for example ss, -40 C, 1.62 V:
*   mkdir -p build/bias_work && sed -e 's/sky130.lib.spice tt$/sky130.lib.spice ss/' -e 's/^.temp 27$/.temp -40/' -e 's/^.param vdd=1.8$/.param vdd=1.62/' tests/cases/bias_block.sp > build/bias_work/bias_block_ss_cold.sp && ngspice -b build/bias_work/bias_block_ss_cold.sp
*   (ff, 85 C, 1.98 V: sections ff, .temp 85, vdd=1.98; ff at 1.62 V: vdd=1.62.)
* Mismatch: the mc section, then .param MC_PR_SWITCH=0, .param MC_MM_SWITCH=1 and a fixed .options seed=N
* after the .lib line (the kit draws its mismatch while the netlist is read).
* The run exits 1 if a figure could not be measured or a measurement self-test fails.
*
* Timeline (CLK 200 MHz terms): supplies ramp from 0 in 20 ns with PD low; RST_N released at 30 ns starts
* the cold start (KICKR 150 ns, cold start cut to 500 ns, then the first KICK), so the cells are on while
* VGB and the coupling capacitor charge from 0. Sleep at 1300 ns for 1 us, plain wake at 2300 ns (measured
* against the steady pre-sleep currents); sleep at 2600 ns, wake at 2800 ns with the previous stage's DC
* stepping +50 mV at PD's release; sleep at 3100 ns, wake at 3300 ns with a -50 mV step.
* Each wake: PDA falls at t0 (100 ps edge); KICK rises at t0 + tk (15 ns, the synchroniser's latest) and stays
* high for tkw (10 cycles, 50 ns), so KICK falls at t0 + 65 ns and READY comes 20 ns later, at t0 + 85 ns.
* The gate-bias drive runs from PDA's fall to 10 ns after KICK's fall. tk=10n puts READY at t0 + 80 ns.
*
* Environment (outside the macro; ideal sources are test equipment only):
* - verda_bias on its own ideal VDD source, so that source's current is the bias's VDD current;
* - three verda_gc cells, each drain through 50 ohm from a supply 0.24 V above VDD - 0.2 V, so each drain
*   sits at VDD - 0.2 V at 4.8 mA, as the drain line does;
* - the gate line as its DC and low-frequency path, modelled here with ideal R and C (it is not under test):
*   VGB - R_TG 40 ohm - coil series resistances - IN, shunt capacitances at the three gate nodes, and IN
*   AC-coupled (150 pF of kit MIM, ncin units of 1.8 pF) to a 50 ohm source;
* - C_GB (136 pF: 75 of 30 x 30 um) and C_CAS (10 pF) as kit MIM, plus the wire estimates;
* - IREF from a kit PMOS mirror on its own supply at the corner's VDD, referenced to an ideal 100 uA.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.options num_threads=1
.csparam vdd_run={vdd}
.include build/xschem/verda_gc.spice
.include build/xschem/verda_bias.spice

* event times; the measurement windows in .control are written out in the same numbers
.param tr=20n trst=30n tkr=150n tcold=500n tk=15n tkw=50n ncin=83
.param ts2=1300n t2=2300n ts3=2600n t3=2800n ts4=3100n t4=3300n vstep3=0.05 vstep4=-0.05
* input coupling in 1.8 pF units: 83 is 150 pF, 26 is 47 pF, 1 stands for none
.csparam tk_run={tk}
.csparam tkw_run={tkw}

* Supplies: bias VDD, drain supply, IREF source supply
VDDB vdd 0 pwl(0 0 {tr} {vdd})
VDL vdl 0 pwl(0 0 {tr} {vdd+0.04})
VDDI vddi 0 pwl(0 0 {tr} {vdd})

* IREF: kit PMOS mirror on VDDI, 1:1, L 0.5 um
IREFB nig 0 100u
XPI0 nig nig vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=5.8 pd=48.6 ps=48.6 m=1
XPI1 iref nig vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=5.8 pd=48.6 ps=48.6 m=1

* Control lines from the sequencer, 0 to VDD with 100 ps edges (PDA follows the supply ramp while PD is low)
VPDA pda 0 pwl(0 0 {ts2} 0 {ts2+0.1n} {vdd} {t2} {vdd} {t2+0.1n} 0
+ {ts3} 0 {ts3+0.1n} {vdd} {t3} {vdd} {t3+0.1n} 0 {ts4} 0 {ts4+0.1n} {vdd} {t4} {vdd} {t4+0.1n} 0)
VKICK kick 0 pwl(0 0 {trst+tcold+tk} 0 {trst+tcold+tk+0.1n} {vdd} {trst+tcold+tk+tkw} {vdd} {trst+tcold+tk+tkw+0.1n} 0
+ {t2+tk} 0 {t2+tk+0.1n} {vdd} {t2+tk+tkw} {vdd} {t2+tk+tkw+0.1n} 0
+ {t3+tk} 0 {t3+tk+0.1n} {vdd} {t3+tk+tkw} {vdd} {t3+tk+tkw+0.1n} 0
+ {t4+tk} 0 {t4+tk+0.1n} {vdd} {t4+tk+tkw} {vdd} {t4+tk+tkw+0.1n} 0)
VKICKR kickr 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd} {trst+tkr} {vdd} {trst+tkr+0.1n} 0)

* The block under test
XB iref vgb vcas pda kick kickr vdd 0 0 verda_bias

* Decoupling (kit MIM, 1.818 pF per 30 x 30 um) and wire estimates
XCGB vgb 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=75 m=75
XCCAS vcas 0 sky130_fd_pr__cap_mim_m3_1 W=28.72 L=28.72 MF=6 m=6
CWVGB vgb 0 50f
CWVCAS vcas 0 50f

* Gate line at DC and low frequency: R_TG, coil series resistances, shunt nodes (cell gate plus trim)
RTG vgb gt 40
RL7 gt g6 5.54
RL5 g6 g4 9.82
RL3 g4 g2 9.82
RL1 g2 in 5.54
CT2 g2 0 0.79p
CT4 g4 0 0.91p
CT6 g6 0 0.79p
* Previous stage: 50 ohm source behind the 150 pF coupling capacitor; DC steps at wakes 3 and 4
XCIN in srcc sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF={ncin} m={ncin}
RSRC srcc src 50
VSRC src 0 pwl(0 0 {t3} 0 {t3+0.1n} {vstep3} {t4} {vstep3} {t4+0.1n} {vstep3+vstep4})

* Cells: drains through 50 ohm from VDL; 0 V sources measure each cell's current
XGC1 g2 d1 vcas 0 verda_gc
XGC2 g4 d2 vcas 0 verda_gc
XGC3 g6 d3 vcas 0 verda_gc
VID1 dl1 d1 0
VID2 dl2 d2 0
VID3 dl3 d3 0
RD1 vdl dl1 50
RD2 vdl dl2 50
RD3 vdl dl3 50

.control
set num_threads=1
optran 0 1 1 0 0 0
save v(vgb) v(vcas) v(iref) v(vddi) v(d1) v(xgc1.x) i(vid1) i(vid2) i(vid3) i(vddb)
save @m.xgc1.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xpi1.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 3600n
let vdsat_m2 = @m.xgc1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_src = @m.xpi1.msky130_fd_pr__pfet_01v8[vdsat]
linearize v(vgb) v(vcas) v(iref) v(vddi) v(d1) v(xgc1.x) i(vid1) i(vid2) i(vid3) i(vddb) vdsat_m2 vdsat_src
* from here on every vector lives in the linearized plot (vectors made before it are not visible here)
let fails = 0
let tendsim = -1e30
let tendsim = vecmax(tran1.time)

* ---------------------------------------------------------------------------------------------------
* Measurements, on the uniform 0.1 ns grid. Arguments are named qq* so that they shadow no node.
* wmean: mean of qqw over [qqa, qqb]
* lastout: last time in [qqa, qqb] at which |qqy - qqf| > qqtol (0 if never)
* excur: largest |qqy - qqf| in [qqa, qqb]
* relerr: largest |qqy / qqf - 1| in [qqa, qqb]
define wmean(qqw, qqa, qqb) mean(qqw * (time ge qqa) * (time le qqb)) / mean((time ge qqa) * (time le qqb))
define lastout(qqy, qqf, qqtol, qqa, qqb) vecmax(time * (abs(qqy - qqf) gt qqtol) * (time ge qqa) * (time le qqb))
define excur(qqy, qqf, qqa, qqb) vecmax(abs(qqy - qqf) * (time ge qqa) * (time le qqb))
define relerr(qqy, qqf, qqa, qqb) vecmax(abs(qqy / qqf - 1) * (time ge qqa) * (time le qqb))

* --- self-tests of the three measurements, on signals with known answers ---------------------------
* settling of 1 + 0.1 exp(-(t - 1 us)/100 ns): outside 2% until 1 us + 100 ns ln 5 = 1160.94 ns
let qqu = time ge 1e-6
let qqs1 = 1 + qqu * 0.1 * exp(-(time - 1e-6) * qqu / 100e-9)
let qqs2 = 1 - qqu * 0.1 * exp(-(time - 1e-6) * qqu / 100e-9)
let qqs3 = 1 + qqu * 0.1 * exp(-(time - 1e-6) * qqu / 50e-9)
let st1 = -1e30
let st2 = -1e30
let st1 = lastout(qqs1, 1, 0.02, 1e-6, 3e-6)
let st2 = lastout(qqs2, 1, 0.02, 1e-6, 3e-6)
if abs(st1 - 1160.94e-9) gt 0.3e-9
  echo "SELFTEST FAIL lastout, rising: $&st1 s, expected 1160.94 ns"
  let fails = fails + 1
end
if abs(st2 - 1160.94e-9) gt 0.3e-9
  echo "SELFTEST FAIL lastout, falling (swapped sign): $&st2 s, expected 1160.94 ns"
  let fails = fails + 1
end
* worst of three cells, unequal, in both orders (the 50 ns one settles at 1080.47 ns)
let st3 = -1e30
let st4 = -1e30
let st3 = lastout(qqs3, 1, 0.02, 1e-6, 3e-6)
let qqw1 = lastout(qqs1, 1, 0.02, 1e-6, 3e-6)
let qqw3 = lastout(qqs3, 1, 0.02, 1e-6, 3e-6)
let st4 = qqw1
if qqw3 gt st4
  let st4 = qqw3
end
let qqw5 = qqw3
if qqw1 gt qqw5
  let qqw5 = qqw1
end
if abs(st3 - 1080.47e-9) gt 0.3e-9
  echo "SELFTEST FAIL lastout, tau 50 ns: $&st3 s, expected 1080.47 ns"
  let fails = fails + 1
end
if abs(st4 - 1160.94e-9) gt 0.3e-9
  echo "SELFTEST FAIL worst of two, order 1: $&st4 s"
  let fails = fails + 1
end
if abs(qqw5 - 1160.94e-9) gt 0.3e-9
  echo "SELFTEST FAIL worst of two, order 2: $&qqw5 s"
  let fails = fails + 1
end
* excursion of a 0.5 mV Gaussian bump at 2 us on 0.8 V, and of a -0.5 mV one
let qqb1 = 0.8 + 0.5e-3 * exp(-((time - 2e-6) / 20e-9) * ((time - 2e-6) / 20e-9))
let qqb2 = 0.8 - 0.5e-3 * exp(-((time - 2e-6) / 20e-9) * ((time - 2e-6) / 20e-9))
let st5 = -1e30
let st6 = -1e30
let st5 = excur(qqb1, 0.8, 1.9e-6, 2.1e-6)
let st6 = excur(qqb2, 0.8, 1.9e-6, 2.1e-6)
if abs(st5 - 0.5e-3) gt 0.005e-3
  echo "SELFTEST FAIL excur, positive bump: $&st5 V, expected 0.5 mV"
  let fails = fails + 1
end
if abs(st6 - 0.5e-3) gt 0.005e-3
  echo "SELFTEST FAIL excur, negative bump: $&st6 V, expected 0.5 mV"
  let fails = fails + 1
end
* largest relative error of the settling signals over [1.1, 1.2] us: 0.1 exp(-1) = 3.679% at 1.1 us, both signs
let st10 = -1e30
let st11 = -1e30
let st10 = relerr(qqs1, 1, 1.1e-6, 1.2e-6)
let st11 = relerr(qqs2, 1, 1.1e-6, 1.2e-6)
if abs(st10 - 0.036788) gt 0.0002
  echo "SELFTEST FAIL relerr, rising: $&st10, expected 0.036788"
  let fails = fails + 1
end
if abs(st11 - 0.036788) gt 0.0002
  echo "SELFTEST FAIL relerr, falling: $&st11, expected 0.036788"
  let fails = fails + 1
end
* window mean of a known ramp: qqs1 between 0.2 and 0.4 us is 1, of time/1 us is 0.3
let st7 = -1e30
let st7 = wmean(time / 1e-6, 0.2e-6, 0.4e-6)
if abs(st7 - 0.3) gt 0.001
  echo "SELFTEST FAIL wmean: $&st7, expected 0.3"
  let fails = fails + 1
end
* a missing input must leave the figure unmeasured (the sentinel stays and is caught below);
* ngspice prints an error line for this test (no_such_signal), which is expected
let st8 = -1e30
let st8 = lastout(no_such_signal, 1, 0.02, 1e-6, 3e-6)
if st8 gt -1e29
  echo "SELFTEST FAIL a missing input gave a figure: $&st8"
  let fails = fails + 1
end
* the sentinel count: one unmeasured figure of four, in the middle
let qqt = vector(4)
let qqt[2] = -1e30
let st9 = mean(qqt lt -1e29) * length(qqt)
if abs(st9 - 1) gt 0.01
  echo "SELFTEST FAIL sentinel count: $&st9, expected 1"
  let fails = fails + 1
end
echo "bias_block: measurement self-tests done, failures: $&fails"

* --- figures ----------------------------------------------------------------------------------------
* drain currents, positive into each cell's drain
let ic1 = i(vid1)
let ic2 = i(vid2)
let ic3 = i(vid3)
let ibias = -i(vddb)
* every figure starts as a sentinel; one that cannot be computed stays at it and fails the run
let vgb_v = -1e30
let vcas_v = -1e30
let vds_m1_v = -1e30
let vds_m2_v = -1e30
let vdsat_m2_v = -1e30
let icell1_ma = -1e30
let icell2_ma = -1e30
let icell3_ma = -1e30
let iref_pin_awake_v = -1e30
let iref_pin_asleep_v = -1e30
let vgb_asleep_v = -1e30
let iref_src_vsd_v = -1e30
let iref_src_vdsat_v = -1e30
let ibias_awake_ua = -1e30
let ibias_asleep_ua = -1e30
let ibias_drive_peak_ma = -1e30
let drive_error_mv = -1e30
let vgb_excursion_mv = -1e30
let t_settle_wake_ns = -1e30
let t_vgb_cold_ns = -1e30
let t_cold_ns = -1e30
let step3_err_ready_pct = -1e30
let step3_err_after_pct = -1e30
let t_settle_step3_ns = -1e30
let step4_err_ready_pct = -1e30
let step4_err_after_pct = -1e30
let t_settle_step4_ns = -1e30

* KICK falls at t0 + tk + tkw, READY comes four cycles later
let tdrv = tk_run + tkw_run
let tready = tdrv + 20e-9

* steady awake values: 5 to 20 ns before the sleep at ts2 (final values of the cold start)
let qqa = 1280e-9
let qqb = 1295e-9
let f1 = wmean(ic1, qqa, qqb)
let f2 = wmean(ic2, qqa, qqb)
let f3 = wmean(ic3, qqa, qqb)
let vgb_v = wmean(v(vgb), qqa, qqb)
let vcas_v = wmean(v(vcas), qqa, qqb)
let vds_m1_v = wmean(v(xgc1.x), qqa, qqb)
let vds_m2_v = wmean(v(d1) - v(xgc1.x), qqa, qqb)
let vdsat_m2_v = wmean(vdsat_m2, qqa, qqb)
let icell1_ma = f1 * 1e3
let icell2_ma = f2 * 1e3
let icell3_ma = f3 * 1e3
let iref_pin_awake_v = wmean(v(iref), qqa, qqb)
let iref_src_vsd_v = wmean(v(vddi) - v(iref), qqa, qqb)
let iref_src_vdsat_v = wmean(abs(vdsat_src), qqa, qqb)
let ibias_awake_ua = wmean(ibias, 1100e-9, 1295e-9) * 1e6
* asleep: the last 200 ns of the 1 us sleep before wake 2
let iref_pin_asleep_v = wmean(v(iref), 2100e-9, 2295e-9)
let vgb_asleep_v = wmean(v(vgb), 2100e-9, 2295e-9)
let ibias_asleep_ua = wmean(ibias, 2100e-9, 2295e-9) * 1e6

* cold start: RST_N release at 30 ns; VGB within 2 mV of its final value; every cell within 2% of final,
* both up to the end of the 500 ns cold start (the first KICK follows, with READY still low)
let c0 = lastout(v(vgb), vgb_v, 2e-3, 30e-9, 530e-9)
let t_vgb_cold_ns = (c0 - 30e-9) * 1e9
if c0 lt 30e-9
  let t_vgb_cold_ns = 0
end
let w1 = lastout(ic1, f1, 0.02 * f1, 30e-9, 530e-9)
let w2 = lastout(ic2, f2, 0.02 * f2, 30e-9, 530e-9)
let w3 = lastout(ic3, f3, 0.02 * f3, 30e-9, 530e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_cold_ns = (qqw - 30e-9) * 1e9

* wake 2 (t0 = 2300 ns, no step): VGB excursion over 200 ns, drive target error (VGB less the isolated
* replica pin over the drive's last 5 ns), bias VDD current peak, and the cells' settling against the
* steady currents before the sleep
let vgb0 = wmean(v(vgb), 2295e-9, 2300e-9)
let vgb_excursion_mv = excur(v(vgb), vgb0, 2300e-9, 2500e-9) * 1e3
let drive_error_mv = wmean(v(vgb) - v(iref), 2300e-9 + tdrv - 5e-9, 2300e-9 + tdrv - 0.5e-9) * 1e3
let ibias_drive_peak_ma = vecmax(ibias * (time ge 2300e-9) * (time le 2400e-9)) * 1e3
let w1 = lastout(ic1, f1, 0.02 * f1, 2300e-9, 2595e-9)
let w2 = lastout(ic2, f2, 0.02 * f2, 2300e-9, 2595e-9)
let w3 = lastout(ic3, f3, 0.02 * f3, 2300e-9, 2595e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_settle_wake_ns = (qqw - 2300e-9) * 1e9
if qqw lt 2300e-9
  let t_settle_wake_ns = 0
end

* wake 3 (t0 = 2800 ns, +50 mV step): worst cell-current error at READY and over the 100 ns after it, against the steady values
* before its sleep (2580 to 2595 ns), and the last time outside 2%
let g1 = wmean(ic1, 2580e-9, 2595e-9)
let g2 = wmean(ic2, 2580e-9, 2595e-9)
let g3 = wmean(ic3, 2580e-9, 2595e-9)
let qqr = 2800e-9 + tready
let e1 = abs(wmean(ic1, qqr - 0.05e-9, qqr + 0.05e-9) / g1 - 1)
let e2 = abs(wmean(ic2, qqr - 0.05e-9, qqr + 0.05e-9) / g2 - 1)
let e3 = abs(wmean(ic3, qqr - 0.05e-9, qqr + 0.05e-9) / g3 - 1)
let qqe = e1
if e2 gt qqe
  let qqe = e2
end
if e3 gt qqe
  let qqe = e3
end
let step3_err_ready_pct = qqe * 100
let e1 = relerr(ic1, g1, qqr, qqr + 100e-9)
let e2 = relerr(ic2, g2, qqr, qqr + 100e-9)
let e3 = relerr(ic3, g3, qqr, qqr + 100e-9)
let qqe = e1
if e2 gt qqe
  let qqe = e2
end
if e3 gt qqe
  let qqe = e3
end
let step3_err_after_pct = qqe * 100
let w1 = lastout(ic1, g1, 0.02 * g1, 2800e-9, 3095e-9)
let w2 = lastout(ic2, g2, 0.02 * g2, 2800e-9, 3095e-9)
let w3 = lastout(ic3, g3, 0.02 * g3, 2800e-9, 3095e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_settle_step3_ns = (qqw - 2800e-9) * 1e9

* wake 4 (t0 = 3300 ns, -50 mV step), as wake 3
let g1 = wmean(ic1, 3080e-9, 3095e-9)
let g2 = wmean(ic2, 3080e-9, 3095e-9)
let g3 = wmean(ic3, 3080e-9, 3095e-9)
let qqr = 3300e-9 + tready
let e1 = abs(wmean(ic1, qqr - 0.05e-9, qqr + 0.05e-9) / g1 - 1)
let e2 = abs(wmean(ic2, qqr - 0.05e-9, qqr + 0.05e-9) / g2 - 1)
let e3 = abs(wmean(ic3, qqr - 0.05e-9, qqr + 0.05e-9) / g3 - 1)
let qqe = e1
if e2 gt qqe
  let qqe = e2
end
if e3 gt qqe
  let qqe = e3
end
let step4_err_ready_pct = qqe * 100
let e1 = relerr(ic1, g1, qqr, qqr + 100e-9)
let e2 = relerr(ic2, g2, qqr, qqr + 100e-9)
let e3 = relerr(ic3, g3, qqr, qqr + 100e-9)
let qqe = e1
if e2 gt qqe
  let qqe = e2
end
if e3 gt qqe
  let qqe = e3
end
let step4_err_after_pct = qqe * 100
let w1 = lastout(ic1, g1, 0.02 * g1, 3300e-9, 3595e-9)
let w2 = lastout(ic2, g2, 0.02 * g2, 3300e-9, 3595e-9)
let w3 = lastout(ic3, g3, 0.02 * g3, 3300e-9, 3595e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_settle_step4_ns = (qqw - 3300e-9) * 1e9

* --- checks that every figure was measured in this run --------------------------------------------
if tendsim lt 3599e-9
  echo "FAIL the transient stopped at $&tendsim s"
  let fails = fails + 1
end
let qqfig = vector(30)
let qqfig[0] = vgb_v
let qqfig[1] = vcas_v
let qqfig[2] = vds_m1_v
let qqfig[3] = vds_m2_v
let qqfig[4] = vdsat_m2_v
let qqfig[5] = icell1_ma
let qqfig[6] = icell2_ma
let qqfig[7] = icell3_ma
let qqfig[8] = iref_pin_awake_v
let qqfig[9] = iref_pin_asleep_v
let qqfig[10] = vgb_asleep_v
let qqfig[11] = iref_src_vsd_v
let qqfig[12] = iref_src_vdsat_v
let qqfig[13] = ibias_awake_ua
let qqfig[14] = ibias_asleep_ua
let qqfig[15] = ibias_drive_peak_ma
let qqfig[16] = drive_error_mv
let qqfig[17] = vgb_excursion_mv
let qqfig[18] = t_settle_wake_ns
let qqfig[19] = t_vgb_cold_ns
let qqfig[20] = t_cold_ns
let qqfig[21] = step3_err_ready_pct
let qqfig[22] = t_settle_step3_ns
let qqfig[23] = step4_err_ready_pct
let qqfig[24] = t_settle_step4_ns
let qqfig[25] = tdrv
let qqfig[26] = vgb0
let qqfig[27] = f1
let qqfig[28] = step3_err_after_pct
let qqfig[29] = step4_err_after_pct
let qqmiss = sum(qqfig lt -1e29)
if qqmiss gt 0
  echo "FAIL $&qqmiss figures were not measured"
  let fails = fails + qqmiss
end
* the cells must be on: a run that never woke them has nothing to judge
if icell1_ma lt 1
  echo "FAIL cell 1 is not on when awake"
  let fails = fails + 1
end

echo "bias_block: VDD of this run: $&vdd_run V (section and temperature: the .lib and .temp lines)"
print vgb_v vcas_v vds_m1_v vds_m2_v vdsat_m2_v
print icell1_ma icell2_ma icell3_ma
print iref_pin_awake_v iref_pin_asleep_v vgb_asleep_v iref_src_vsd_v iref_src_vdsat_v
print ibias_awake_ua ibias_asleep_ua ibias_drive_peak_ma
print drive_error_mv vgb_excursion_mv t_settle_wake_ns
print t_vgb_cold_ns t_cold_ns
print step3_err_ready_pct step3_err_after_pct t_settle_step3_ns
print step4_err_ready_pct step4_err_after_pct t_settle_step4_ns
echo "bias_block: a t_settle_step figure of 295 is the end of its window: the cells were not within 2% by then"
if fails gt 0
  echo "bias_block: FAIL, $&fails figures or self-tests could not be measured"
  quit 1
end
echo "bias_block: all figures measured"
quit 0
.endc
.end
