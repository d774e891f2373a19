* pd: powered-down VDD current, with RST_N held low and after the cold start
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=20n
.include $ROOT/benches/dut_common.spice
VCLK vclk 0 PULSE(0 {vdd} 0 0.1n 0.1n 2.4n 5n)
* RST_N held low for 300 ns with PD high and CLK running, then the cold start in power-down.
VRST vrst 0 PWL(0 0 300n 0 300.1n {vdd})
VPD vpd 0 PWL(0 {vdd} 1n {vdd})
RSRC SRC 0 50
XCIN SRC IN bench_cin
XCOUT OUT OL bench_cout
RLOAD OL 0 50
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(IREF) v(xdut.vgb) i(VBRD) v(VBRD) v(RST_N)
tran 0.02n 1000n 0 0.5n
echo "t_end_ns = 1000"
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(READY) v(IREF) v(xdut.vgb) i(VBRD) v(VBRD) v(RST_N)
.endc
.end
