* sp: S-parameters at the awake operating point, through the test set's bias tees and the system's couplings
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
* Test-set ports and their bias tees' DC blocks (test equipment, outside the macro). Beside each block
* sits the coupling asked of the system, kit MIM of 30 x 30 um units: one unit at the input until the
* coupled runs set its count, and the 1 nF of bench_cout at the output.
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
CBT1 P1 IN 10u
XCIN P1 IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
CBT2 P2 OUT 10u
XCOUT P2 OUT bench_cout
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

* through the system's couplings
* The DC blocks are altered to 1 aF, which leaves the MIM alone in the path. The input coupling is the
* least whole number of units that reaches each end of its range at this corner's MIM.
let cin_low_pf = 110
let cin_high_pf = 150
let cin_unit_pf = @c.xcin.c1[capacitance] * 1e12
let cin_low_units = ceil(cin_low_pf / cin_unit_pf)
let cin_high_units = ceil(cin_high_pf / cin_unit_pf)
echo "cin_unit_pf = $&cin_unit_pf"
echo "cin_low_target_pf = $&cin_low_pf"
echo "cin_high_target_pf = $&cin_high_pf"
set cin_low_units = $&cin_low_units
set cin_high_units = $&cin_high_units
alter @cbt1[capacitance] = 1e-18
alter @cbt2[capacitance] = 1e-18
alter @c.xcin.c1[m] = $cin_low_units
let cin_low_units = @c.xcin.c1[m]
let cin_low_blocks_f = @cbt1[capacitance] + @cbt2[capacitance]
echo "cin_low_units = $&cin_low_units"
echo "cin_low_blocks_f = $&cin_low_blocks_f"
sp dec 40 100meg 22g
wrdata sp_cin_low.txt S_1_1 S_1_2 S_2_1 S_2_2
alter @c.xcin.c1[m] = $cin_high_units
let cin_high_units = @c.xcin.c1[m]
let cin_high_blocks_f = @cbt1[capacitance] + @cbt2[capacitance]
echo "cin_high_units = $&cin_high_units"
echo "cin_high_blocks_f = $&cin_high_blocks_f"
sp dec 40 100meg 22g
wrdata sp_cin_high.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
