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
* RST_N released at 30 ns, with PD high.
VRST vrst 0 PWL(0 0 30n 0 30.1n {vdd})
* PD: high at start; released at 230 ns (200 ns after RST_N); a 40 ns pulse at 400 ns (both within the
* cold start, which ends near 1.04 us). Then sleeps of 40 ns:
*   sleep 1160, release 1199.95 (the sampling edge - 0.1 ns)
*   sleep 1320, release 1360.15 (the sampling edge + 0.1 ns)
*   sleep 1480, release 1521.2  (during CLK high)
*   a 2 ns pulse at 1640
*   sleep 1760, release 1800, high again at 1810 (during the kick), release 1850.
VPD vpd 0 PWL(0 {vdd} 230n {vdd} 230.1n 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0
+ 1160n 0 1160.1n {vdd} 1199.85n {vdd} 1199.95n 0
+ 1320n 0 1320.1n {vdd} 1360.05n {vdd} 1360.15n 0
+ 1480n 0 1480.1n {vdd} 1521.1n {vdd} 1521.2n 0
+ 1640n 0 1640.1n {vdd} 1642n {vdd} 1642.1n 0
+ 1760n 0 1760.1n {vdd} 1800n {vdd} 1800.1n 0 1810n 0 1810.1n {vdd} 1850n {vdd} 1850.1n 0)
* Signal input: the previous stage's 50 ohm output, quiet, AC-coupled through the coupling of kit MIM.
RSRC SRC 0 50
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
tran 0.02n 1975n 0 0.2n
echo "n_ready_expected = 6"
echo "t_end_ns = 1975"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(READY) v(PD) v(RST_N) v(xdut.vgb) v(xdut.vcas) v(IREF) v(VREFS)
+ i(l.xdut.xdl.xl1.l1) i(l.xdut.xdl.xl3.l1)
+ i(l.xdut.xdl.xl5.l1) i(l.xdut.xdl.xl7.l1)
.endc
.end
