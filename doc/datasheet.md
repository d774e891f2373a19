# Verda datasheet

Verda is a three-stage CMOS distributed amplifier hard macro on SKY130, the burst-mode post-amplifier
after an optical receiver's transimpedance stage. It gives at least 7 dB to 3 GHz. Its gate and drain
lines are identical seventh-order 0.1 dB Chebyshev low-pass ladders (4 GHz, 50 ohm), so the stop band
falls fast. It powers down between bursts, wakes in under 100 ns and raises READY once every gain cell
has settled.

The figures below come from the sign-off benches in ngspice. Every drawn block (the gain cells, the
bias, the terminations, the trims and the decoupling) is extracted from its Magic layout with
capacitance only and parallel fingers merged, the sequencer is its synthesised kit-cell netlist as
transistors, and the coils are models. The routes between blocks are those of the drawn core: extracted C, with R by squares and VCAS's inductance. signoff labels such
a mixed netlist "schematic". Each figure names its bench. The table figures are those of CI's run of
revision a4fba28 (`signoff run signoff/verda.toml`). The wake and loop plots and the layout come from
`signoff sim` runs and the drawn core of the same circuit; the other plots come from `make datasheet-plots` on revision 33a65b2, before the
gate-bias drive changed, and were not redrawn (the small-signal figures moved by 0.01 dB or less).

## Block diagram

```
   IN ──[gate ladder: L1 G2 L3 G4 L5 G6 L7]──R_TG── VGB ◄── gate-bias replica and drive ◄── IREF
               │        │        │
              gc1      gc2      gc3        cascode nfet_01v8 cells, 4.8 mA each
               │        │        │
   VDD ─shelf─R_TD─[drain ladder: L1 D2 L3 D4 L5 D6 L7]── OUT ◄── feed coil 2.2 uH ── VDD
   CLK, PD, RST_N ──► sequencer ──► KICK, KICKR, PDA to the bias; READY out
```

## Ports

| pin | dir | function |
|---|---|---|
| IN | in | 50 ohm; DC set inside to VGB |
| OUT | out | 50 ohm; DC near VDD through the off-core feed coil |
| IREF | in | 100 uA sunk to VSS through the replica; on in power-down; 0.89 V at ss_cold |
| CLK | in | 200 MHz CMOS; may run in power-down |
| PD | in | 1 = power down, asynchronous |
| RST_N | in | chip reset, asynchronous, active low; its release starts a 415 ns cold start |
| READY | out | 1 once every cell current is within 2% of its final (DC) value; falls one gate delay after PD |
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |

What the macro asks of the system:

| item | value |
|---|---|
| input coupling | 110 to 150 pF (the other benches use 136 pF of MIM, 121 to 152 pF over the cap corners) |
| DC step of the previous stage at PD's release | at most 50 mV |
| output coupling | 1 nF (benches) into 50 ohm |
| feed coil | 2.2 uH with 2 ohm, off-core, from VDD to OUT |
| coils of the ladders | 2.35, 4.17, 4.17, 2.35 nH on each line, Q of 8 at 3 GHz, off-core |
| reference | 100 uA into IREF from a source with 0.2 V of headroom over the pin |

## Operation

Each gain cell is a cascode of two nfet_01v8 devices of 48 fingers (5 um x 0.15 um). The cells carry 48
times the replica's current, 4.8 mA, because the replica is one such finger under a native cascode and
its gate is VGB. VGB reaches the cells' gates through the gate line's far-end termination, so the gate
line's DC is the bias.

In power-down the cascode gates (VCAS) are pulled to VSS and every branch from VDD is off, while IREF
keeps the replica and VGB alive. The sequencer's clock stops at one kit AND gate ahead of every flop.

PD resets the sequencer's wake path at once, and a three-flop reset synchroniser releases it. PDA, the
bias's power-down input, rises with PD and falls only at the synchroniser's second edge after the
release, 2.5 to 10 ns after PD. Every PD pulse that the sequencer acts on therefore takes the bias
through a sleep of at least half a clock period, and the bias always wakes two cycles before KICK. PDA
is also high while RST_N is low. At the third edge the sequencer starts KICK for 10 clock cycles. KICK
boosts the VCAS stack, and the bias's gate-bias drive, an OTA with its target at the isolated IREF pin,
holds VGB at low impedance from shortly after PDA's fall until shortly after KICK falls. This absorbs a
DC step of the previous stage behind the input coupling. READY rises 4 cycles after KICK falls, 83 to
89 ns after the release, and the sequencer then stops its own clock. After RST_N the cold start runs KICKR for 30 cycles and
settles for 50 more; PD never clears it, and a release during it wakes at its end.

