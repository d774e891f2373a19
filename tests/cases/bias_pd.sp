* bias_pd: PD pulses of verda_bias, in sleep and during wakes, with three verda_gc cells.
* Run from the project root (tt; netlists the two leaf cells, then simulates):
*   make build/xschem/verda_gc.spice build/xschem/verda_bias.spice && ngspice -b tests/cases/bias_pd.sp
* Other corners as in bias_block (the .lib section, .temp and vdd lines).
* The run exits 1 if a figure could not be measured, a measurement self-test fails or the drive is left
* running in a sleep or after a wake.
*
* Environment and cold start as in bias_block, with the previous stage held at 0. The sequencer is modelled by
* its edges: KICK rises 15 ns after PD's release (the synchroniser's latest) for 11 cycles (the sequencer now
* counts 10), and PD clears it at once. Sleep at 1000 ns. PD low pulses of 2, 8, 12, 20, 40 and 65 ns start
* every 300 ns from 1400 ns; only those longer than 15 ns see a KICK, cut short by PD. Wakes at 3200, 3800 and
* 4400 ns each have PD high again 30 ns in, for 2, 20 and 40 ns; the KICK then restarts 15 ns after PD's
* second release.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.options num_threads=1
.csparam vdd_run={vdd}
.include build/xschem/verda_gc.spice
.include build/xschem/verda_bias.spice

.param tr=20n trst=30n tkr=150n

* Supplies: bias VDD, drain supply, IREF source supply
VDDB vdd 0 pwl(0 0 {tr} {vdd})
VDL vdl 0 pwl(0 0 {tr} {vdd+0.04})
VDDI vddi 0 pwl(0 0 {tr} {vdd})

* IREF: kit PMOS mirror on VDDI, 1:1, L 0.5 um
IREFB nig 0 100u
XPI0 nig nig vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=5.8 pd=48.6 ps=48.6 m=1
XPI1 iref nig vddi vddi sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=5.8 pd=48.6 ps=48.6 m=1

* Control lines from the sequencer, 0 to VDD with 100 ps edges
VPDA pda 0 pwl(0 0 1000n 0 1000.1n {vdd} 1400n {vdd} 1400.1n 0 1402n 0 1402.1n {vdd} 1700n {vdd} 1700.1n 0 
+ 1708n 0 1708.1n {vdd} 2000n {vdd} 2000.1n 0 2012n 0 2012.1n {vdd} 2300n {vdd} 2300.1n 0 2320n 0 
+ 2320.1n {vdd} 2600n {vdd} 2600.1n 0 2640n 0 2640.1n {vdd} 2900n {vdd} 2900.1n 0 2965n 0 2965.1n {vdd} 
+ 3200n {vdd} 3200.1n 0 3230n 0 3230.1n {vdd} 3232n {vdd} 3232.1n 0 3600n 0 3600.1n {vdd} 3800n {vdd} 
+ 3800.1n 0 3830n 0 3830.1n {vdd} 3850n {vdd} 3850.1n 0 4200n 0 4200.1n {vdd} 4400n {vdd} 4400.1n 0 4430n 0 
+ 4430.1n {vdd} 4470n {vdd} 4470.1n 0)
VKICK kick 0 pwl(0 0 545n 0 545.1n {vdd} 600n {vdd} 600.1n 0 2315n 0 2315.1n {vdd} 2320n {vdd} 2320.1n 0 
+ 2615n 0 2615.1n {vdd} 2640n {vdd} 2640.1n 0 2915n 0 2915.1n {vdd} 2965n {vdd} 2965.1n 0 3215n 0 
+ 3215.1n {vdd} 3230n {vdd} 3230.1n 0 3247n 0 3247.1n {vdd} 3302n {vdd} 3302.1n 0 3815n 0 3815.1n {vdd} 
+ 3830n {vdd} 3830.1n 0 3865n 0 3865.1n {vdd} 3920n {vdd} 3920.1n 0 4415n 0 4415.1n {vdd} 4430n {vdd} 
+ 4430.1n 0 4485n 0 4485.1n {vdd} 4540n {vdd} 4540.1n 0)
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
* Previous stage: 50 ohm source behind the 150 pF coupling capacitor, held at 0
XCIN in srcc sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=83 m=83
RSRC srcc src 50
VSRC src 0 0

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
save v(vgb) v(iref) v(xb.swn) v(xb.on) v(xb.tgb) i(vid1) i(vid2) i(vid3) i(vddb)
tran 0.1n 4800n
linearize v(vgb) v(iref) v(xb.swn) v(xb.on) v(xb.tgb) i(vid1) i(vid2) i(vid3) i(vddb)
let fails = 0
let tendsim = -1e30
let tendsim = vecmax(tran1.time)

