* wake: cold start and five wakes of the whole macro, sequencer as transistors
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=20n
.include $ROOT/benches/dut_common.spice
* 200 MHz clock with 100 ps edges; rising edges at k * 5 ns.
VCLK vclk 0 PULSE(0 {vdd} 0 0.1n 0.1n 2.4n 5n)
* RST_N released at 30 ns with PD high
VRST vrst 0 PWL(0 0 30n 0 30.1n {vdd})

* PD timeline
* PD is released at 100 ns and pulsed at 250 ns inside the cold start, which ends near 445 ns (READY
* at 511 ns). Then sleeps of 40 ns with releases 0.1 ns before and after the synchroniser's sampling
* edge (600, 750 ns), during CLK high (901.2 ns, with the input step), a 2 ns pulse (1010 ns), and PD
* again during KICK (1225 ns).
VPD vpd 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0
+ 560n 0 560.1n {vdd} 599.85n {vdd} 599.95n 0
+ 710n 0 710.1n {vdd} 750.05n {vdd} 750.15n 0
+ 860n 0 860.1n {vdd} 901.1n {vdd} 901.2n 0
+ 1010n 0 1010.1n {vdd} 1012n {vdd} 1012.1n 0
+ 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1225n 0 1225.1n {vdd} 1260n {vdd} 1260.1n 0)

* previous stage, 50 ohm, its DC stepping by the tolerated 50 mV at the third wake's release
VSTEP SRCV 0 PWL(0 0 901.2n 0 902.2n 0.05)
RSRC SRCV SRC 50
XCIN SRC IN bench_cin

* next stage
XCOUT OUT OL bench_cout
RLOAD OL 0 50
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(xdut.kick) v(xdut.pda) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
tran 0.02n 1375n 0 0.2n
echo "n_ready_expected = 6"
echo "step_rise = 3"
echo "t_end_ns = 1375"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
.endc
.end
