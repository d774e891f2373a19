* burst: the macro wakes and amplifies a 1 GHz tone after READY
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
VPD vpd 0 0
* The tone runs from the start so the coupling capacitor is charged long before READY.
VSRC SRCV 0 SIN(0 4m 1g)
RSRC SRCV SRC 50
XCIN SRC IN bench_cin
XCOUT OUT OL bench_cout
RLOAD OL 0 50
* KLU gives the default solver's solution a third faster on the whole macro
.options klu
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(OL) v(SRCV) i(VBRD) v(VBRD)
tran 0.01n 580n 0 0.05n
echo "t_end_ns = 580"
echo "src_amp_v = 0.004"
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(READY) v(OL) v(SRCV) i(VBRD) v(VBRD)
.endc
.end
