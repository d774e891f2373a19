* nodes: each shunt node of the two ladders, summed from the cell, its trim and its route in the core
.include $ROOT/spice/verda_wires.spice
* The cell is biased at 4.8 mA as gc_gm does it; capacitances are Im(Y) / w at 1 GHz.
.param vcas_awake=1.285 vd_awake={vdd - 0.15}

VG G 0 dc 0.8 ac 1
VC VCAS 0 dc {vcas_awake}
VD D 0 dc {vd_awake} ac 1
XCELL G D VCAS 0 verda_gc

* trims, every node on its own source
VG2 G2 0 dc 0 ac 1
VG4 G4 0 dc 0 ac 1
VG6 G6 0 dc 0 ac 1
XTG G2 G4 G6 0 verda_trim_g
VD2 D2 0 dc 0 ac 1
VD4 D4 0 dc 0 ac 1
VD6 D6 0 dc 0 ac 1
XTD D2 D4 D6 0 verda_trim_d

* routes, both ends of each on one source
VRG2 RG2 0 dc 0 ac 1
VRG4 RG4 0 dc 0 ac 1
VRG6 RG6 0 dc 0 ac 1
VRD2 RD2 0 dc 0 ac 1
VRD4 RD4 0 dc 0 ac 1
VRD6 RD6 0 dc 0 ac 1
VRGB RGB 0 dc 0
VRCAS RCAS 0 dc 0
XW RG2 RG4 RG6 RD2 RD4 RD6 RG2 RG4 RG6 RD2 RD4 RD6 RGB RCAS RCAS RCAS RCAS 0 0 0 0 0 0 0 0 verda_wires

.control
set num_threads=1
let target = 4.8e-3
let low = 0.3
let high = 1.4
let step = 0
while step < 40
  let mid = (low + high) / 2
  alter vg dc = $&mid
  op
  let id = -i(vd)
  if id > target
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
alter vg dc = $&mid
op
let id_ma = -i(vd) * 1e3
echo "id_ma = $&id_ma"

* cell gate with the drain held, then the drain with the gate held
alter vd ac = 0
ac lin 1 1g 1g
let w = 2 * pi * 1e9
let cell_g_pf = imag(-i(vg)) / w * 1e12
let tg2_pf = imag(-i(vg2)) / w * 1e12
let tg4_pf = imag(-i(vg4)) / w * 1e12
let tg6_pf = imag(-i(vg6)) / w * 1e12
let td2_pf = imag(-i(vd2)) / w * 1e12
let td4_pf = imag(-i(vd4)) / w * 1e12
let td6_pf = imag(-i(vd6)) / w * 1e12
echo "cell_g_pf = $&cell_g_pf"
echo "tg2_pf = $&tg2_pf"
echo "tg4_pf = $&tg4_pf"
echo "tg6_pf = $&tg6_pf"
echo "td2_pf = $&td2_pf"
echo "td4_pf = $&td4_pf"
echo "td6_pf = $&td6_pf"
alter vd ac = 1
alter vg ac = 0
ac lin 1 1g 1g
let cell_d_pf = imag(-i(vd)) / (2 * pi * 1e9) * 1e12
echo "cell_d_pf = $&cell_d_pf"

* routes
let rg2_pf = imag(-i(vrg2)) / (2 * pi * 1e9) * 1e12
echo "rg2_pf = $&rg2_pf"
let rg4_pf = imag(-i(vrg4)) / (2 * pi * 1e9) * 1e12
echo "rg4_pf = $&rg4_pf"
let rg6_pf = imag(-i(vrg6)) / (2 * pi * 1e9) * 1e12
echo "rg6_pf = $&rg6_pf"
let rd2_pf = imag(-i(vrd2)) / (2 * pi * 1e9) * 1e12
echo "rd2_pf = $&rd2_pf"
let rd4_pf = imag(-i(vrd4)) / (2 * pi * 1e9) * 1e12
echo "rd4_pf = $&rd4_pf"
let rd6_pf = imag(-i(vrd6)) / (2 * pi * 1e9) * 1e12
echo "rd6_pf = $&rd6_pf"
.endc
.end
