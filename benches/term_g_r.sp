* term_g_r: R_TG at DC
* The kit's high_po model holds both contact heads, so the cell is measured alone.

VA a 0 dc 0.1
XDUT a 0 verda_term_g

.control
set num_threads=1
op
let current = -i(VA)
if abs(current) lt 1e-9
  echo "term_g_r: FAIL R_TG draws no current"
  quit 1
end
let r = v(a)/current
echo "r_ohm = $&r"
.endc
.end
