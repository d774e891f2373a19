* trim_g_c: the gate line's trims at 1 GHz

.subckt trims n2 n4 n6 vss
X1 n2 n4 n6 vss verda_trim_g
.ends

.include trim_c.sp
.end
