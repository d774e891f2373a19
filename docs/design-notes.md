# Verda: design notes

Each design failure met while building Verda: what failed, its cause, its fix. Figures are from the
schematic (xschem leaf cells netlisted, SPICE above) unless a note says otherwise; each names its run.

## Gain cell: first sizes missed gm or gate capacitance
- Failed: M1 and M2 of 180 um (36 x 5 um) gave 38.6 mS at 4.6 mA with VCAS at 1.2 V; M1 sat at a VDS of
  0.35 V, near triode, and gm/Id fell to about 8.4 (cell bench at tt, drain 1.55 V). 260 um reached 46 mS
  but put 0.371 pF on the gate line, over the 0.35 pF a shunt node may give to a cell.
- Cause: at L = 0.15 um, gm/Id is about 9 to 10 at these densities; VCAS set M1's VDS too low.
- Fix: 240 um (48 x 5 um) at 4.8 mA (48 x the one-finger replica at IREF = 100 uA), VCAS near 1.3 V:
  46 mS, 0.345 pF at the gate, 0.135 pF at the drain (tt; 42 mS at ss, 85 C). Power 3 x 4.8 mA x 1.8 V
  = 26 mW, under the 30 mW budget.

## S-parameter figures read the wrong columns
- Failed: the first sp run at tt printed S21 of -6 dB at 0.1 GHz with notches at 0.17 and 2 GHz, where a
  direct `print S_2_1` of the same circuit gave +7.8 dB.
- Cause: ngspice's wrdata names a complex vector twice (its real and imaginary columns); the reader took
  each name as one real column, so S21 read as the imaginary part of S21.
- Fix: verda.measure.read_wrdata pairs repeated names as one complex vector and refuses any other
  repeated name; a test of that exact form is in tests/test_measure.py.

## Stability band ended short of 20 GHz
- Failed: `sp dec 40 100meg 20g` ends at 19.95 GHz; mu_min refused the sweep (band not covered).
- Cause: a decade sweep stops at its last grid point below the stop frequency.
- Fix: sweep to 22 GHz, so a point at 21.1 GHz lies past the band's end.

## The operating point put READY low although the sequencer was told it was awake
- Failed: sp at tt with `.nodeset` on the sequencer's register outputs: READY 0 V, so (rightly, R5) no
  figure was printed.
- Cause: a kit flop's Q is an inverter after its storage node; a nodeset on Q does not hold the latch,
  which the operating point solved to the other state.
- Fix: tools/seq_nodeset.py writes, from the synthesised netlist, a nodeset of each named register's
  storage nodes (a_1108_47# and a_1283_21#) and its Q; it fails if a register is missing.

## `optran 0 0 0` left the transient fallback on
- Failed: ngspice 45 answers `optran 0 0 0` with "optran: too few args" and goes on with its default,
  which turns a failed operating point into a transient one (design review R7).
- Cause: the command takes six values (noopiter, gminsteps, srcsteps, tstep, tstop, supramp).
- Fix: every transient bench says `optran 0 1 1 0 0 0`: the normal operating point with gmin and source
  stepping, and no transient fallback (a step of 0).

## One wake run took 13.5 minutes
- Failed: the first wake run at tt (2.65 us) took 13.5 minutes on one core: 36,000 time points.
- Cause: the bench's 200 MHz clock runs throughout (it must: CLK runs in power-down), so every 2.5 ns
  has an edge, and each point costs about 5 Newton iterations of 3 ms (900 kit transistors of the
  sequencer and the bench's gates; KLU and gear gave no gain: 83 and 89 s against 91 s for 300 ns).
- Fix: see the CI time section of docs/review.md.
