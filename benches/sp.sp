* sp: S-parameters at the awake operating point, test-set bias tees at both ports
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=1n
.include $ROOT/benches/dut_common.spice
* Awake inputs: PD low, RST_N high, CLK static (the sequencer stops its own clock once READY is high).
VCLK vclk 0 0
VPD vpd 0 0
VRST vrst 0 dc {vdd}
* Test-set ports and their bias tees' DC blocks (test equipment, outside the macro).
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
CBT1 P1 IN 10u
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
CBT2 P2 OUT 10u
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
let p_vdd = -i(VBRD)*v(VBRD)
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
echo "p_vdd_w = $&p_vdd"
sp dec 40 100meg 22g
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
