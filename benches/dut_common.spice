* dut_common: the macro and its bench environment, shared by every Verda bench deck.
* Expects .param vdd (from signoff) and the parameters tr_sup (supply ramp) and the logic sources
* vclk, vpd, vrst (nodes driven by each bench's own sources, on the bench supply VBL).
* Supplies and IREF ramp from 0 unless a deck sets start_on=1 after this file, to start from the awake
* operating point.
.param start_on=0
* The macro's supply: the board's source through the package.
VBRD VBRD 0 dc {vdd} PWL(0 {start_on*vdd} {tr_sup} {vdd})
XPKG VBRD VDD bench_pkg
* The bench's own logic supply and the reference's supply, both at the corner's VDD.
VBL VBL 0 dc {vdd} PWL(0 {start_on*vdd} {tr_sup} {vdd})
VREFS VREFS 0 dc {vdd} PWL(0 {start_on*vdd} {tr_sup} {vdd})
XIREF IREFS VREFS 0 bench_iref tr={tr_sup} i0={start_on*100u}
* A 0 V probe of the reference current (bench).
VPIREF IREFS IREF 0
* The macro's digital inputs through kit inverters; READY into a kit buffer.
XDCLK vclk CLK VBL 0 bench_drv
XDPD vpd PD VBL 0 bench_drv
XDRST vrst RST_N VBL 0 bench_drv
XLRDY READY VBL 0 bench_load
XDUT IN OUT IREF CLK PD RST_N READY VDD 0 verda