The drive first settles on its own 58 pF (CVD, behind 180 ohm) with a sixth of its output mirrors
powered, then its output switch joins it to VGB and the rest of the mirrors switch in. The OTA is on
3.5 ns (ff_hot) to 6.7 ns (ss_cold) after PDA's fall and the switch closes 9 to 20 ns after it. Between
drives a 100 kohm resistor (RVH) holds the drive's output at VGB, so a wake after a sleep of any length
starts the drive from the same place. Its NMOS
sources return on a ground pin of their own (VSSO), which the core routes apart from the replica's
ground, so the drive's 7 mA no longer lifts its own target. A wake is judged against each cell's DC
current at the awake operating point of the same netlist and mismatch sample.

![Wake at tt](img/wake.png)

The wake bench at tt (`signoff sim signoff/verda.toml wake --corner tt`, extracted blocks): three wakes
from the awake operating point, the first with the input's DC 50 mV up, the second after a 2 ns PD
pulse, the third with the DC back down. The same bench then wakes twice from the powered-down operating
point, a sleep long enough for every floating node to leak to its rest, and twice from the awake
operating point after a 2 ns PD pulse released in CLK high, each with the step up and down (not
drawn). The wakecold bench holds the cold start and the other wakes.

## Input coupling

The input return loss at 0.1 GHz is set by the gate coils' fixed 30.7 ohm and R_TG in series with the
reactance of C_GB and of the input coupling. It is lowest at ss_hot, where R_TG is highest, and it falls
as the coupling shrinks. At ss_hot it holds 10 dB only from between 104 and 108 pF (9.95 dB at 100 pF),
so the range starts at 110 pF. The sp bench measures the macro three ways: through the test set's 10 uF
DC blocks, and through the least whole 30 x 30 um MIM units that reach 110 pF and 150 pF at the
corner's MIM, with the 1 nF output coupling. The worst return loss from 0.1 to 2.5 GHz lies at 0.1 GHz except at ff_hot
through the DC blocks and 150 pF, where it lies near 0.94 GHz:

| corner | DC blocks | 110 pF | 150 pF | S21 at 1 GHz through 110 pF |
|---|---|---|---|---|
| tt | 13.59 dB | 11.41 dB (61 units) | 12.04 dB (83 units) | 11.37 dB |
| ss_cold | 12.66 dB | 10.84 dB (54 units) | 11.38 dB (74 units) | 12.15 dB |
| ss_hot | 11.54 dB | 10.08 dB (54 units) | 10.52 dB (74 units) | 10.79 dB |
| ff_hot | 12.46 dB | 11.88 dB (69 units) | 12.39 dB (94 units) | 9.68 dB |

Through either coupling S21 at 1 GHz moves by 0.02 dB or less, the bandwidth by 0.002 GHz, the stop band by
0.03 dB and mu not in its fourth decimal (`signoff sim signoff/verda.toml sp`, extracted blocks). At the four
crossings the return loss through 110 pF is 10.10 dB or more (ff, 1.98 V, 85 C with res and cap high).
The wake, wakecold, burst, noise and lf benches run through the 75 units alone.

## Gate-bias drive loop

The drive is a feedback amplifier that acts on every wake. The loop bench breaks it at the feedback
side of the OTA's input pair (MIF's gate) with a Tian probe, holds the drive on in the awake macro, and
sweeps both switch states over input couplings of 110 pF to 150 pF. Its phase margin is the worst of
those cases:

| corner | phase margin | gain margin | crossover | worst case |
|---|---|---|---|---|
| tt | 70.8 deg | 15.3 dB | 35.5 MHz | switch closed, 110 pF |
| ss_cold | 52.7 deg | 24.8 dB | 16.2 MHz | switch closed, 110 pF |
| ss_hot | 64.9 deg | 19.1 dB | 22.0 MHz | switch closed, 110 pF |
| ff_hot | 76.8 deg | 16.5 dB | 33.4 MHz | switch closed, 110 pF |

