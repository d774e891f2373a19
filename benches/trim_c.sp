* trim_c: each trim node's capacitance to VSS at 1 GHz, the other two nodes at AC ground
* The deck that includes this one wraps its trim cell as the subcircuit trims (N2 N4 N6 VSS).

V2 a2 0 dc 0 ac 1
V2B b2 0 dc 0
V2C c2 0 dc 0
X2 a2 b2 c2 0 trims
V4A a4 0 dc 0
V4 b4 0 dc 0 ac 1
V4C c4 0 dc 0
X4 a4 b4 c4 0 trims
V6A a6 0 dc 0
V6B b6 0 dc 0
V6 c6 0 dc 0 ac 1
X6 a6 b6 c6 0 trims

.control
set num_threads=1
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let c2_f = imag(-i(V2))/w
let c4_f = imag(-i(V4))/w
let c6_f = imag(-i(V6))/w
let q2 = abs(real(i(V2))/imag(i(V2)))
let q4 = abs(real(i(V4))/imag(i(V4)))
let q6 = abs(real(i(V6))/imag(i(V6)))

* A node with no capacitance, or one that reads resistive, stops the run.
if (c2_f lt 1e-15) or (c4_f lt 1e-15) or (c6_f lt 1e-15)
  echo "trim_c: FAIL a trim node has no capacitance to VSS"
  quit 1
end
if (q2 gt 0.1) or (q4 gt 0.1) or (q6 gt 0.1)
  echo "trim_c: FAIL a trim node reads resistive"
  quit 1
end

let c2_pf = c2_f*1e12
let c4_pf = c4_f*1e12
let c6_pf = c6_f*1e12
echo "c2_pf = $&c2_pf"
echo "c4_pf = $&c4_pf"
echo "c6_pf = $&c6_pf"
.endc
.end
