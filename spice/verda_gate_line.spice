* verda_gate_line: the gate line, a 7th-order 0.1 dB Chebyshev low-pass ladder that begins with a series coil,
* 4 GHz cutoff, 50 ohm (g = 1.1811, 1.4228, 2.0966, 1.5733, 2.0966, 1.4228, 1.1811;
* L = Z0 g / wc, C = g / (Z0 wc)).
* Shunt nodes G2, G4, G6 are the coils' pads on the core. Each node's total is the cell's gate
* capacitance (0.345 pF), the MIM trim (verda_trim_g) and the route (verda_wires), summing to the ladder
* value (1.132, 1.252, 1.132 pF); the cells and trims are placed in verda.spice.
* The far end is terminated by R_TG (verda_term_g, generic poly, about 49 ohm with contact heads at tt) to VGB, whose AC ground
* is C_GB; VGB also sets the gate line's DC, so the cells' gates sit at the replica's bias.
.subckt verda_gate_line IN G2 G4 G6 VGB VSS
XL1 IN G2 verda_coil l=2.35n
XL3 G2 G4 verda_coil l=4.17n
XL5 G4 G6 verda_coil l=4.17n
XL7 G6 GT verda_coil l=2.35n
XTERM GT VGB verda_term_g
.ends verda_gate_line
