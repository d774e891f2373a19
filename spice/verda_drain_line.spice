* verda_drain_line: the drain line, the same 7th-order 0.1 dB Chebyshev ladder as the gate line (identical,
* so every cell's path has the same delay and the forward waves add in phase).
* Shunt nodes D2, D4, D6 are the coils' pads. Each node's total is the cell's drain capacitance
* (0.135 pF), the MIM trim (verda_trim_d) and the route, summing to 1.132, 1.252, 1.132 pF.
* The near end is terminated by R_TD (verda_term_d, 50 ohm) to VDD, which absorbs the backward waves; OUT is
* the far end. R_TD reaches VDD through the cell's shelf, 12.9 ohm bypassed by 10.9 pF, which lifts the
* low-frequency gain towards the 1 GHz value. DC reaches the drains mostly through the off-core feed coil at OUT (see verda.spice).
.subckt verda_drain_line OUT D2 D4 D6 VDD VSS
XTERM VDD DT DS verda_term_d
XL1 DT D2 verda_coil l=2.35n
XL3 D2 D4 verda_coil l=4.17n
XL5 D4 D6 verda_coil l=4.17n
XL7 D6 OUT verda_coil l=2.35n
.ends verda_drain_line