With the switch open the margin is 85 to 110 degrees, crossing at 41 to 83 MHz. The margin grows with
the coupling. On the drive before its loop was mended, the closed loop at ss_cold fell under 45 degrees
below about 90 pF (31.8 degrees at 10 pF). Couplings under 110 pF were not run on the present drive.

![Loop gain at tt](img/loop_gain.png)

Loop gain of the drive at tt in both switch states (`signoff sim signoff/verda.toml loop --corner tt`,
extracted blocks).

## Output after a wake

READY certifies the cell currents, not the output's baseline. At wake the cells' 14.4 mA step flows
through R_TD, its shelf and the 1 nF output coupling until the 2.2 uH feed coil takes it over (an L/R of about
90 ns, ringing near 3 MHz with the coupling). The output therefore starts some 290 mV low at tt and is
still moving when READY rises. The nrz bench sends PRBS7 data at 2.5 Gb/s (+-10 mV from 50 ohm) from
READY on and reads the output at the bit centres (runs `build/datasheet/nrz_CORNER`, with
`tests/cases/datasheet.toml`). The eye opening is the lowest one less the highest zero at the bit
centres, in % of the mean data swing; a negative value means the drift is larger than the swing:

| corner | gain | baseline drift over the first 43 ns | eye opening | eye with the drift removed |
|---|---|---|---|---|
| tt | 12.47 dB | 97.3 mV | -140% | 83% |
| ss_cold | 13.82 dB | 123.1 mV | -161% | 85% |
| ss_hot | 12.82 dB | 119.6 mV | -185% | 79% |
| ff_hot | 10.31 dB | 81.7 mV | -160% | 86% |

These are from revision 33a65b2. R_TD's shelf, which keeps the low end flat, adds about 10% to the drift.
The eye is closed in absolute terms until the baseline settles, so a receiver after Verda must track
its baseline or wait for it. A smaller feed coil settles sooner, but the 10 MHz end then needs a C_GB
below its own row; this is listed as open in signoff/pending.

![NRZ data after READY at tt](img/nrz.png)

Output waveform with the bit-centre samples and the fitted baseline, and the eye with the baseline
removed (run `build/datasheet/nrz_tt`).

## Performance

Limits are the specification's, or the project's own where marked. The worst corner is over tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C).

