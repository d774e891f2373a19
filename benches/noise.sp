* noise: noise figure at 1 GHz at the awake operating point (run by verda.noise_bench)
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=1n
.include $ROOT/benches/dut_common.spice
VCLK vclk 0 0
VPD vpd 0 0
VRST vrst 0 dc {vdd}
VSRC SRCV 0 dc 0 ac 1
RSRC SRCV SRC 50
XCIN SRC IN bench_cin
XCOUT OUT OL bench_cout
* The load is noiseless: the figure is the amplifier's own.
RLOAD OL 0 50 noisy=0
.include $ROOT/build/seq/seq_awake.spice
.include $ROOT/benches/awake_op.spice
* Enough direct iterations that the operating point converges from the nodeset, not by gmin
* stepping, which starts again from zero and drops the awake state.
.options itl1=1000
.control
set num_threads=1
op
let ready = v(READY)
let kick = v(xdut.kick)
let kickr = v(xdut.kickr)
let pd_a = v(xdut.pda)
let vgb = v(xdut.vgb)
let vcas = v(xdut.vcas)
let i_iref = i(VPIREF)
* cell currents from the drain line's coils, which extraction keeps
let i_cell1 = i(l.xdut.xdl.xl1.l1) - i(l.xdut.xdl.xl3.l1)
let i_cell2 = i(l.xdut.xdl.xl3.l1) - i(l.xdut.xdl.xl5.l1)
let i_cell3 = i(l.xdut.xdl.xl5.l1) - i(l.xdut.xdl.xl7.l1)
let vdd_bench = v(VBL)
* gate-bias drive's enable, macro's current from the board
let drive_en = v(xdut.xbias.en)
let i_vdd = -i(VBRD)
let v_iref = v(IREF)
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
echo "v_iref_pin = $&v_iref"
* The noise analysis solves its own operating point. verda.noise_bench runs this deck up to the op above at
* the corner first, then the whole deck from every bias and sequencer node of that op; the post checks the
* noise run's gain against an .ac run at the same points.
noise v(OL) VSRC dec 20 0.5g 2g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
ac dec 20 0.5g 2g
let g_ac = mag(v(OL))
wrdata gain.txt g_ac
.endc
.end
