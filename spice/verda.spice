* verda: the macro. A three-stage distributed amplifier whose gate and drain lines are identical
* 7th-order 0.1 dB Chebyshev ladders, with its bias, decoupling and wake-up sequencer.
* Needs: verda_coil.spice, verda_gate_line.spice, verda_drain_line.spice, verda_wires.spice and the
* leaf cells verda_gc, verda_bias, verda_decap, verda_term_g, verda_term_d, verda_trim_g, verda_trim_d, verda_seq.
*
* Pins: IN (50 ohm, AC-coupled by the previous stage), OUT (50 ohm, DC near VDD through the feed coil,
* AC-coupled by the next stage), IREF (100 uA sunk through the replica; stays on in power-down),
* CLK (200 MHz), PD (1 = power down), RST_N (chip reset, active low), READY, VDD, VSS.
.subckt verda IN OUT IREF CLK PD RST_N READY VDD VSS
* Gate line: IN -> G2 -> G4 -> G6 -> R_TG -> VGB
XGL IN G2 G4 G6 VGB VSS verda_gate_line
* Drain line: VDD -> R_TD -> D2 -> D4 -> D6 -> OUT
XDL OUT D2 D4 D6 VDD VSS verda_drain_line
* Gain cells: cell k takes gate node Gk and drives drain node Dk (equal delay on every path).
XGC1 G2 D2 VCAS1 VSS verda_gc
XGC2 G4 D4 VCAS2 VSS verda_gc
XGC3 G6 D6 VCAS3 VSS verda_gc
* Bias: the replica sets VGB from IREF; the VCAS stack, power-down switches and kicks.
XBIAS IREF VGB VCAS PDA KICK KICKR VDD VSS verda_bias
* Decoupling: C_GB on VGB, C_CAS on VCAS, damped C_DD on VDD.
XDEC VGB VCAS VDD VSS verda_decap
* Wake-up sequencer, kit standard cells on the macro's supply.
XSEQ CLK PD RST_N READY KICK KICKR PDA VDD VSS verda_seq
* Wire-load estimates (schematic only).
XW G2 G4 G6 D2 D4 D6 VGB VCAS VCAS1 VCAS2 VCAS3 VSS verda_wires
* Off-core feed coil, 2.2 uH with 2 ohm. Its reactance must stay well above the 25 ohm at OUT down to
* 10 MHz for the low-frequency response; the price is a 90 ns L/R that the drain current's step at wake
* must ramp through, supplied meanwhile by R_TD and the output coupling.
LFEED VDD FEEDM 2.2u
RFEED FEEDM OUT 2
.ends verda
