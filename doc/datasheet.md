# Verda datasheet (preliminary: schematic only)

Verda is a three-stage CMOS distributed amplifier hard macro on SKY130, the burst-mode post-amplifier
after an optical receiver's transimpedance stage: at least 7 dB to 3 GHz, with gate and drain lines that
are identical seventh-order 0.1 dB Chebyshev low-pass ladders (4 GHz, 50 ohm) for a sharp stop band, a
power-down pin, a wake in under 100 ns and a READY flag.

Every figure below comes from the schematic (xschem leaf cells with junction areas, SPICE above them,
wire-load estimates), not from a layout: the core is not drawn yet. Each names its run:
`signoff sim signoff/verda.toml BENCH --corner C --samples 0`, one run per bench and corner.

## Pins

| pin | dir | function |
|---|---|---|
| IN | in | 50 ohm signal input; DC set inside to VGB; the previous stage AC-couples (100 pF) |
| OUT | out | 50 ohm output; DC near VDD through the off-core 100 nH feed coil; the next stage AC-couples |
| IREF | in | 100 uA sunk to VSS through the gate-bias replica; stays on in power-down; pin <= 0.90 V |
| CLK | in | 200 MHz CMOS; may run in power-down; stopped inside at one kit gate |
| PD | in | 1 = power down, asynchronous |
| RST_N | in | chip power-on reset, asynchronous, active low; its release starts a 1 us cold start |
| READY | out | 1 once every cell current is within 2% of its final value; low one gate delay after PD |
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |

Port conditions: the previous stage's output DC must move by no more than 5 mV across a sleep and wake
(a 100 mV step leaves the cells 26 to 36% off at READY: see docs/review.md, S2). The coils (2.35,
4.17, 4.17, 2.35 nH on each line, Q of 8 at 3 GHz) and the feed coil are off-core.

## Performance (schematic)

| figure | row | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| S21 at 1 GHz (dB) | >= 7 | 11.21 | 12.07 | 10.75 | 9.39 | sp |
| S21 at 3 GHz (dB) | | 12.22 | 12.97 | 11.43 | | sp |
| -3 dB bandwidth vs 1 GHz (GHz) | >= 3 | 4.47 | 4.22 | 4.21 | 4.76 | sp |
| rejection at 8 GHz (dB) | >= 20 | 60.3 | 64.5 | 64.8 | 55.3 | sp |
| worst return loss 0.1 to 2.5 GHz (dB) | >= 10 | 12.32 | 13.81 | 14.00 | 10.76 | sp |
| mu, lowest 0.1 to 20 GHz | >= 1 | 1.0067 | 1.0066 | 1.0066 | 1.0067 | sp |
| noise figure at 1 GHz (dB) | <= 7 (stretch) | 5.06 | 4.79 | 5.06 | 5.57 | noise |
| 1 GHz tone gain after READY (dB) | >= 7 | 11.13 | 11.96 | 10.64 | 9.34 | burst |
| READY after PD release, worst (ns) | <= 100 | 80.6 | 81.1 | 81.0 | 80.5 | wake |
| READY minus last cell outside 2% (ns) | >= 0 | 59.3 | 56.3 | 57.1 | 46.0 | wake |
| VGB excursion in a wake (mV) | <= 0.5 (own) | 0.44 | 0.44 | 0.44 | 0.53 | wake |
| active power (mW) | <= 55 at tt | 26.75 | 23.97 | 24.10 | | pwr at tt; elsewhere the sp deck's awake op (p_vdd_w) |
| powered-down VDD current (uA) | <= 5 at ff_hot | 0.025 | | | 0.131 | pd |

The ff_hot S21 at 3 GHz and the power at ff_hot (30.5 mW from the burst bench) are in the run logs;
empty cells were not run. Mismatch (30 sp and 20 wake samples at tt) runs in CI's sign-off run.

## Curves

![S-parameters at tt](img/s_parameters.png)

S-parameters at tt, schematic, from the sp bench's run (`signoff sim signoff/verda.toml sp --corner tt`).

![Wake at ss_cold](img/wake.png)

The wake bench at ss_cold, schematic (`signoff sim signoff/verda.toml wake --corner ss_cold --samples 0`):
the cold start (RST_N released at 30 ns with PD high, PD released at 230 ns and pulsed at 400 ns), then
five wakes. READY rises to 0.65 V for a few ns during the supply ramp, before the reset holds the flops;
it stays under half the supply. Both plots are drawn by tools/plot_datasheet.py from those runs.

## Operation

- Bias: each gain cell (cascode nfet_01v8, 48 x 5 um / 0.15 um) carries 48 times the replica's 100 uA,
  4.78 mA at tt (4.93 mA at ff_hot). VGB, set by the replica from IREF, never moves in power-down.
- Power-down: PD cuts the cells at their cascode gates (VCAS to VSS) and turns off every branch from VDD;
  the sequencer's clock stops at one kit AND gate.
- Wake: PD's release passes a two-flop synchroniser; KICK boosts the VCAS stack (current and width
  together) for 4 cycles; READY follows 10 cycles later (80.5 to 81.1 ns after the release); the
  sequencer then stops its own clock.
- Cold start: RST_N's release runs 200 cycles (1 us) whatever PD is: KICKR boosts the replica for 30
  cycles, then 170 cycles of settling; a wake asked for during it follows at its end.

## Not done yet

Layout (gain cells, bias, MIMs, terminations), extraction and the figures on extracted layout; the
Python model; the sequencer's sign-off bench and OpenROAD flow; the planted faults; mismatch at
ss_cold and ff_hot. All are listed in signoff/pending.
