* seq_tran: the synthesised sequencer as transistors (kit cell SPICE, tt models,
* 1.8 V, 27 C). RST_N is released with PD = 0: the cold start runs (KICKR for
* N_CR = 30 cycles, N_CS = 170 settle cycles), then the wake (KICK for N_K = 4
* cycles, READY N_S = 10 cycles later), then the gated clock must stay still.
* Prints the CLK edge (counted from the edge before the RST_N release) at which
* each output moved, t_ready_ns from the RST_N release (50 % to 50 %), and
* "seq_tran: PASS" or "seq_tran: FAIL ...". Run by tests/cases/run_seq_tran.sh
* (make seq-tran); paths are relative to this file; build/seq holds links to
* the kit.
*
* Simulated time is 1.135 us: the cold start alone is N_CR + N_CS = 200 cycles
* (1 us) at 200 MHz, so the first READY cannot come earlier. Run time with
* KLU and a 100 ps step ceiling: about 3 minutes on one core.

.lib ../../build/seq/kit_models/sky130.lib.spice tt
.include ../../build/seq/kit_cells.spice
.include ../../build/seq/verda_seq.spice
.temp 27

* ---- test environment: ideal sources outside the macro, 100 ps edges, 50 ohm
* source impedance on each input, 20 fF on each output (stand-in for its wiring
* and the analog switch gates it drives).
vvpwr vpwr 0 pwl(0 0 5n 1.8)
vvgnd vgnd 0 0
* CLK: rising edges (50 %) at 10.05 ns + k * 5 ns
vclk clk_s 0 pulse(0 1.8 10n 100p 100p 2.4n 5n)
rclk clk_s clk 50
* RST_N low from power-up, released 1.3 ns after the CLK edge at 20.05 ns
vrst rst_s 0 pwl(0 0 21.3n 0 21.4n 1.8)
rrst rst_s rst_n 50
vpd pd_s 0 0
rpd pd_s pd 50

x1 clk pd rst_n ready kick kickr pda vpwr vgnd verda_seq

cready ready 0 20f
ckick kick 0 20f
ckickr kickr 0 20f
cpda pda 0 20f

.save v(rst_n) v(ready) v(kick) v(kickr) v(x1.gclk)

.control
set num_threads=1
* KLU: about 25 % faster than Sparse here; this deck runs no .noise.
option klu
* Operating point by Newton, gmin and source stepping only: a step size of 0
* deselects the transient fallback, so a failed operating point fails the run
* (ngspice 45 takes optran's six arguments only).
optran 1 1 1 0 0 0
tran 100p 1135n

* CLK edge before the release, and the period
let t0 = 20.05e-9
let tp = 5e-9

* Sentinels: a failed meas keeps the old value, so each figure starts at -1.
let t_rst = -1
let kickr_r = -1
let kickr_f = -1
let kick_r = -1
let kick_f = -1
let ready_r = -1
let g_last = -1
let g_max = -1
meas tran t_rst when v(rst_n)=0.9 rise=1
meas tran kickr_r when v(kickr)=0.9 rise=1
meas tran kickr_f when v(kickr)=0.9 fall=1
meas tran kick_r when v(kick)=0.9 rise=1
meas tran kick_f when v(kick)=0.9 fall=1
meas tran ready_r when v(ready)=0.9 rise=1
meas tran g_last when v(x1.gclk)=0.9 rise=last
meas tran g_max max v(x1.gclk) from=1108n to=1135n

* Edge numbers: an output that moves d after edge k (0 < d < one period) gives k.
let n_kickr_r = floor((kickr_r - t0) / tp)
let n_kickr_f = floor((kickr_f - t0) / tp)
let n_kick_r = floor((kick_r - t0) / tp)
let n_kick_f = floor((kick_f - t0) / tp)
let n_ready_r = floor((ready_r - t0) / tp)
let n_g_last = floor((g_last - t0) / tp)
let t_ready_ns = (ready_r - t_rst) * 1e9
let d_ready_ns = (ready_r - t0 - n_ready_r * tp) * 1e9
echo "edges after the release: KICKR $&n_kickr_r to $&n_kickr_f (expected 3 to 33)"
echo "                         KICK $&n_kick_r to $&n_kick_f (expected 203 to 207)"
echo "                         READY $&n_ready_r (expected 217), clock-to-READY $&d_ready_ns ns"
echo "                         last gated clock rise at edge $&n_g_last (expected 217)"
echo "gated clock peak from 1108 ns: $&g_max V"
echo "t_ready_ns = $&t_ready_ns"

let fail = 0
if t_rst < 0 | kickr_r < 0 | kickr_f < 0 | kick_r < 0 | kick_f < 0 | ready_r < 0 | g_last < 0 | g_max < 0
  echo "seq_tran: FAIL a measurement did not complete"
  let fail = 1
end
if n_kickr_r <> 3 | n_kickr_f <> 33
  echo "seq_tran: FAIL KICKR edges"
  let fail = 1
end
if n_kick_r <> 203 | n_kick_f <> 207
  echo "seq_tran: FAIL KICK edges"
  let fail = 1
end
if n_ready_r <> 217
  echo "seq_tran: FAIL READY edge"
  let fail = 1
end
if n_g_last <> 217 | g_max > 0.18
  echo "seq_tran: FAIL gated clock still running after READY"
  let fail = 1
end
if fail = 0
  echo "seq_tran: PASS"
end
quit
.endc

.end