| figure | limit | tt | worst corner | bench, source |
|---|---|---|---|---|
| S21 at 1 GHz, DC blocks | >= 7 dB | 11.38 dB | 9.68 dB (ff_hot) | sp, extracted |
| -3 dB bandwidth relative to 1 GHz, DC blocks | >= 3 GHz | 4.29 GHz | 4.07 GHz (ss_hot) | sp, extracted |
| S21(1 GHz) - S21(8 GHz), DC blocks | >= 20 dB | 60.2 dB | 56.2 dB (ff_hot) | sp, extracted |
| worst return loss, 0.1 to 2.5 GHz, DC blocks | >= 10 dB | 13.59 dB | 11.54 dB (ss_hot) | sp, extracted |
| the same through 110 pF and 1 nF | >= 10 dB (own) | 11.41 dB | 10.08 dB (ss_hot) | sp, extracted |
| the same through 150 pF and 1 nF | >= 10 dB (own) | 12.04 dB | 10.52 dB (ss_hot) | sp, extracted |
| mu, lowest from 0.1 to 20 GHz, DC blocks | >= 1 | 1.0075 | 1.0074 (ss_hot) | sp, extracted |
| S21 within its 1 GHz value, 10 MHz to 3 GHz | <= 1.5 dB (own) | 0.73 dB | 1.22 dB (ss_hot) | lf, extracted |
| least Re(Z) at a cell's VCAS pin, 0.1 to 30 GHz | >= 0 ohm (own) | 7.65 ohm | 7.65 ohm (tt) | vcas, extracted |
| READY after PD's release | <= 100 ns | 88.3 ns | 88.9 ns (ss_cold) | wake, extracted |
| READY minus the last moment a cell is outside 2% of its DC value | >= 0 ns | 13.7 ns | 7.1 ns (ss_cold) | wake, extracted |
| the same with the 50 mV input step, up or down, after a 40 ns or a long sleep or a 2 ns pulse | >= 0 ns (own) | 13.7 ns | 7.1 ns (ss_cold) | wake, extracted |
| the same in the cold start and the wakecold bench's wakes | >= 0 ns (own) | 17.0 ns | 7.3 ns (ff_hot) | wakecold, extracted |
| READY after PD's release in the wakecold bench | <= 100 ns (own) | 85.7 ns | 86.1 ns (ss_cold) | wakecold, extracted |
| VGB's excursion in a quiet wake | <= 0.5 mV (own) | 2.39 mV | 3.17 mV (ss_hot), out of reach | wake, extracted |
| the same in the wakecold bench | <= 0.5 mV (own) | 2.01 mV | 7.07 mV (ff_hot), out of reach | wakecold, extracted |
| phase margin of the gate-bias drive's loop, 110 to 150 pF | >= 45 deg | 70.8 deg | 52.7 deg (ss_cold) | loop, extracted |
| 1 GHz tone gain after READY | >= 7 dB | 11.32 dB | 9.65 dB (ff_hot) | burst, extracted |
| active power | <= 55 mW at tt | 26.7 mW | | pwr, extracted |
| powered-down VDD current, clock running | <= 5 uA at ff_hot | | 0.203 uA | pd, extracted |
| noise figure at 1 GHz, 290 K | <= 7 dB (stretch) | 4.88 dB | 5.86 dB (ff_hot) | noise, extracted |
| model S21 against the transistors at 1 GHz | <= 0.5 dB | 0.115 dB | 0.166 dB (ff_hot) | model |
| group-delay spread, 0.1 to 3 GHz | <= 100 ps (stretch) | 177 ps | 202 ps (ff_hot), missed | model |

Mismatch with fixed seeds in CI: S21 at 1 GHz at least 10.73 dB in 30 samples at tt, and the READY
margin from -110.7 to 14.6 ns in 20, with 6 samples under 0 (listed). The worst is a wake after a long
sleep with the input step up. Those samples carry the drive's own offset, which the replica takes back
only over 0.5 to 1 us.
`make mismatch-corners` was last run on an earlier drive, without the long-sleep wakes (the wake then
missed in 5 of 20 samples at ss_cold and 4 of 20 at ff_hot). At the crossings the wake and wakecold rows
hold except with the input step up at ff, 1.98 V, 85 C with res and cap high (-2.94 ns after a 2 ns PD pulse,
-2.64 ns after a long sleep and -0.20 ns after a 40 ns one), and the drive's loop keeps 45.6 to 77.6 degrees (doc/design_review.rst). The
sp bench is awake at all 27 points of process, supply and temperature (`make awake-range`, S21 of 9.27 dB
or more). The S-parameter rows at the crossings were last run on revision 33a65b2: S21 of 9.27 dB or
more, return loss of 11.56 dB or more, lf_flatness of 1.19 dB or less.

![S-parameters over the corners](img/s_corners.png)

S21 and S11 at the four corners through the DC blocks (runs `build/datasheet/sp_tt`, `sp_ss_cold`,
`sp_ss_hot`, `sp_ff_hot` on revision 33a65b2).

![Low-frequency response at tt](img/lf.png)

S21 relative to its 1 GHz value through the couplings and feed coil asked of the system (run
`build/datasheet/lf_tt`).

## Model

verda/model.py is a small-signal model of the amplifier: both ladders from the Chebyshev prototype,
each coil with its fixed series resistance, each shunt node with the cell's capacitance and the trim behind its route (its C around its R), the terminations, the VDD network with the package and feed coil, and each cell as a
voltage-controlled current source with its output conductance and capacitances. The model bench takes
gm, gds and the capacitances from the extracted gain cell at the macro's own operating point, and the
passives from their extracted netlists, at the same corner. It agrees with the extracted transistors
on S21 at 1 GHz within 0.18 dB (0.08 to 0.18 dB) at every corner (limit 0.5 dB).

![Model against transistors](img/model_vs_macro.png)

Model S21 against the sp bench at the four corners, and their difference (runs
`build/datasheet/model_*` and `build/datasheet/sp_*`).

