* bias_block: block bench of verda_bias (gate and cascode bias) with three verda_gc cells.
* Run from the project root (tt; netlists the two leaf cells, then simulates):
*   xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem xschem/verda_gc.sch && xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem xschem/verda_bias.sch && ngspice -b tests/cases/bias_block.sp
* Other corners: the same deck with the .lib section, .temp and vdd changed, for example ss, -40 C, 1.62 V:
*   mkdir -p build/bias_work && sed -e 's/sky130.lib.spice tt$/sky130.lib.spice ss/' -e 's/^.temp 27$/.temp -40/' -e 's/^.param vdd=1.8$/.param vdd=1.62/' tests/cases/bias_block.sp > build/bias_work/bias_block_ss_cold.sp && ngspice -b build/bias_work/bias_block_ss_cold.sp
*   (ff, 85 C, 1.98 V: sections ff, .temp 85, vdd=1.98.)
* The run exits 1 if a figure could not be measured or a measurement self-test fails.
*
* Timeline (CLK 200 MHz terms): supplies ramp from 0 in 20 ns with PD asserted; RST_N release at 30 ns
* starts the cold start (KICKR 150 ns); PD released at the end of a 1 us cold start (wake 1, at 1030 ns);
* sleep at 2600 ns, wake 2 at 3000 ns (the wake measured against the steady pre-sleep currents);
* sleep at 3300 ns, wake 3 at 3500 ns with a 100 mV DC step of the previous stage at PD release (a
* previous stage that wakes with Verda).
* Each wake: PDA falls at t0 (100 ps edge), KICK rises at t0 + 15 ns (the synchroniser's latest) for 20 ns.
*
* Environment (outside the macro; ideal sources are test equipment only):
* - verda_bias on its own ideal VDD source, so that source's current is the bias's VDD current;
* - three verda_gc cells, each drain through 50 ohm from a supply 0.24 V above VDD - 0.2 V, so each drain
*   sits at VDD - 0.2 V at 4.8 mA, as the drain line does;
* - the gate line as its DC and low-frequency path, modelled here with ideal R and C (it is not under test):
*   VGB - R_TG 40 ohm - coil series resistances - IN, shunt capacitances at the three gate nodes, and IN
*   AC-coupled (100 pF, kit MIM) to a 50 ohm source;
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
.param tr=20n trst=30n tkr=150n t1=1030n tk=15n tkw=20n ts2=2600n t2=3000n ts3=3300n t3=3500n vstep=0.1

* Supplies: bias VDD, drain supply, IREF source supply
VDDB vdd 0 pwl(0 0 {tr} {vdd})
VDL vdl 0 pwl(0 0 {tr} {vdd+0.04})
VDDI vddi 0 pwl(0 0 {tr} {vdd})

* IREF: kit PMOS mirror on VDDI, 1:1, L 0.5 um
IREFB nig 0 100u
XPI0 nig nig vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=5.8 pd=48.6 ps=48.6 m=1
XPI1 iref nig vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=5.8 pd=48.6 ps=48.6 m=1

* Control lines from the sequencer, 0 to VDD with 100 ps edges
VPDA pda 0 pwl(0 0 {tr} {vdd} {t1} {vdd} {t1+0.1n} 0 {ts2} 0 {ts2+0.1n} {vdd} {t2} {vdd} {t2+0.1n} 0
+ {ts3} 0 {ts3+0.1n} {vdd} {t3} {vdd} {t3+0.1n} 0)
VKICK kick 0 pwl(0 0 {t1+tk} 0 {t1+tk+0.1n} {vdd} {t1+tk+tkw} {vdd} {t1+tk+tkw+0.1n} 0
+ {t2+tk} 0 {t2+tk+0.1n} {vdd} {t2+tk+tkw} {vdd} {t2+tk+tkw+0.1n} 0
+ {t3+tk} 0 {t3+tk+0.1n} {vdd} {t3+tk+tkw} {vdd} {t3+tk+tkw+0.1n} 0)
VKICKR kickr 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd} {trst+tkr} {vdd} {trst+tkr+0.1n} 0)

* The block under test
XB iref vgb vcas pda kick kickr vdd 0 verda_bias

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
* Previous stage: 50 ohm source behind the 100 pF coupling capacitor; a 100 mV DC step at wake 3
XCIN in srcc sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
RSRC srcc src 50
VSRC src 0 pwl(0 0 {t3} 0 {t3+0.1n} {vstep})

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
optran 0 0 0
save v(vgb) v(vcas) v(iref) v(vddi) v(d1) v(xgc1.x) i(vid1) i(vid2) i(vid3) i(vddb)
save @m.xgc1.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xpi1.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 3800n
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
define wmean(qqw, qqa, qqb) mean(qqw * (time ge qqa) * (time le qqb)) / mean((time ge qqa) * (time le qqb))
define lastout(qqy, qqf, qqtol, qqa, qqb) vecmax(time * (abs(qqy - qqf) gt qqtol) * (time ge qqa) * (time le qqb))
define excur(qqy, qqf, qqa, qqb) vecmax(abs(qqy - qqf) * (time ge qqa) * (time le qqb))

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
let vgb_excursion_mv = -1e30
let t_settle_wake_ns = -1e30
let t_settle_wake1_ns = -1e30
let t_vgb_cold_ns = -1e30
let step_err_85ns_pct = -1e30
let t_settle_step_ns = -1e30

