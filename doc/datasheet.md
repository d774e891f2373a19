# Verda datasheet

Verda is a three-stage CMOS distributed amplifier hard macro on SKY130, the burst-mode post-amplifier
after an optical receiver's transimpedance stage. It gives at least 7 dB to 3 GHz. Its gate and drain
lines are identical seventh-order 0.1 dB Chebyshev low-pass ladders (4 GHz, 50 ohm), so the stop band
falls fast. It powers down between bursts, wakes in under 100 ns and raises READY once every gain cell
has settled.

The figures below come from the sign-off benches in ngspice. The gain cells, terminations, trims,
decoupling and bias are extracted from their Magic layouts (capacitance only, parallel fingers merged),
the sequencer is its synthesised kit-cell netlist as transistors, and the coils and the routes between
blocks are models and estimates. Each figure names its bench; the corner figures are those of the CI
run of this revision (`signoff run signoff/verda.toml`).

## Block diagram

```
   IN ──[gate ladder: L1 G2 L3 G4 L5 G6 L7]──R_TG── VGB ◄── gate-bias replica and drive ◄── IREF
               │        │        │
              gc1      gc2      gc3        cascode nfet_01v8 cells, 4.8 mA each
               │        │        │
   VDD ─R_TD─[drain ladder: L1 D2 L3 D4 L5 D6 L7]──── OUT ◄── feed coil 2.2 uH ── VDD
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
| READY | out | 1 once every cell current is within 2% of its final value; falls one gate delay after PD |
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |

What the macro asks of the system:

| item | value |
|---|---|
| input coupling | at most 150 pF (the benches use 136 pF of MIM, 152 pF at cap high) |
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

On PD's release a two-flop reset synchroniser starts KICK for 11 clock cycles. KICK boosts the VCAS
stack, and the bias's gate-bias drive, an OTA with its target at the isolated IREF pin, holds VGB at
low impedance from PDA's fall until 10 ns after KICK falls. This absorbs a DC step of the previous stage
behind the input coupling. READY rises 3 cycles after KICK falls, 80 to 84 ns after the release, and the
sequencer then stops its own clock. After RST_N the cold start runs KICKR for 30 cycles and settles for
50 more; PD never clears it, and a release during it wakes at its end.

![Wake at tt](img/wake.png)

The wake bench at tt (`signoff sim signoff/verda.toml wake --corner tt --samples 0`): the cold start with
PD released at 100 ns and pulsed at 250 ns, then five wakes, the third with the 50 mV input step.

## Performance

| figure | limit | tt | worst corner | bench |
|---|---|---|---|---|
| S21 at 1 GHz | >= 7 dB | 11.65 dB | 9.86 dB (ff_hot) | sp |
| -3 dB bandwidth relative to 1 GHz | >= 3 GHz | 4.36 GHz | 4.13 GHz (ss_hot) | sp |
| S21(1 GHz) - S21(8 GHz) | >= 20 dB | 60.6 dB | 56.2 dB (ff_hot) | sp |
| worst return loss, 0.1 to 2.5 GHz | >= 10 dB | 13.54 dB | 11.60 dB (ss_hot) | sp |
| mu, lowest from 0.1 to 20 GHz | >= 1 | 1.0067 | 1.0066 | sp |
| S21 within its 1 GHz value, 10 MHz to 3 GHz | <= 1.5 dB | 1.01 dB | 1.42 dB (ff_hot) | lf |
| least Re(Z) at a cell's VCAS pin, 0.1 to 30 GHz | >= 0 ohm | 6.08 ohm | 6.08 ohm | vcas |
| READY after PD's release | <= 100 ns | 80.6 ns | 83.9 ns (ss_cold) | wake |
| READY minus the last moment a cell is outside 2% | >= 0 ns | 17.4 ns | 7.4 ns (ss_hot) | wake |
| the same with the 50 mV input step | >= 0 ns | 17.4 ns | 7.4 ns (ss_hot) | wake |
| VGB's excursion in a quiet wake | <= 0.5 mV (own) | 0.77 mV | 2.10 mV (ff_hot) | wake, missed |
| 1 GHz tone gain after READY | >= 7 dB | 11.56 dB | 9.81 dB (ff_hot) | burst |
| active power | <= 55 mW at tt | 27.2 mW | | pwr |
| powered-down VDD current, clock running | <= 5 uA at ff_hot | | 0.165 uA | pd |
| noise figure at 1 GHz, 290 K | <= 7 dB (stretch) | 4.90 dB | 5.43 dB (ss_hot); ff_hot reads 50.6 dB, not understood | noise |

Mismatch with fixed seeds: at tt in CI, S21 at 1 GHz at least 10.96 dB in 30 samples and the READY
margin at least 12.2 ns in 20; outside CI (`make mismatch-corners`), the READY margin at least 11.35 ns
at ss_cold and 7.32 ns at ff_hot in 20 samples each, and S21 at least 11.75 and 9.44 dB in 30. The
specification's crossings (`make crossings`) keep every macro row with return loss of 11.6 dB or more;
the resistors' own block rows are missed there (listed). The sp bench is awake at all 27 points of
process, supply and temperature (`make awake-range`).

![Low-frequency response at tt](img/lf.png)

S21 relative to its 1 GHz value through the couplings and feed coil asked of the system, from the lf
bench at tt (`signoff sim signoff/verda.toml lf --corner tt --samples 0`).

![S-parameters at tt](img/s_parameters.png)

S-parameters at tt from the sp bench (`signoff sim signoff/verda.toml sp --corner tt --samples 0`).

## Layout

![Drawn leaf cells](img/layout.png)

The drawn leaf cells at one scale (`python3 tools/plot_layout.py build/w_plots/gds doc/img/layout.png`).
Each is one Magic Tcl script in mag/ and passes its own sign-off: zero DRC errors, an LVS match, its own
rows. Their areas are 0.350 mm2 for the bias, 0.170 mm2 for the decoupling (C_GB, C_CAS and the damped
C_DD on one bottom-plate sheet), 1045 um2 for a gain cell, 980 and 3253 um2 for the terminations and
1606 and 1993 um2 for the trims. No top-level floorplan joins them yet, and the routes between them are
estimates. The drawn bias is not yet put back into the macro: with its extracted netlist the gate-bias
drive moved VGB by 17 to 32 mV in quiet wakes, so the macro's runs keep its schematic.

## Not done yet

The Python model and its agreement row, the sequencer's sign-off bench and OpenROAD flow, the circuit
and logic faults, the top-level layout, and the extracted bias in the macro. All are listed in
signoff/pending.
