* verda: three-stage distributed amplifier macro
.subckt verda IN OUT IREF CLK PD RST_N READY VDD VSS
* gate and drain ladders
XGL IN G2 G4 G6 VGB VSS verda_gate_line
XDL OUT D2 D4 D6 VDD VSS verda_drain_line

* gain cells and trims, behind the routes from the coils' pads
XGC1 G2C D2C VCAS1 VSSC1 verda_gc
XGC2 G4C D4C VCAS2 VSSC2 verda_gc
XGC3 G6C D6C VCAS3 VSSC3 verda_gc
XTRIMG G2C G4C G6C VSST2 verda_trim_g
XTRIMD D2C D4C D6C VSST2 verda_trim_d

* bias, decoupling, sequencer
XBIAS IREF VGB VCAS PDA KICK KICKR VDD VSSB VSSO verda_bias
XDEC VGB VCAS VDD VSSD verda_decap
XSEQ CLK PD RST_N READY KICK KICKR PDA VDD VSS verda_seq

* routes of the drawn core
XW G2 G4 G6 D2 D4 D6 G2C G4C G6C D2C D4C D6C VGB VCAS VCAS1 VCAS2 VCAS3
+ VSSC1 VSSC2 VSSC3 VSST2 VSSB VSSD VSS VSSO verda_wires

* off-core feed coil
* 2.2 uH keeps the response flat down to 10 MHz. We pay with a 90 ns L/R: at wake the drain
* current's step is carried by R_TD and the output coupling until the coil's current has ramped.
LFEED VDD FEEDM 2.2u
RFEED FEEDM OUT 2
.ends verda
