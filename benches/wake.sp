* wake: three wakes of the whole macro from its awake operating point, two after a long sleep and two after a 2 ns PD pulse
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=1n
.include $ROOT/benches/dut_common.spice
.param start_on=1

* The op gives the awake state and each cell's final current. The transient starts from the same state,
* since every source holds its dc value at time zero; the cold start and the first READY are judged by
* the wakecold bench, which ramps the supplies from 0.

* 200 MHz clock with 100 ps edges; rising edges at k * 5 ns
VCLK vclk 0 dc 0 PULSE(0 {vdd} 0 0.1n 0.1n 2.4n 5n)
VRST vrst 0 dc {vdd}

* PD timeline
* Sleeps of 40 ns ending during CLK high with the input step up (51.2 ns), a 2 ns pulse (165 ns), and a
* release 0.1 ns after the synchroniser's sampling edge with the input step down (325.1 ns).
.param long_sleep=0 long_step=0 pulse=0 pulse_step=0
VPD vpd pdl dc 0 PWL(0 0 10n 0 10.1n {vdd*(1-long_sleep-pulse)} 51.1n {vdd*(1-long_sleep-pulse)} 51.2n 0
+ 165n 0 165.1n {vdd*(1-long_sleep-pulse)} 167n {vdd*(1-long_sleep-pulse)} 167.1n 0
+ 285n 0 285.1n {vdd*(1-long_sleep-pulse)} 325.05n {vdd*(1-long_sleep-pulse)} 325.15n 0)

* Long sleeps: with long_sleep=1 the transient starts from the powered-down operating point, where the
* drive's VD and CVD have leaked for good, and PD is released during CLK high with a step of long_step.
VPDL pdl pdp dc {vdd*long_sleep} PWL(0 {vdd*long_sleep} 2n {vdd*long_sleep} 2.1n 0)

* Short pulses: with pulse=1 the transient starts awake and PD is high for 2 ns (0.2 ns edges), released
* 2.3 ns into CLK high with a step of pulse_step. The gate's runt then counts as the synchroniser's first
* edge, so PDA outlasts PD by the least it can.
VPDP pdp 0 dc 0 PWL(0 0 5.2n 0 5.4n {vdd*pulse} 7.2n {vdd*pulse} 7.4n 0)

* previous stage, 50 ohm, its DC stepping by the tolerated 50 mV at the first release and back at the third
VSTEP SRCV stl dc 0 PWL(0 0 51.2n 0 52.2n {0.05*(1-long_sleep-pulse)} 325.1n {0.05*(1-long_sleep-pulse)} 326.1n 0)
VSTEPL stl stp dc 0 PWL(0 0 2.1n 0 3.1n {0.05*long_step})
VSTEPP stp 0 dc 0 PWL(0 0 6.8n 0 7.8n {0.05*pulse_step})
RSRC SRCV SRC 50
XCIN SRC IN bench_cin

* next stage
XCOUT OUT OL bench_cout
RLOAD OL 0 50

.include $ROOT/build/seq/seq_awake.spice
* The cold start is done before any sleep: a powered-down operating point may otherwise settle with its
* flops in any state.
.include $ROOT/build/seq/seq_cold_done.spice
.include $ROOT/benches/awake_op.spice
.options itl1=1000
* KLU gives the default solver's solution a third faster on the whole macro
.options klu
.control
set num_threads=1
* The first value 1 keeps the plain Newton iteration from the nodeset ahead of gmin and source
* stepping, which would drop it and leave the drive's latch set; the fourth, 0, keeps the
* transient fallback off.
optran 1 1 1 0 0 0
save v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(xdut.kick) v(xdut.kickr) v(xdut.pda) v(IREF) v(VREFS)
+ v(VBL) v(VBRD) v(xdut.xbias.en) v(xdut.xbias.vd) i(VBRD) i(VPIREF)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1) i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)

* awake operating point: the final values
op
let ready = v(READY)
let kick = v(xdut.kick)
let kickr = v(xdut.kickr)
let pd_a = v(xdut.pda)
let vgb = v(xdut.vgb)
let vcas = v(xdut.vcas)
let i_iref = i(VPIREF)
let i_cell1 = i(l.xdut.xdl.xl1.l1) - i(l.xdut.xdl.xl3.l1)
let i_cell2 = i(l.xdut.xdl.xl3.l1) - i(l.xdut.xdl.xl5.l1)
let i_cell3 = i(l.xdut.xdl.xl5.l1) - i(l.xdut.xdl.xl7.l1)
let vdd_bench = v(VBL)
let drive_en = v(xdut.xbias.en)
let i_vdd = -i(VBRD)
echo "ready = $&ready"
echo "kick = $&kick"
echo "kickr = $&kickr"
echo "pd_a = $&pd_a"
echo "vgb = $&vgb"
echo "vcas = $&vcas"
echo "i_iref = $&i_iref"
echo "i_cell1 = $&i_cell1"
echo "i_cell2 = $&i_cell2"
echo "i_cell3 = $&i_cell3"
echo "vdd_bench = $&vdd_bench"
echo "drive_en = $&drive_en"
echo "i_vdd = $&i_vdd"

* wakes from the same state
tran 0.02n 440n 0 0.2n
echo "n_ready_expected = 3"
echo "step_rise_up = 0"
echo "step_rise_down = 2"
set wr_singlescale
set wr_vecnames
* the vectors each wake writes, in the order verda.post reads them
set wake_vecs = "v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1) i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)"
wrdata wake.txt $wake_vecs

* long sleeps, the step up and then down
alterparam long_sleep=1
alterparam long_step=1
reset
tran 0.02n 252n 0 0.2n
let vd_sleep_up = v(xdut.xbias.vd)[0]
let vgb_sleep_up = v(xdut.vgb)[0]
echo "vd_sleep_up = $&vd_sleep_up"
echo "vgb_sleep_up = $&vgb_sleep_up"
wrdata wake_long_up.txt $wake_vecs
alterparam long_step=-1
reset
tran 0.02n 252n 0 0.2n
let vd_sleep_down = v(xdut.xbias.vd)[0]
let vgb_sleep_down = v(xdut.vgb)[0]
echo "vd_sleep_down = $&vd_sleep_down"
echo "vgb_sleep_down = $&vgb_sleep_down"
wrdata wake_long_down.txt $wake_vecs

* 2 ns pulses from the awake point, the step up and then down
alterparam long_sleep=0
alterparam long_step=0
alterparam pulse=1
alterparam pulse_step=1
reset
tran 0.02n 252n 0 0.2n
wrdata wake_pulse_up.txt $wake_vecs
alterparam pulse_step=-1
reset
tran 0.02n 252n 0 0.2n
wrdata wake_pulse_down.txt $wake_vecs
.endc
.end
