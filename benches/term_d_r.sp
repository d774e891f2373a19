* term_d_r: R_TD and the shelf's R_SH at DC with their contact heads, and C_SH at 100 MHz
* The kit model of res_generic_po leaves the contact heads out, so each head is drawn here as its
* licon row (rcp1 each, on poly) in series with its mcons (rcl1 each), at the counts drawn in the layout.
* R_TD and R_SH have the same width, so every head has the same counts.
.param licons = 161 mcons = 912

* R_TD from B to T, A left open
VB b 0 dc 0.25
RLB b cb mrcp1 m={licons}
RMB cb pb mrcl1 m={mcons}
XDUT pa pb pt verda_term_d
RMT pt ct mrcl1 m={mcons}
RLT ct 0 mrcp1 m={licons}

* R_SH and C_SH from T to A, B left open
VT t 0 dc 0.1 ac 1
RLT2 t ct2 mrcp1 m={licons}
RMT2 ct2 pt2 mrcl1 m={mcons}
XSH pa2 pb2 pt2 verda_term_d
RMA2 pa2 ca2 mrcl1 m={mcons}
RLA2 ca2 0 mrcp1 m={licons}

.control
set num_threads=1
op
let current = -i(VB)
let current_sh = -i(VT)
if (abs(current) lt 1e-9) or (abs(current_sh) lt 1e-9)
  echo "term_d_r: FAIL R_TD or R_SH draws no current"
  quit 1
end
let r = v(b)/current
let r_body = (v(pb) - v(pt))/current
echo "r_ohm = $&r"
echo "r_body_ohm = $&r_body"
let r_heads = r - r_body
echo "r_heads_ohm = $&r_heads"
let r_sh = v(t)/current_sh
echo "r_sh_ohm = $&r_sh"
ac lin 1 100meg 100meg
* across the cell itself, so the heads drawn here do not turn into a capacitance
let y_sh = -i(VT)/(v(pt2) - v(pa2))
let c_sh = imag(y_sh)/(2*pi*100e6)
let c_sh_pf = c_sh*1e12
echo "c_sh_pf = $&c_sh_pf"
.endc
.end
