* nrz: the macro wakes on PD's release after the cold start and amplifies PRBS7 data from READY
.include $ROOT/benches/bench_env.spice
.include $ROOT/spice/verda_coil.spice
.include $ROOT/spice/verda_gate_line.spice
.include $ROOT/spice/verda_drain_line.spice
.include $ROOT/spice/verda_wires.spice
.include $ROOT/spice/verda.spice
.param tr_sup=20n
.include $ROOT/benches/dut_common.spice
VCLK vclk 0 PULSE(0 {vdd} 0 0.1n 0.1n 2.4n 5n)

* RST_N released at 30 ns with PD high; the cold start ends near 445 ns, PD is released at 470 ns
VRST vrst 0 PWL(0 0 30n 0 30.1n {vdd})
VPD vpd 0 PWL(0 {vdd} 470n {vdd} 470.1n 0)

* previous stage, 50 ohm
* PRBS7 (x^7 + x^6 + 1, seed 1101100) at 2.5 Gb/s, 110 bits of +-10 mV open circuit with 60 ps edges,
* from 550 ns: 80 ns after the release, just ahead of READY. The post judges the bits whose centres come
* after READY's rise. The source is written by `python3 -m verda.nrz source`.
VSRC SRCV 0 PWL(0.000n 0
+ 549.970n 0 550.030n -0.01 550.770n -0.01 550.830n 0.01 551.570n 0.01 551.630n -0.01
+ 551.970n -0.01 552.030n 0.01 552.770n 0.01 552.830n -0.01 553.170n -0.01 553.230n 0.01
+ 553.570n 0.01 553.630n -0.01 553.970n -0.01 554.030n 0.01 554.770n 0.01 554.830n -0.01
+ 555.170n -0.01 555.230n 0.01 556.770n 0.01 556.830n -0.01 557.170n -0.01 557.230n 0.01
+ 557.970n 0.01 558.030n -0.01 559.170n -0.01 559.230n 0.01 559.970n 0.01 560.030n -0.01
+ 560.370n -0.01 560.430n 0.01 560.770n 0.01 560.830n -0.01 561.570n -0.01 561.630n 0.01
+ 561.970n 0.01 562.030n -0.01 562.370n -0.01 562.430n 0.01 563.570n 0.01 563.630n -0.01
+ 563.970n -0.01 564.030n 0.01 565.170n 0.01 565.230n -0.01 565.970n -0.01 566.030n 0.01
+ 566.770n 0.01 566.830n -0.01 567.570n -0.01 567.630n 0.01 567.970n 0.01 568.030n -0.01
+ 568.370n -0.01 568.430n 0.01 568.770n 0.01 568.830n -0.01 569.170n -0.01 569.230n 0.01
+ 569.570n 0.01 569.630n -0.01 569.970n -0.01 570.030n 0.01 572.770n 0.01 572.830n -0.01
+ 575.170n -0.01 575.230n 0.01 575.570n 0.01 575.630n -0.01 577.570n -0.01 577.630n 0.01
+ 578.370n 0.01 578.430n -0.01 579.970n -0.01 580.030n 0.01 580.370n 0.01 580.430n -0.01
+ 580.770n -0.01 580.830n 0.01 581.170n 0.01 581.230n -0.01 582.370n -0.01 582.430n 0.01
+ 583.970n 0.01 584.030n -0.01 584.770n -0.01 584.830n 0.01 585.170n 0.01 585.230n -0.01
+ 586.370n -0.01 586.430n 0.01 586.770n 0.01 586.830n -0.01 587.170n -0.01 587.230n 0.01
+ 587.970n 0.01 588.030n -0.01 588.770n -0.01 588.830n 0.01 589.970n 0.01 590.030n -0.01
+ 590.370n -0.01 590.430n 0.01 590.770n 0.01 590.830n -0.01 591.170n -0.01 591.230n 0.01
+ 591.570n 0.01 591.630n -0.01 592.370n -0.01 592.430n 0.01)
RSRC SRCV SRC 50
XCIN SRC IN bench_cin

* next stage
XCOUT OUT OL bench_cout
RLOAD OL 0 50
* KLU gives the default solver's solution a third faster on the whole macro
.options klu
.control
set num_threads=1
optran 0 1 1 0 0 0
save v(READY) v(PD) v(SRCV) v(OL) v(VBL)
tran 0.01n 598n 0 0.02n
echo "t_data_ns = 550"
echo "bit_ps = 400"
echo "n_bits = 110"
echo "src_level_v = 0.01"
set wr_singlescale
set wr_vecnames
wrdata nrz.txt v(READY) v(PD) v(SRCV) v(OL) v(VBL)
.endc
.end