* steady awake values: 5 to 20 ns before the sleep at ts2 (final values of the wakes)
let qqa = 2580e-9
let qqb = 2595e-9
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
let ibias_awake_ua = wmean(ibias, 2400e-9, 2595e-9) * 1e6
* asleep: the last 200 ns of the 400 ns sleep before wake 2
let iref_pin_asleep_v = wmean(v(iref), 2800e-9, 2995e-9)
let vgb_asleep_v = wmean(v(vgb), 2800e-9, 2995e-9)
let ibias_asleep_ua = wmean(ibias, 2800e-9, 2995e-9) * 1e6

* wake 2 (t0 = 3000 ns): VGB excursion over 200 ns, last time any cell is outside 2% of its final value
let vgb0 = wmean(v(vgb), 2995e-9, 3000e-9)
let vgb_excursion_mv = excur(v(vgb), vgb0, 3000e-9, 3200e-9) * 1e3
let w1 = lastout(ic1, f1, 0.02 * f1, 3000e-9, 3295e-9)
let w2 = lastout(ic2, f2, 0.02 * f2, 3000e-9, 3295e-9)
let w3 = lastout(ic3, f3, 0.02 * f3, 3000e-9, 3295e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_settle_wake_ns = (qqw - 3000e-9) * 1e9
if qqw lt 3000e-9
  let t_settle_wake_ns = 0
end

* cold start: RST_N release at 30 ns; VGB within 2 mV of its final value; then wake 1 at 1030 ns
let c0 = lastout(v(vgb), vgb_v, 2e-3, 30e-9, 1030e-9)
let t_vgb_cold_ns = (c0 - 30e-9) * 1e9
if c0 lt 30e-9
  let t_vgb_cold_ns = 0
end
let w1 = lastout(ic1, f1, 0.02 * f1, 1030e-9, 2595e-9)
let w2 = lastout(ic2, f2, 0.02 * f2, 1030e-9, 2595e-9)
let w3 = lastout(ic3, f3, 0.02 * f3, 1030e-9, 2595e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_settle_wake1_ns = (qqw - 1030e-9) * 1e9
if qqw lt 1030e-9
  let t_settle_wake1_ns = 0
end

* wake 3 (t0 = 3500 ns) with the 100 mV step: worst cell-current error at t0 + 85 ns against the
* steady values before its sleep (3280 to 3295 ns), and the last time outside 2%
let g1 = wmean(ic1, 3280e-9, 3295e-9)
let g2 = wmean(ic2, 3280e-9, 3295e-9)
let g3 = wmean(ic3, 3280e-9, 3295e-9)
let e1 = abs(wmean(ic1, 3584.95e-9, 3585.05e-9) / g1 - 1)
let e2 = abs(wmean(ic2, 3584.95e-9, 3585.05e-9) / g2 - 1)
let e3 = abs(wmean(ic3, 3584.95e-9, 3585.05e-9) / g3 - 1)
let qqe = e1
if e2 gt qqe
  let qqe = e2
end
if e3 gt qqe
  let qqe = e3
end
let step_err_85ns_pct = qqe * 100
let w1 = lastout(ic1, g1, 0.02 * g1, 3500e-9, 3799e-9)
let w2 = lastout(ic2, g2, 0.02 * g2, 3500e-9, 3799e-9)
let w3 = lastout(ic3, g3, 0.02 * g3, 3500e-9, 3799e-9)
let qqw = w1
if w2 gt qqw
  let qqw = w2
end
if w3 gt qqw
  let qqw = w3
end
let t_settle_step_ns = (qqw - 3500e-9) * 1e9

* --- checks that every figure was measured in this run --------------------------------------------
if tendsim lt 3799e-9
  echo "FAIL the transient stopped at $&tendsim s"
  let fails = fails + 1
end
if vgb_v lt -1e29
  let fails = fails + 1
end
if vcas_v lt -1e29
  let fails = fails + 1
end
if vds_m1_v lt -1e29
  let fails = fails + 1
end
if vds_m2_v lt -1e29
  let fails = fails + 1
end
if vdsat_m2_v lt -1e29
  let fails = fails + 1
end
if icell1_ma lt -1e29
  let fails = fails + 1
end
if icell2_ma lt -1e29
  let fails = fails + 1
end
if icell3_ma lt -1e29
  let fails = fails + 1
end
if iref_pin_awake_v lt -1e29
  let fails = fails + 1
end
if iref_pin_asleep_v lt -1e29
  let fails = fails + 1
end
if vgb_asleep_v lt -1e29
  let fails = fails + 1
end
if iref_src_vsd_v lt -1e29
  let fails = fails + 1
end
if iref_src_vdsat_v lt -1e29
  let fails = fails + 1
end
if ibias_awake_ua lt -1e29
  let fails = fails + 1
end
if ibias_asleep_ua lt -1e29
  let fails = fails + 1
end
if vgb_excursion_mv lt -1e29
  let fails = fails + 1
end
if t_settle_wake_ns lt -1e29
  let fails = fails + 1
end
if t_settle_wake1_ns lt -1e29
  let fails = fails + 1
end
if t_vgb_cold_ns lt -1e29
  let fails = fails + 1
end
if step_err_85ns_pct lt -1e29
  let fails = fails + 1
end
if t_settle_step_ns lt -1e29
  let fails = fails + 1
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
print ibias_awake_ua ibias_asleep_ua
print vgb_excursion_mv t_settle_wake_ns t_settle_wake1_ns t_vgb_cold_ns
print step_err_85ns_pct t_settle_step_ns
echo "bias_block: t_settle_step_ns = 299 is the end of its window: the cells were not within 2% by then"
if fails gt 0
  echo "bias_block: FAIL, $&fails figures or self-tests could not be measured"
  quit 1
end
echo "bias_block: all figures measured"
quit 0
.endc
.end
