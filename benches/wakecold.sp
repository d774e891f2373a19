* wakecold: the awake operating point, then a cold start and three wakes of the whole macro, sequencer as transistors
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=20n
.include $ROOT/benches/dut_common.spice

* Each source's dc value is the awake state of the first analysis, the op whose cell currents are the
* final values of every wake. The transient starts from its own time-zero values.

* 200 MHz clock with 100 ps edges; rising edges at k * 5 ns
VCLK vclk 0 dc 0 PULSE(0 {vdd} 0 0.1n 0.1n 2.4n 5n)

* RST_N released at 30 ns with PD high
VRST vrst 0 dc {vdd} PWL(0 0 30n 0 30.1n {vdd})

* PD timeline
* PD is released at 100 ns and pulsed at 250 ns inside the cold start, which ends near 445 ns (READY
* at 511 ns). Then sleeps of 40 ns with releases 0.1 ns before and after the synchroniser's sampling
* edge (600, 750 ns) and PD again during KICK (925 ns), whose READY is followed by 0.5 us of quiet.
VPD vpd 0 dc 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0
+ 560n 0 560.1n {vdd} 599.85n {vdd} 599.95n 0
+ 710n 0 710.1n {vdd} 750.05n {vdd} 750.15n 0
+ 860n 0 860.1n {vdd} 900n {vdd} 900.1n 0 925n 0 925.1n {vdd} 960n {vdd} 960.1n 0)

* previous stage, 50 ohm, its DC steady
VSRC SRCV 0 0
RSRC SRCV SRC 50
XCIN SRC IN bench_cin

* next stage
XCOUT OUT OL bench_cout
RLOAD OL 0 50

.include $ROOT/build/seq/seq_awake.spice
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

* cold start and wakes from the supplies' ramp
tran 0.02n 1550n 0 0.2n
echo "n_ready_expected = 4"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
.endc
.end