![Group delay from the model](img/group_delay.png)

Group delay from the model at the four corners (runs `build/datasheet/model_*`). Its spread from 0.1
to 3 GHz is 139 (ss_hot) to 224 ps (ff_hot), over the stretch row's 100 ps: the ladders' delay peak near 3 GHz and C_GB's
impedance at 0.1 GHz set it. `make model-records` writes a Touchstone file and the group delay for
each corner.

## Sequencer

The sequencer passes its self-checking Icarus bench on the RTL and the gate-level netlist (178 of 178 checks on each, no failure) and a
reset test that counts unknown outputs after every kind of reset (52 of 52 checks on each, no unknown output). The kit's OpenROAD flow
for sky130hd places and routes it with no DRC or antenna violation and a 5% derate; the worst slack is
0.096 ns at the slow Liberty and 0.239 ns at the fast one. The flow starts from the same Yosys netlist that
the transistor benches simulate. OpenSTA cannot time the clock gate's enable in the full netlist, because
the enable comes from flops on the gated clock, so the flow bench times it again on a copy cut at the gate's
input (flow/enable.tcl): 0.42 ns of setup slack at ss, -40 C and 0.47 ns of hold slack at ff, -40 C
(flow bench run on this revision's sources; these are counted in the slack figures above).

## Planted faults

| fault | patch | caught by |
|---|---|---|
| coil resistance written for Q of 8 at 1 GHz | tests/faults/coil_q_at_1ghz.patch | model_agreement |
| VCAS diode drawn and netlisted with one finger | tests/faults/bias_vcas_diode_one_finger.patch | the bias block's vcas row |
| a trim drawn at another node's size | tests/faults/trim_g_wrong_node.patch | LVS of verda_trim_g |
| KICK counted one cycle short | tests/faults/seq_kick_short.patch | logic_bench (seq.failures) |

## Layout

![The drawn core](img/layout.png)

The drawn core (`python3 tools/plot_layout.py build/w_plots/gds doc/img/layout.png`). From the left:
R_TD with its shelf (R_SH and six MIM units below it), the three gain cells on a 120 um pitch with the trims under and over the middle one and a 10 x 10 um
metal5 pad for each shunt node's coil beside its cell, R_TG, the decoupling (C_GB, C_CAS and the damped
C_DD on one bottom-plate sheet) and the bias on its side. The core is 1949 x 435 um; the sequencer is
placed and routed by its own flow and is not inside it. Each leaf cell is one Magic Tcl script in mag/
and passes its own sign-off (zero DRC errors, an LVS match, its own rows), and so does the core. The
leaf areas are 0.398 mm2 for the bias, 0.170 mm2 for the decoupling, 1045 um2 for a gain cell, 980 and
10521 um2 for the terminations (R_TD's with its shelf) and 1606 and 1993 um2 for the trims. The shunt-node routes add 8 to 23 fF
and 0.63 to 0.74 ohm a node, and the VCAS routes are 7.5 to 11 ohm and 0.8 to 1.1 nH to C_CAS. The cells
return on a metal5 plane to a VSS pin along their edge, and the bias and the decoupling on their own sheet
joined to it at one point, so each cell's source stays within 0.1 mV of the bias's ground (a sheet solve
of the drawn metal). The gate-bias drive's 7 mA returns on metal5 of its own (VSSO, 0.40 ohm) that lands
on the plane 4 um from that tie, so it never flows in the replica's ground. No check in CI would see a
short between the two (listed).

## Open items

All are listed in signoff/pending. The drive's offset under mismatch breaks the READY rule in some
samples (6 of 20 at tt), because the replica takes the offset back only over 0.5 to 1 us. VGB's
excursion in a quiet wake (1.7 to 7.1 mV against the project's 0.5 mV) is out of reach. At the
crossings the wake with the input step up misses by up to 2.94 ns at ff, 1.98 V, 85 C with res and cap
high. The output's baseline is still moving after a wake. At sleep entry M2's drain reaches 2.31 V at
ff_hot (1.98 V), over the 1.95 V to which the kit models its 1.8 V FETs, and no row checks it yet
(listed). No check guards the drive's separate ground in the core. The group-delay spread (stretch) and
R_TG's and R_TD's own block rows at the crossings are missed as before.