* Measurements on the uniform 0.1 ns grid; arguments are named qq* so that they shadow no node
define wmean(qqw, qqa, qqb) mean(qqw * (time ge qqa) * (time le qqb)) / mean((time ge qqa) * (time le qqb))
define wmax(qqy, qqa, qqb) vecmax(qqy - 1e3 * ((time lt qqa) + (time gt qqb)))
define wmin(qqy, qqa, qqb) vecmin(qqy + 1e3 * ((time lt qqa) + (time gt qqb)))
define relerr(qqy, qqf, qqa, qqb) vecmax(abs(qqy / qqf - 1) * (time ge qqa) * (time le qqb))

* self-tests on signals with known answers
let qqr1 = time / 1e-6
let qqr2 = 1 - time / 1e-6
let st1 = wmax(qqr1, 0.2e-6, 0.4e-6)
let st2 = wmin(qqr1, 0.2e-6, 0.4e-6)
let st3 = wmax(qqr2, 0.2e-6, 0.4e-6)
let st4 = wmin(qqr2, 0.2e-6, 0.4e-6)
if abs(st1 - 0.4) gt 0.001
  echo "SELFTEST FAIL wmax, rising: $&st1, expected 0.4"
  let fails = fails + 1
end
if abs(st2 - 0.2) gt 0.001
  echo "SELFTEST FAIL wmin, rising: $&st2, expected 0.2"
  let fails = fails + 1
end
if abs(st3 - 0.8) gt 0.001
  echo "SELFTEST FAIL wmax, falling: $&st3, expected 0.8"
  let fails = fails + 1
end
if abs(st4 - 0.6) gt 0.001
  echo "SELFTEST FAIL wmin, falling: $&st4, expected 0.6"
  let fails = fails + 1
end
let qqs1 = 1 + (time ge 1e-6) * 0.1 * exp(-(time - 1e-6) * (time ge 1e-6) / 100e-9)
let qqs2 = 1 - (time ge 1e-6) * 0.1 * exp(-(time - 1e-6) * (time ge 1e-6) / 100e-9)
let st5 = relerr(qqs1, 1, 1.1e-6, 1.2e-6)
let st6 = relerr(qqs2, 1, 1.1e-6, 1.2e-6)
if abs(st5 - 0.036788) gt 0.0002
  echo "SELFTEST FAIL relerr, rising: $&st5, expected 0.036788"
  let fails = fails + 1
end
if abs(st6 - 0.036788) gt 0.0002
  echo "SELFTEST FAIL relerr, falling: $&st6, expected 0.036788"
  let fails = fails + 1
end
* a missing input must leave the figure unmeasured; ngspice prints an error line for it, which is expected
let st7 = -1e30
let st7 = wmax(no_such_signal, 0.2e-6, 0.4e-6)
if st7 gt -1e29
  echo "SELFTEST FAIL a missing input gave a figure: $&st7"
  let fails = fails + 1
end
echo "bias_pd: measurement self-tests done, failures: $&fails"

let ibias = -i(vddb)
let ic1 = i(vid1)
let ic2 = i(vid2)
let ic3 = i(vid3)
let vddv = vdd_run

