.subckt tpass a b
R1 a b 50
.ends
