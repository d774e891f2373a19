# Verda

Verda is a three-stage CMOS distributed amplifier hard macro on SKY130: the burst-mode post-amplifier
after the transimpedance stage of an optical-link receiver. It gives at least 7 dB to 3 GHz. Its gate
and drain lines are identical seventh-order, 0.1 dB Chebyshev low-pass ladders (4 GHz, 50 ohm) instead
of constant-k sections, so the stop band falls fast; it powers down between bursts and wakes in under
100 ns, raising READY once every cell current has settled.

## Block diagram

```
            VDD ──┬───────────────┬──────────────────────────────┐
                  │ R_TD 50+shelf │                              │ L_FEED 2.2u, 2 ohm (off-core)
   drain line:  [term]─L1─D2──L3──D4──L5──D6──L7──────────────────┴── OUT (50 ohm, 1 nF coupling)
                         │        │        │
                        gc1      gc2      gc3      gain cells: cascode nfet_01v8 (48 x 5 um / 0.15 um),
                         │        │        │       cascode gate damped by 62 ohm and 0.52 pF
   gate line:  IN ──L1──G2──L3──G4──L5──G6──L7──[R_TG 49]── VGB
   (110..150 pF coupling)                                   │
   IREF ──► [verda_bias: replica, VCAS stack, PD switches,  ├── VGB  (C_GB 153 pF)
             VCAS kick, gate-bias drive] ▲ PDA ▲ KICK ▲ KICKR └── VCAS (C_CAS 10 pF, routed to each cell)
   CLK, PD, RST_N ─► [verda_seq, sky130_fd_sc_hd cells] ──► READY
```
Coils: L1 = L7 = 2.35 nH, L3 = L5 = 4.17 nH, Q of 8 at 3 GHz, lumped models outside the drawn core.
Each shunt node (1.132, 1.252, 1.132 pF) is the cell's own extracted capacitance plus a cap_mim_m3_1
trim plus its route in the drawn core; the trims are sized on the extracted cells.
R_TG and R_TD are res_generic_po. R_TD reaches VDD through a shelf of 12.9 ohm bypassed by 10.9 pF of
MIM, which holds the gain below a few hundred MHz level with the 1 GHz value over the resistor corners.

## Ports

| pin | dir | function |
|---|---|---|
| IN | in | 50 ohm; DC set inside to VGB. The previous stage AC-couples through 110 to 150 pF (benches: 136 pF), and its output DC may step by at most 50 mV at PD's release |
| OUT | out | 50 ohm; DC near VDD through the off-core 2.2 uH feed coil (2 ohm); the next stage AC-couples (benches: 1 nF) |
| IREF | in | 100 uA sunk through the gate-bias replica; stays on in power-down; pin 0.89 V at ss_cold |
| CLK | in | 200 MHz; may run in power-down; stopped inside at one kit gate |
| PD | in | 1 = power down, asynchronous |
| RST_N | in | chip reset, asynchronous, active low; its release starts a 415 ns cold start |
| READY | out | 1 once every cell current is within 2% of its final (DC) value, 83 to 89 ns after PD's release |
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |

## Results

From CI's whole `signoff run signoff/verda.toml` of revision a4fba28 (`.ci/run` in a clean clone beside
the lock, which ended SIGNOFF OPEN with every failure listed in `signoff/pending`). The specification's
S-parameter rows are measured through the test set's 10 uF DC blocks at both ports; the own S11 rows
through the input coupling at each end of its range and the 1 nF output coupling, built from whole MIM
units at the corner. Every drawn block (the gain cells,
the bias, the terminations, the trims and the decoupling) is extracted from its Magic layout
(capacitance only, fingers merged), and the sequencer is its synthesised kit-cell netlist as
transistors; signoff labels such a mixed netlist "schematic". The coils are models, and the routes
between blocks are those of the drawn core (extracted C, with R, VSS network and VCAS inductance from
the drawn metal). "tt" is 1.8 V, 27 C; the worst is over tt, ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C).

