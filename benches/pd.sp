* pd: the powered-down supply current. Supplies ramp from 0, RST_N is released with PD high; the cold
* start runs (the clock must, until it is done), then the sequencer stops CLK at its one static gate while
* the bench's CLK keeps running at 200 MHz. verda.post pd prints idd_pd_ua, the VDD current averaged over
* the last 100 ns (package included), and the IREF pin's voltage and VGB in power-down.
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=20n
.include $ROOT/benches/dut_common.spice
VCLK vclk 0 PULSE(0 {vdd} 0 0.1n 0.1n 2.4n 5n)
VRST vrst 0 PWL(0 0 30n 0 30.1n {vdd})
VPD vpd 0 PWL(0 {vdd} 1n {vdd})
RSRC SRC 0 50
XCIN SRC IN bench_cin
XCOUT OUT OL bench_cout
RLOAD OL 0 50
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(IREF) v(xdut.vgb) i(VBRD) v(VBRD) v(xdut.kickr)
tran 0.02n 1300n 0 0.5n
echo "t_end_ns = 1300"
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(READY) v(IREF) v(xdut.vgb) i(VBRD) v(VBRD)
.endc
.end