* PD low pulses in the sleep. The drive runs on for about 30 ns after PDA rises, so VGB enters the sleep on the
* pin; from 50 ns after PD's return to 5 ns before the next pulse SWO must be open (SWN low), from 60 ns the
* OTA off (ON low) and from 80 ns the pin gate conducting (TGB high)
compose tps values 1400e-9 1700e-9 2000e-9 2300e-9 2600e-9 2900e-9
compose tws values 2e-9 8e-9 12e-9 20e-9 40e-9 65e-9
let swn_max_v = vector(6) - 1e30
let on_max_v = vector(6) - 1e30
let tgb_min_v = vector(6) - 1e30
let vgb_err_mv = vector(6) - 1e30
let ibias_sleep_ua = vector(6) - 1e30
let k = 0
while k lt 6
  let qqa = tps[k] + tws[k]
  let qqe = tps[k] + 295e-9
  let swn_max_v[k] = wmax(v(xb.swn), qqa + 50e-9, qqe)
  let on_max_v[k] = wmax(v(xb.on), qqa + 60e-9, qqe)
  let tgb_min_v[k] = wmin(v(xb.tgb), qqa + 80e-9, qqe)
  let vgb_err_mv[k] = wmean(v(vgb) - v(iref), qqe - 15e-9, qqe) * 1e3
  let ibias_sleep_ua[k] = wmean(ibias, qqe - 45e-9, qqe) * 1e6
  if swn_max_v[k] gt 0.1 * vddv
    echo "STATE FAIL pulse $&k: SWO closed in the sleep"
    let fails = fails + 1
  end
  if on_max_v[k] gt 0.1 * vddv
    echo "STATE FAIL pulse $&k: the OTA on in the sleep"
    let fails = fails + 1
  end
  if tgb_min_v[k] lt 0.9 * vddv
    echo "STATE FAIL pulse $&k: the pin gate open in the sleep"
    let fails = fails + 1
  end
  let k = k + 1
end

* wakes with PD high again 30 ns in: KICK's last fall at t0 + 30 + tw + 70 ns, READY 15 ns later. The drive
* must have ended 15 ns after KICK's fall, and every cell be within 2% at READY and for 100 ns after
compose t0s values 3200e-9 3800e-9 4400e-9
compose tws2 values 2e-9 20e-9 40e-9
compose tss values 980e-9 3580e-9 4180e-9
let err_ready_pct = vector(3) - 1e30
let err_after_pct = vector(3) - 1e30
let wake_swn_max_v = vector(3) - 1e30
let wake_tgb_min_v = vector(3) - 1e30
let k = 0
while k lt 3
  let qqk = t0s[k] + 100e-9 + tws2[k]
  let qqr = qqk + 20e-9
  let g1 = wmean(ic1, tss[k], tss[k] + 15e-9)
  let g2 = wmean(ic2, tss[k], tss[k] + 15e-9)
  let g3 = wmean(ic3, tss[k], tss[k] + 15e-9)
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
  let err_ready_pct[k] = qqe * 100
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
  let err_after_pct[k] = qqe * 100
  let wake_swn_max_v[k] = wmax(v(xb.swn), qqk + 15e-9, qqr + 150e-9)
  let wake_tgb_min_v[k] = wmin(v(xb.tgb), qqk + 35e-9, qqr + 150e-9)
  if wake_swn_max_v[k] gt 0.1 * vddv
    echo "STATE FAIL wake $&k: SWO still closed after the drive"
    let fails = fails + 1
  end
  if wake_tgb_min_v[k] lt 0.9 * vddv
    echo "STATE FAIL wake $&k: the pin gate still open after the drive"
    let fails = fails + 1
  end
  let k = k + 1
end

* every figure measured in this run
if tendsim lt 4799e-9
  echo "FAIL the transient stopped at $&tendsim s"
  let fails = fails + 1
end
let qqmiss = sum(swn_max_v lt -1e29) + sum(on_max_v lt -1e29) + sum(tgb_min_v lt -1e29) + sum(vgb_err_mv lt -1e29)
let qqmiss = qqmiss + sum(ibias_sleep_ua lt -1e29) + sum(err_ready_pct lt -1e29) + sum(err_after_pct lt -1e29)
let qqmiss = qqmiss + sum(wake_swn_max_v lt -1e29) + sum(wake_tgb_min_v lt -1e29)
if qqmiss gt 0
  echo "FAIL $&qqmiss figures were not measured"
  let fails = fails + qqmiss
end
if g1 lt 1e-3
  echo "FAIL cell 1 is not on when awake"
  let fails = fails + 1
end

echo "bias_pd: VDD of this run: $&vdd_run V"
echo "bias_pd: PD low pulses of 2, 8, 12, 20, 40, 65 ns in the sleep"
print swn_max_v on_max_v tgb_min_v vgb_err_mv ibias_sleep_ua
echo "bias_pd: PD high pulses of 2, 20, 40 ns during wakes"
print err_ready_pct err_after_pct wake_swn_max_v wake_tgb_min_v
if fails gt 0
  echo "bias_pd: FAIL, $&fails figures, states or self-tests failed"
  quit 1
end
echo "bias_pd: all figures measured, no state failure"
quit 0
.endc
.end
