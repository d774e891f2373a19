* core_nodes: the drawn core's shunt nodes to VSS at 1 GHz, and the series R of its VCAS routes
* The core is awake as at the macro's operating point: IREF 100 uA, PDA, KICK and KICKR low, every gate at
* VGB (its source sits on GT, which R_TG holds at VGB) and every drain 0.15 V below VDD.
.param vd_awake={vdd - 0.15}

VSUP VDD 0 dc {vdd}
IIN VDD IREF dc 100u
VPDA PDA 0 0
VKICK KICK 0 0
VKICKR KICKR 0 0
XCORE G2 G4 G6 GT D2 D4 D6 DT IREF PDA KICK KICKR VDD 0 verda_core

* Node sources, one driven at a time; GT is held as AC ground so the gate sources see ground too
CGT GT 0 1u
VG2 G2 GT dc 0 ac 0
VG4 G4 GT dc 0 ac 0
VG6 G6 GT dc 0 ac 0
VD2 D2 0 dc {vd_awake} ac 0
VD4 D4 0 dc {vd_awake} ac 0
VD6 D6 0 dc {vd_awake} ac 0
VDT DT 0 dc {vd_awake}

* Test currents into the cascode gates of the end cells, behind RG
IT1 0 xcore.xgc1.vg2 dc 0
IT3 0 xcore.xgc3.vg2 dc 0

* A kit resistor the size of the cell's RG, to tell a netlist with wire resistance from one without
VRG RGA 0 dc 0.1
XRG RGA 0 sky130_fd_pr__res_generic_po W=2 L=2

.control
set num_threads=1
op
let vgb_v = v(xcore.vgb)
let vcas_v = v(xcore.vcas)
let id1_ma = -i(vd2) * 1e3
let id2_ma = -i(vd4) * 1e3
let id3_ma = -i(vd6) * 1e3
echo "vgb_v = $&vgb_v"
echo "vcas_v = $&vcas_v"
echo "id1_ma = $&id1_ma"
echo "id2_ma = $&id2_ma"
echo "id3_ma = $&id3_ma"
let rg_ohm = 0.1 / -i(vrg)
echo "rg_ohm = $&rg_ohm"
let low_ma = id1_ma
if id2_ma < low_ma
  let low_ma = id2_ma
end
if id3_ma < low_ma
  let low_ma = id3_ma
end
* Each analysis opens a new plot, so what the loops need is kept in variables.
set rg = "$&rg_ohm"
set low = "$&low_ma"

* VCAS routes, from each cell's VCAS pin to VCAS at the bias, with 100 uA into cell 1's cascode gate and
* then into cell 3's. An idle cell's gate node sits at its pin, so cells 2 and 3 read their routes while
* cell 1 is fed. Cell 1's own reading also holds the drop inside the cell, which cell 3's gives, since
* the three cells are one drawing. A netlist without wire resistance prints no route figures.
alter it1 dc = 100e-6
op
let fed = (v(xcore.xgc1.vg2) - v(xcore.vcas)) / 100e-6
let idle2 = (v(xcore.xgc2.vg2) - v(xcore.vcas)) / 100e-6
let idle3 = (v(xcore.xgc3.vg2) - v(xcore.vcas)) / 100e-6
set fed1 = "$&fed"
set route2 = "$&idle2"
set route3 = "$&idle3"
alter it1 dc = 0
alter it3 dc = 100e-6
op
let inside = (v(xcore.xgc3.vg2) - v(xcore.vcas)) / 100e-6 - $route3
if inside < $rg + 1
  echo "core_nodes: no wire resistance in this netlist, no VCAS route figures"
else
  let route1 = $fed1 - inside
  echo "vcas_r1_ohm = $&route1"
  echo "vcas_r2_ohm = $route2"
  echo "vcas_r3_ohm = $route3"
end
alter it3 dc = 0

* Shunt nodes, each driven alone with the others held
* They are judged only with every cell on, since an off cell has a smaller gate and drain.
if $low < 3
  echo "core_nodes: a cell is off (lowest current $low mA), no node figures"
else
  set ladder = ( 1.132 1.252 1.132 1.132 1.252 1.132 )
  set worst = 0
  set index = 1
  foreach node g2 g4 g6 d2 d4 d6
    alter v$node ac = 1
    ac lin 1 1g 1g
    let c = imag(-i(v$node)) / (2 * pi * 1e9) * 1e12
    echo "{$node}_pf = $&c"
    let err = abs(c / $ladder[$index] - 1) * 100
    if err > $worst
      set worst = "$&err"
    end
    let next = $index + 1
    set index = "$&next"
    alter v$node ac = 0
  end
  echo "node_err_pct = $worst"
end
.endc
.end
