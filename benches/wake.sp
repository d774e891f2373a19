* wake: three wakes of the whole macro from its awake operating point, sequencer as transistors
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
VPD vpd 0 dc 0 PWL(0 0 10n 0 10.1n {vdd} 51.1n {vdd} 51.2n 0
+ 165n 0 165.1n {vdd} 167n {vdd} 167.1n 0
+ 285n 0 285.1n {vdd} 325.05n {vdd} 325.15n 0)

* previous stage, 50 ohm, its DC stepping by the tolerated 50 mV at the first release and back at the third
VSTEP SRCV 0 dc 0 PWL(0 0 51.2n 0 52.2n 0.05 325.1n 0.05 326.1n 0)
RSRC SRCV SRC 50
XCIN SRC IN bench_cin

* next stage
XCOUT OUT OL bench_cout
RLOAD OL 0 50

.include $ROOT/build/seq/seq_awake.spice
.include $ROOT/benches/awake_op.spice
.options itl1=1000
.control
set num_threads=1
* The first value 1 keeps the plain Newton iteration from the nodeset ahead of gmin and source
* stepping, which would drop it and leave the drive's latch set; the fourth, 0, keeps the
* transient fallback off.
optran 1 1 1 0 0 0
save v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(xdut.kick) v(xdut.kickr) v(xdut.pda) v(IREF) v(VREFS)
+ v(VBL) v(VBRD) v(xdut.xbias.en) i(VBRD) i(VPIREF)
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
wrdata wake.txt v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
.endc
.end
