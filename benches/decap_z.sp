* decap_z: C_GB, C_CAS and the damped C_DD, each pin driven alone
* R_DD's contact heads are in the kit's high_po model.

VGB1 gb1 0 dc 0 ac 1
VGB1C cs1 0 dc 0
VGB1D dd1 0 dc 0
X1 gb1 cs1 dd1 0 verda_decap
VCS2G gb2 0 dc 0
VCS2 cs2 0 dc 0 ac 1
VCS2D dd2 0 dc 0
X2 gb2 cs2 dd2 0 verda_decap
VDD3G gb3 0 dc 0
VDD3C cs3 0 dc 0
VDD3 dd3 0 dc 0 ac 1
X3 gb3 cs3 dd3 0 verda_decap

.control
set num_threads=1
ac lin 1 1e7 1e7
let w = 2*pi*1e7
let c_gb = imag(-i(VGB1))/w
let c_cas = imag(-i(VCS2))/w
let c_dd = imag(-i(VDD3))/w
ac lin 1 1e9 1e9
let r_dd = real(1/(-i(VDD3)))
let c_gb = ac1.c_gb
let c_cas = ac1.c_cas
let c_dd = ac1.c_dd

* A pin with no capacitance, or C_DD's path with no resistance, stops the run.
if (c_gb lt 1e-12) or (c_cas lt 1e-12) or (c_dd lt 1e-12)
  echo "decap_z: FAIL a bank has no capacitance"
  quit 1
end
if r_dd lt 0.1
  echo "decap_z: FAIL C_DD has no series resistance"
  quit 1
end

let c_gb_pf = c_gb*1e12
let c_cas_pf = c_cas*1e12
let c_dd_pf = c_dd*1e12
echo "c_gb_pf = $&c_gb_pf"
echo "c_cas_pf = $&c_cas_pf"
echo "c_dd_pf = $&c_dd_pf"
echo "r_dd_ohm = $&r_dd"
.endc
.end
