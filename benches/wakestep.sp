* wakestep: a wake while the previous stage's output DC steps (second design review, case 2). The
* previous stage may wake with Verda; here its 50 ohm output steps 100 mV at PD's release, behind the 100 pF
* coupling capacitor, so VGB is pushed and recovers only on the replica. Cold start with PD low, one sleep,
* one wake with the step. verda.post wakestep prints the same figures as the wake bench.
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
VRST vrst 0 PWL(0 0 30n 0 30.1n {vdd})
* PD low through the cold start (READY near 1.12 us); sleep at 1160 ns, release at 1200 ns.
VPD vpd 0 PWL(0 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0)
* The previous stage: 50 ohm, its DC stepping 100 mV in 1 ns at the release.
VSTEP SRCV 0 PWL(0 0 1200n 0 1201n 0.1)
RSRC SRCV SRC 50
XCIN SRC IN bench_cin
* Output: the next stage's 50 ohm input through the coupling.
XCOUT OUT OL bench_cout
RLOAD OL 0 50
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(xdut.kick) v(xdut.pda) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
tran 0.02n 1320n 0 0.2n
echo "n_ready_expected = 2"
echo "t_end_ns = 1320"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
.endc
.end
