* bias_dc: VCAS and VGB that the bias block makes awake at IREF = 100 uA
* A cold start in power-down, PD released at 300 ns and a 20 ns kick, then both pins read at the end.
* The loads are the macro's C_GB on VGB and C_CAS on VCAS.
VSUP VDD 0 dc {vdd}
IIN VDD IREF dc 100u
CGB VGB 0 135p
CCAS VCAS 0 10p
VPDA PDA 0 PWL(0 {vdd} 300n {vdd} 300.2n 0)
VKICKR KICKR 0 PWL(0 0 50n 0 50.2n {vdd} 200n {vdd} 200.2n 0)
VKICK KICK 0 PWL(0 0 320n 0 320.2n {vdd} 340n {vdd} 340.2n 0)
XDUT IREF VGB VCAS PDA KICK KICKR VDD 0 0 verda_bias

.control
set num_threads=1
optran 0 1 1 0 0 0
save v(VGB) v(VCAS) v(IREF) i(VSUP)
tran 0.1n 2300n 0 1n
meas tran vcas_avg avg v(VCAS) from=2200n to=2300n
meas tran vgb_avg avg v(VGB) from=2200n to=2300n
meas tran iref_avg avg v(IREF) from=2200n to=2300n
meas tran idd_avg avg i(VSUP) from=2200n to=2300n
let vcas_v = vcas_avg
let vgb_v = vgb_avg
let viref_v = iref_avg
let idd_ua = -idd_avg * 1e6
echo "vcas_v = $&vcas_v"
echo "vgb_v = $&vgb_v"
echo "viref_v = $&viref_v"
echo "idd_ua = $&idd_ua"
.endc
.end
