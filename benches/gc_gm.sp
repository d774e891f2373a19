* gc_gm: the gain cell's transconductance at its 4.8 mA bias
* VCAS sits at its awake value at tt, and D 0.15 V below VDD, as the drain line holds it when awake.
* The gate voltage is found by bisection on the drain current, so every corner is judged at 4.8 mA.
.param vcas_awake=1.285 vd_awake={vdd - 0.15}

VG G 0 dc 0.8 ac 1
VC VCAS 0 dc {vcas_awake}
VD D 0 dc {vd_awake}
XDUT G D VCAS 0 verda_gc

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
let id = -i(vd)
let id_ma = id * 1e3
let vg_v = v(g)
echo "id_ma = $&id_ma"
echo "vg_v = $&vg_v"
ac lin 1 10meg 10meg
let gm = mag(i(vd))
let gm_ms = gm * 1e3
echo "gm_ms = $&gm_ms"
.endc
.end
