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
* RST_N released at 300 ns with PD high, the cold start in power-down, then RST_N low again at 1700 ns.
* Both windows wait for the output coupling's charge through R_TD (about 130 ns a time constant) to die.
VRST vrst 0 PWL(0 0 300n 0 300.1n {vdd} 1700n {vdd} 1700.1n 0)
VPD vpd 0 PWL(0 {vdd} 1n {vdd})
RSRC SRC 0 50
XCIN SRC IN bench_cin
XCOUT OUT OL bench_cout
RLOAD OL 0 50
* KLU gives the default solver's solution a third faster on the whole macro
.options klu
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(IREF) v(xdut.vgb) i(VBRD) v(VBRD) v(RST_N)
tran 0.02n 1900n 0 0.5n
echo "t_end_ns = 1900"
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(READY) v(IREF) v(xdut.vgb) i(VBRD) v(VBRD) v(RST_N)
.endc
.end
