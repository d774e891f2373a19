* vcas: driving-point impedance of each gain cell's cascode-gate node, awake, 0.1 to 30 GHz
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=1n
.include $ROOT/benches/dut_common.spice

* Awake inputs
VCLK vclk 0 0
VPD vpd 0 0
VRST vrst 0 dc {vdd}

* IN and OUT in the test set's 50 ohm through its bias tees
RP1 P1 0 50
CBT1 P1 IN 10u
RP2 P2 0 50
CBT2 P2 OUT 10u

* Test currents into each cell's VCAS pin, one at a time
IINJ1 0 xdut.vcas1 dc 0 ac 1
IINJ2 0 xdut.vcas2 dc 0 ac 0
IINJ3 0 xdut.vcas3 dc 0 ac 0

.include $ROOT/build/seq/seq_awake.spice
.include $ROOT/benches/awake_op.spice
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
set wr_singlescale
set wr_vecnames

* Cell 1
ac dec 40 100meg 30g
let z_vcas1 = v(xdut.vcas1)
wrdata vcas1.txt z_vcas1

* Cell 2
alter iinj1 acmag = 0
alter iinj2 acmag = 1
ac dec 40 100meg 30g
let z_vcas2 = v(xdut.vcas2)
wrdata vcas2.txt z_vcas2

* Cell 3
alter iinj2 acmag = 0
alter iinj3 acmag = 1
ac dec 40 100meg 30g
let z_vcas3 = v(xdut.vcas3)
wrdata vcas3.txt z_vcas3
.endc
.end