| row | limit | tt | worst of four corners | bench | status |
|---|---|---|---|---|---|
| s21_1g: S21 at 1 GHz | >= 7 dB | 11.38 dB | 9.68 dB (ff_hot) | sp | met |
| bw_3db: -3 dB bandwidth vs 1 GHz | >= 3 GHz | 4.29 GHz | 4.07 GHz (ss_hot) | sp | met |
| stopband_8g: S21(1 GHz) - S21(8 GHz) | >= 20 dB | 60.2 dB | 56.2 dB (ff_hot) | sp | met |
| s11_band: worst return loss 0.1 to 2.5 GHz, DC blocks | >= 10 dB | 13.59 dB | 11.54 dB (ss_hot) | sp | met |
| stability: mu, 0.1 to 20 GHz | >= 1 | 1.0075 | 1.0074 (ss_hot) | sp | met |
| drive_stability: the gate-bias drive's phase margin, 110 to 150 pF | >= 45 deg | 70.8 deg | 52.7 deg (ss_cold) | loop | met |
| ready_after_settle: READY minus last cell outside 2% of DC | >= 0 ns | 13.7 ns | 7.1 ns (ss_cold) | wake | met |
| ready_time: READY after PD release | <= 100 ns | 88.3 ns | 88.9 ns (ss_cold) | wake | met |
| power_active (tt only) | <= 55 mW | 26.7 mW | | pwr | met |
| idd_powered_down (ff_hot only) | <= 5 uA | | 0.203 uA (ff_hot) | pd | met |
| function_typical: 1 GHz tone after READY (tt) | >= 7 dB | 11.32 dB | | burst | met |
| function: the same at every corner | >= 7 dB | 11.32 dB | 9.65 dB (ff_hot) | burst | met |
| s21_1g_mismatch: 30 samples at tt | >= 7 dB | worst sample 10.73 dB | | sp | met |
| ready_mismatch: 20 samples at tt | >= 0 ns | worst sample -110.7 ns, 6 of 20 under 0 | | wake | missed (listed) |
| model_agreement: model against transistors, S21 at 1 GHz | <= 0.5 dB | 0.115 dB | 0.166 dB (ff_hot) | model | met |
| logic_bench, logic_reset: failed checks, unknown outputs | 0, 0 | 0, 0 | | seq | met |
| logic_routed: routed DRC and antenna violations | 0 | 0 | | flow | met |
| logic_slack_slow, logic_slack_fast (5% derate, clock gate's enable included) | >= 0 ns | 0.096, 0.239 ns | | flow | met |
| noise_figure at 1 GHz (stretch) | <= 7 dB | 4.88 dB | 5.86 dB (ff_hot) | noise | met |
| group_delay_spread, 0.1 to 3 GHz (stretch) | <= 100 ps | 177 ps | 202 ps (ff_hot) | model | missed (listed) |
| own: ready_after_settle_cold, cold start and three wakes | >= 0 ns | 17.0 ns | 7.3 ns (ff_hot) | wakecold | met |
| own: ready_time_cold | <= 100 ns | 85.7 ns | 86.1 ns (ss_cold) | wakecold | met |
| own: ready_after_dc_step, 50 mV input step up and down, after 40 ns and long sleeps and 2 ns pulses | >= 0 ns | 13.7 ns | 7.1 ns (ss_cold) | wake | met |
| own: lf_flatness, 10 MHz to 3 GHz | <= 1.5 dB | 0.73 dB | 1.22 dB (ss_hot) | lf | met |
| own: s11_band_cin_low, s11_band_cin_high: the same as s11_band through 110 and 150 pF | >= 10 dB | 11.41, 12.04 dB | 10.08, 10.52 dB (ss_hot) | sp | met |
| own: vcas_stability, least Re(Z) at each VCAS pin | >= 0 ohm | 7.65 ohm | 7.65 ohm (tt) | vcas | met |
| own: ladder_nodes, ladder_lines_equal (tt) | <= 3%, <= 1% | 1.30%, 0.85% | | nodes | met |
| own: vgb_still_on_wake, vgb_still_on_wake_cold | <= 0.5 mV | 2.39, 2.01 mV | 3.17 (ss_hot), 7.07 mV (ff_hot) | wake, wakecold | out of reach (listed) |

Every wake is judged against each cell's DC current at the awake operating point of the same netlist
and mismatch sample. The earlier "met" of ready_after_settle and ready_mismatch (17.3 and 15.7 ns at tt)
came from currents taken a few tens of ns after the previous READY, which was not a final value. Under the
DC reference the old circuit missed the READY rule by 17.9 to 29.0 ns at every corner (doc/design-notes.md),
because the gate-bias drive's own 7 mA lifted the replica's ground. The drive now returns on its own
ground pin, VSSO, and its loop has been compensated for the locked drive_stability row (a sixth of its
output mirrors while its output switch is open, a 180 ohm zero). The wake is split in two benches for
CI's budget: wake starts from the verified awake operating point and holds the two input steps and the
2 ns PD pulse, then wakes twice from the powered-down operating point, a sleep long enough for every
floating node to leak to its rest, and twice after a 2 ns PD pulse, each with the step up and down, at
the four corners and in the 20 mismatch samples; wakecold ramps the supplies and runs the cold start, the releases either side of the
synchroniser's edge and PD during KICK, with 0.5 us of quiet after its last READY, at the four corners
with rows of its own. A wake after a long sleep needed two changes to the drive: a 100 kohm resistor
(RVH) holds its output at VGB between drives, and a faster enable path with a shorter pre-settle closes
its output switch 9 to 20 ns after the release instead of 14 to 33 ns (doc/design-notes.md). A short PD
pulse needed a change to the sequencer: PDA now stays high until the synchroniser's second edge after
the release, so the bias sleeps through every pulse that restarts the wake, and READY comes one cycle
later.

What is still open: the drive's offset under mismatch. It hands VGB over at the IREF pin plus its own
offset, which the replica takes back only over 0.5 to 1 us, so 6 of the 20 mismatch samples at tt miss the
READY rule (worst -110.7 ns, sample 20, after a long sleep with the input step up). Three recorded
attempts have not mended it: larger devices reach 0.6 mV of sigma at the loop's expense, and an offset
stored on a capacitor at the OTA's input takes the mismatch part out but adds a systematic 2 mV, because
the OTA's offset differs between its pre-settle and its closed loop (doc/design-notes.md). VGB's excursion in a
quiet wake, the project's 0.5 mV row, is marked out of reach after four recorded attempts and stays
printed as unmet.

Each drawn block also passes its own configuration (SIGNOFF PASS: zero DRC errors, LVS match, its own
rows, and for the bias and the gate-line trim a planted fault caught): verda_gc, verda_bias, verda_decap,
verda_term_g, verda_term_d, verda_trim_g and verda_trim_d. The core, verda_core, passes the same checks
whenever Magic finishes its flattened DRC; in CI's runs of 1900505, 75410c5 and a4fba28 Magic crashed there (listed as
verda_core:drc) and `make core-drc` stood in with no error. The leaf cells cover
0.59 mm2 (the bias 0.398, the decoupling 0.170, the rest 0.018 with three gain cells and R_TD's shelf).
The core's top level (mag/verda_core.tcl, 1949 x 435 um) joins them and passes its own configuration
(DRC, LVS, and its nodes within 3% of the ladder values); the macro's benches take its routes from
spice/verda_wires.spice, which holds each route's extracted C with its R by squares and, for VCAS, its
inductance. The four planted faults are caught: the coil loss written for 1 GHz by model_agreement, KICK
one cycle short by logic_bench, the VCAS diode with one finger by the bias block's vcas row, and a trim
drawn at another node's size by LVS.

Outside CI: `make awake-range` (awake at all 27 points of process, supply and temperature, S21 at least
9.27 dB, revision 33a65b2) and the wake, wakecold and loop benches at the specification's crossings,
recorded in doc/design_review.rst and signoff/pending. One crossing misses, listed: the wake with the
input step up at ff, 1.98 V, 85 C with res and cap high (-2.94 ns after a 2 ns PD pulse, -2.64 ns after
a long sleep and -0.20 ns after a 40 ns sleep, on the held PDA). The loop at ss, 1.62 V, -40 C with res
and cap low, which had 44.7 degrees with 100 pF of input coupling, keeps 45.6 degrees from 110 pF, and
the return loss through 110 pF is 10.10 dB or more at the crossings (sp and loop benches by `signoff sim`
on the present range). `make mismatch-corners` was last run on revision 4f607fa, before the drive's
long-sleep changes and the held PDA (the wake then missed in 5 of 20 samples at ss_cold and 4 of 20 at
ff_hot), and `make crossings` for the other blocks on 33a65b2.

CI time: `.ci/run` in a clean clone of a4fba28 took 26.1 minutes on 8 cores (`make test` 1563 s). The
drawn blocks' runs go in a second lane beside the macro's. The transient benches of the whole macro use
ngspice's KLU solver, which gives the same figures a third faster. The bench runs added up to 179
minutes of simulation (`python3 tools/run_minutes.py build/signoff`, which CI prints): wake 112.7 for its
24 runs of seven wakes each, wakecold 18.7, burst 18.3, sp 9.8 for its 34 runs, pd 6.6, loop 5.1 and
every other bench under 2. The shell's own count for the whole `.ci/run` was 181 CPU-minutes, DRC, LVS
and extraction included, just over the 180 that a 2-core machine allows (listed as ci_cpu_budget). The
same work took 158 and 167 CPU-minutes in the runs of 1900505 and 75410c5, so the count follows the
host. In all three runs Magic crashed in the core's flattened DRC, so the core's configuration ended
SIGNOFF OPEN on its listed tool row (`make core-drc`, in the same runs, found no error); every other
drawn block ended SIGNOFF PASS and the macro SIGNOFF OPEN. The figures of the three runs are the same.

The noise bench is a command bench (verda.noise_bench): ngspice's noise analysis solves its own operating
point, which from the typical awake nodeset fell to gmin stepping and a powered-down sequencer at the slow
corners, so the bench first finds the operating point at the corner and starts the noise run from it; the
post checks the noise run's gain against an .ac run (doc/design-notes.md).

`signoff run signoff/verda.toml --release` was not run on this revision: rows without three recorded
attempts (ready_mismatch among them) are still open, so it cannot pass. On revision ad01a97 it ended
SIGNOFF FAIL on vgb_still_on_wake alone.

The output's baseline is still moving when READY rises: the cells' current step at wake flows through
R_TD, its shelf and the output coupling until the 2.2 uH feed coil takes it, so NRZ data right after READY
sees a baseline drift of 82 to 123 mV against a data swing of 33 to 49 mV (nrz bench on revision 33a65b2,
doc/datasheet.md). This is listed as open.

![S-parameters at tt](doc/img/s_parameters.png)

S-parameters at tt from the sp bench through the DC blocks, extracted blocks (run `build/datasheet/sp_tt`
of `make datasheet-plots` on revision 33a65b2); more in doc/datasheet.md.

## Commands

- `make typical`: the main job. It builds every netlist and layout and runs every bench once at the
  typical corner on the whole amplifier (drawn blocks extracted, sequencer as transistors).
- `make test`: the tests. Measurement unit tests (pytest), the sequencer's Icarus bench on the RTL and
  the gate-level netlist, the whole sign-off run `signoff run signoff/verda.toml` and, beside it, each
  drawn block's own configuration. CI (`.ci/run`) runs this from a clean clone and prints its time and
  `signoff/pending`.

Runs too long for CI are make targets whose results are recorded in doc/design_review.rst:
`make mismatch-corners`, `make crossings`, `make awake-range` and `make zvdd`. `make model-records`
writes the model's Touchstone files and group delay at every corner, and `make datasheet-plots` runs the
datasheet's benches (the NRZ bench among them) and draws its plots.

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). It runs the benches
at every corner and with fixed-seed mismatch, checks the drawn blocks (DRC, LVS, extraction) and judges
every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
listed in `signoff/pending`. Today the macro's run ends SIGNOFF OPEN. The project also needs ngspice 45,
xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
$FLOW_HOME, Python 3 with numpy, scipy, scikit-rf and pytest, and the sky130A kit under $PDK_ROOT. The
plot generators in tools/ also need matplotlib and KLayout's Python module.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: verda_gc, verda_bias, verda_decap, verda_term_g, verda_term_d, verda_trim_g, verda_trim_d |
| mag/ | one Magic Tcl script per drawn cell (the leaf cells, with the kit's device generators, and the core) |
| spice/ | hand-written SPICE above the leaves: coil model, gate and drain lines, the core, its routes, top `verda` |
| rtl/, syn/, mk/ | the wake-up sequencer in SystemVerilog, its Yosys script, the make parts (sequencer, layout, merged netlists) |
| benches/ | ngspice decks of the macro and of each drawn block, and the bench environment |
| verda/ | Python: the benches' measurements and post-processing, the model and its bench |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, the script the flow bench runs |
| tools/ | generators: awake nodesets, merged extracted netlists, plots |
| tests/ | unit tests, the sequencer's Icarus bench, block benches and crossings (tests/cases), planted faults |
| signoff/ | sign-off configurations (the macro's and one per drawn block), the locked limits, the pending list |
| doc/ | datasheet, design notes, review table, plots, the records of each attempt at a row marked out of reach (doc/attempts/) |
