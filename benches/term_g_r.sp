* term_g_r: R_TG at DC, its body and both contact heads
* The kit model of res_generic_po leaves the contact heads out, so each head is drawn here as its
* licon row (rcp1 each, on poly) in series with its mcons (rcl1 each), at the counts drawn in the layout.
.param licons = 88 mcons = 498

VA a 0 dc 0.1
RLA a ca mrcp1 m={licons}
RMA ca pa mrcl1 m={mcons}
XDUT pa pb verda_term_g
RMB pb cb mrcl1 m={mcons}
RLB cb 0 mrcp1 m={licons}

.control
set num_threads=1
op
let current = -i(VA)
if abs(current) lt 1e-9
  echo "term_g_r: FAIL R_TG draws no current"
  quit 1
end
let r = v(a)/current
let r_body = (v(pa) - v(pb))/current
echo "r_ohm = $&r"
echo "r_body_ohm = $&r_body"
let r_heads = r - r_body
echo "r_heads_ohm = $&r_heads"
.endc
.end
