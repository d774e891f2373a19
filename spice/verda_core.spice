* verda_core: the drawn analog core, its leaf cells joined as in the layout (mag/verda_core.tcl)
* The coils, the feed coil and the sequencer are outside the core. GT and DT are the far end of the gate
* line and the near end of the drain line, where R_TG and R_TD meet the coils.
.subckt verda_core G2 G4 G6 GT D2 D4 D6 DT IREF PDA KICK KICKR VDD VSS
* gain cells
XGC1 G2 D2 VCAS VSS verda_gc
XGC2 G4 D4 VCAS VSS verda_gc
XGC3 G6 D6 VCAS VSS verda_gc

* trims and terminations
XTRIMG G2 G4 G6 VSS verda_trim_g
XTRIMD D2 D4 D6 VSS verda_trim_d
XTERMG GT VGB verda_term_g
XTERMD VDD DT DS verda_term_d

* bias and decoupling
XBIAS IREF VGB VCAS PDA KICK KICKR VDD VSS VSS verda_bias
XDEC VGB VCAS VDD VSS verda_decap
.ends verda_core
