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
- Fix: the wake bench's windows were cut to what each case needs (sleeps of 40 ns, 1.975 us in all:
  8.4 minutes at tt); burst and pd end 100 to 200 ns after the cold start. The cold start itself
  (200 cycles) stays: the bias needs up to 535 ns of it at ff_hot (bias block bench). See R10 in
  doc/design_review.rst for the whole CI.

## The awake guard failed in mismatch samples
- Failed: sp at tt with 30 mismatch samples: 6, then 2, then 4 samples printed READY low at the operating
  point, and one sample's cells sat 11% under 48 x IREF.
- Cause: (1) a kit dfrtn keeps its state in its master latch while the clock is stopped low, and only
  the slave had a nodeset; (2) the counters were left free, so some flops' D differed from Q; (3) where
  the direct operating point did not converge in 100 iterations, ngspice's gmin stepping started again
  from zero and dropped every nodeset; (4) the one-finger replica's mismatch moves all three cells
  together by up to 11%, and the mirror's own ratio error is +3% at ff_hot (4.93 mA against 4.78).
- Fix: tools/seq_nodeset.py sets both latches of every named register and the counters at the values
  they hold once awake (read from the RTL's parameters); the small-signal decks allow 1000 direct
  iterations (`.options itl1=1000`); the guard holds each cell within 2% of the cells' mean and the
  mean within 25% of 48 x IREF (a check that the cells are on, not of the mirror's accuracy).
  Result: all 30 samples awake.

## Final current of a wake taken after the wake
- Failed: the first wake figures took each cell's final value from the steady current after READY;
  design review R8 asks for the steady current before the sleep. The two agree in an ordinary wake but
  not when VGB has been pushed (the DC-step case), where the late value hid part of the error.
- Fix: verda.post takes the mean over the 10 ns before the sleep that each wake ends; a current still
  outside 2% at its window's end counts as settling at that end, so the margin is a bound, not a
  crash. Tests with known answers for both in tests/test_post.py.

## Gate bias: replica cascode and mirrors (bias block bench)
- Failed: a thin-oxide cascode on the replica (even lvt, 80 um) left the replica's M1 only 0.2 to 0.3 V
  of VDS with the IREF pin held at 1.0 V or less, so the replica did not copy the cells' M1 (0.42 V).
- Cause: the pin sits at VGB (low-voltage cascode), and nothing from VDD may bias the replica in
  power-down.
- Fix: the replica's cascode is a native nfet_03v3_nvt (7 x 0.9 um) gated from the pin: M1r gets 0.41 to
  0.44 V at every corner on IREF alone, the pin stays at 0.89 V at ss_cold.
- Failed: the PMOS copy mirror of the VCAS stack at L = 0.35 um was off its ratio by 39 to 73%.
  Fix: L = 1 um.
- Failed: VCAS jumped 53 mV when KICK fell. Cause: the kick branch's source node held charge.
  Fix: the kick source node is pulled to VSS when KICK falls.

## VGB moves 0.53 mV in a wake at ff_hot
- Failed: wake bench at ff_hot: VGB's excursion 0.533 mV against the 0.5 mV of design review R1 (0.44 mV
  at the other corners). The cells still settle 46 ns before READY there.
- Cause: mostly the charge of the cells' own gate capacitance as they turn on, on C_GB (153 pF drawn,
  135 pF at cap low) and the 100 pF coupling capacitor.
- Fix: none that holds. With the gate-bias drive below the excursion grew (see there); the row stays
  listed in signoff/pending with its best figure.

## A DC step of the previous stage at wake (second review, case 2)
- Failed: with the previous stage's output DC stepping 100 mV at PD's release, VGB moves about 35 mV
  and the cells are 26 to 36% off at READY (block bench; wakestep bench at tt: margin at most -39 ns).
- Cause: only the 100 uA replica restores VGB, with a time constant of about 235 pF x 1 kohm.
- Attempt: a boost of the replica on every kick (block bench only): still 5.7% (tt) and 11.9% (ff_hot)
  off with the step, and in plain wakes the boost's own ratio error moved VGB by 2.7 to 10 mV, far over
  the 0.5 mV of R1. Dropped.
- Status then: open, with a tolerated step of 5 mV. Now fixed by the gate-bias drive below (50 mV).

## Gate-bias drive: three attempts (review finding F1)
We need VGB back at the replica's own value within about 60 ns of PD's release, even when the previous
stage's DC steps behind the coupling capacitor. All figures are from the bias block bench
(tests/cases/bias_block.sp, schematic, 150 pF coupling) unless a line says otherwise.
- Timing study with an ideal 20 ohm driver from PD's release: ending the drive at t0 + 35 ns leaves the
  cells 8.2% off (100 mV step) or 3.4% (50 mV) at t0 + 75 ns, because the coupling capacitor recharges
  through about 121 ohm of source and line (18 ns a time constant) whatever the driver does. The drive
  must run to t0 + 50 to 60 ns. This set KICK to 11 cycles and READY to 3 cycles after it.
- Attempt 1, an OTA with a PMOS lvt pair, target the isolated IREF pin: dropped. Its tail took 20 ns to
  settle after a sleep, and the pair's 4 pF of gate kicked the pin by 37 mV at turn-on (3 to 30 mV at
  VGB). lvt PMOS matching would need about 700 um2 a device.
- Attempt 2, a symmetric NMOS-pair OTA with a pre-settle switch: dropped. The step case was 1.3 to 1.8%
  at tt, but switch charge moved VGB by 1 to 4.5 mV in plain wakes, ss_cold did not work (the pair
  starved its tail, and an NMOS-only feedback switch barely conducts near 0.9 V), and the unswitched
  mirrors leaked 33 uA in power-down at ff_hot.
- Attempt 3, kept: NMOS lvt pair (1000 x 0.2 um) with a tail of pin-gated replica fingers, power-switched
  1:6 lvt mirrors, output switch with half-size dummies, a 58 pF pre-settle load, feedback from the OTA's
  own output until the switch closes. Target error -0.12 to +0.22 mV over five corners and at most
  0.79 mV in five mismatch samples; the 50 mV step leaves 1.3 to 1.6% at t0 + 75 ns.
- A sampled target (VGB held from before the wake) was considered and not built: it inherits any
  unsettled VGB, where the isolated pin is the replica itself.
- Still failing: in a plain wake VGB moves 0.76 mV (tt) to 2.77 mV (ss_cold) in the whole-macro wake
  bench, against the 0.5 mV of the project's row. Cause: when the output switch closes, the pin and the
  OTA output have not finished settling, since the pair's tail moves at turn-on and kicks the pin through
  the gate capacitance. The cells still settle inside the READY rule. A tail node that does not move at
  turn-on, or a drive that starts before PDA falls, are the next candidates. Listed in signoff/pending.

## The sp bench was not awake at ff and -40 C (review finding F3)
- Failed: the awake-range sweep (sp at tt, ss and ff over 1.62, 1.8, 1.98 V and -40, 27, 85 C) printed
  READY at 0 V at all three supplies of ff at -40 C.
- Cause: the bias's operating point did not converge by direct iteration there (it failed with the
  sequencer removed too); ngspice then steps gmin from zero, which drops every nodeset, and the
  sequencer's latches settled in reset.
- Fix: a nodeset of the bias's internal nodes at their awake values (benches/awake_bias.spice, written
  by tools/bias_nodeset.py from a tt run; nodes near the supply follow it). With it the direct
  iteration converges at every point of the sweep. The same file holds the gate-bias drive's latch in
  its awake state, without which the operating point left the drive on and the sp bench read 39 mW.

## Low-frequency response (review finding F2)
- Failed: with 100 pF couplings and a 100 nH feed coil, S21 at 30 MHz was 8.6 dB under its 1 GHz value.
- Cause: 100 nH is 19 ohm at 30 MHz, in parallel with the 25 ohm at OUT.
- Fix: a 2.2 uH feed coil (2 ohm), an input coupling near C_GB (the two cancel at low frequency: the
  benches use 136 pF) and 1 nF at the output. The lf bench then stays within 1.43 dB of the 1 GHz value
  from 10 MHz to 3 GHz at all four corners. What is left is the coils' loss: their fixed series
  resistance tilts the response by about 2.5 dB between 100 MHz and 3 GHz, which R_TG's change below
  partly levels. The price is the feed coil's 90 ns L/R at wake, which R_TD and the output coupling
  carry meanwhile.

## Return loss at the crossings (review finding F8)
- Failed: 10.09 dB at ss, 1.62 V, -40 C with res and cap low; 10.78 dB at ff, 1.62 V, 85 C.
- Cause: R_TG at 36.5 ohm (kit model, 42 ohm/sq at res low) reflects at the gate line's far end near
  1 GHz. Scaling both lines' trims by 3 and 5% moved it by only 0.2 and 0.35 dB.
- Fix: R_TG 30 x 28.33 um (45.6 ohm body at tt). The worst return loss is now 11.59 dB over the four
  corners and four crossings (sp bench), the 0.1 GHz end at res high taking the other side of the trade.

## Trims on the extracted cells
- Failed: on the extracted gain cell and trims the shunt nodes came out 7.6% over their ladder values
  (nodes bench at tt) and the bandwidth fell from 4.47 to 4.22 GHz.
- Cause: the drawn cell adds about 50 fF at G and 27 fF at D, and Magic counts 36 to 52 fF of metal4
  over metal3 under each MIM's top plate, where on silicon the top plate screens that field.
- Fix: the trims were resized on the extracted netlists (gate 18.38 and 19.86 um, drain 21.13 and
  22.43 um square), which puts every node within 0.16% of the ladder and the two lines within 0.03%.
  Since the Magic figure is likely high, silicon would come out 3 to 4% low on each node; we size on
  what sign-off simulates and state this.

## The powered-down current read a charging coupling capacitor
- Failed: the first pd bench with RST_N held low read -784 uA over its window 200 to 300 ns.
- Cause: the output coupling (1 nF) charges from VDD through R_TD and the drain line, about 130 ns a
  time constant, after the supplies ramp.
- Fix: RST_N is released at 300 ns and asserted again at 1700 ns; both windows end after 1.6 us.

## Hand runs of a signoff deck
A deck copied out of a signoff run folder gives a different operating point (cells at 5.25 mA instead
of 4.78) unless ngspice reads the run's .spiceinit, which sets `ngbehavior=hsa`. Scratch runs copy it.

## Gate-bias drive after its review (findings G1 to G8)
Block bench figures (tests/cases/bias_block.sp and bias_pd.sp, schematic, 150 pF, KICK falling at
t0 + 70 ns, READY at t0 + 85 ns).
- Failed: an output switch of 43 ohm or less at ss, -40 C, 1.62 V (lvt 300 N + 560 P um, then 700 N +
  400 P um) raised the quiet-wake VGB excursion at tt from 0.37 to 0.96 to 1.58 mV and the -50 mV step
  error at ss_cold from 1.01 to 1.74%. Cause: without the switch's resistance the 58 pF pre-settle load
  and its ringing reach VGB, and the loop is less damped. Fix: the switch stays at 150 N / 80 P um lvt,
  about 230 ohm at ss, -40 C and 114 ohm at fs, -40 C. The pin gate was the real weak part (3 kohm at
  8 / 4 um): it is now 48 / 24 um lvt, 0.5 kohm.
- Failed: a PDA-high override of the drive (the reviewed plan's fix for a short PD pulse) passed the
  pulse bench, but the ss_cold quiet-wake excursion rose from 1.07 to 1.68 mV. Cause: without the 30 ns
  drive at sleep entry, VGB enters the sleep carrying the cells' turn-off charge. Fix: the existing
  logic stays; it gates the drive with PDA through its own RC window, and the pulse bench (PD low pulses
  of 2 to 65 ns, PD high pulses of 2 to 40 ns in a wake) shows the switch open, the OTA off and the pin
  gate on after every pulse, at tt, ss_cold and ff_hot.
- Failed: with a coupling of 1.8 or 47 pF the loop rang at 24 MHz at ss, -40 C (the 19 ohm zero).
  Cause: the switch splits the 58 pF from VGB's 136 pF, a pole near 17 MHz below the 57 MHz crossover,
  which the 150 pF branch had hidden. Fix: a 120 ohm zero; the ss_cold quiet-wake excursion fell from
  1.07 to 0.32 mV with it. Rz at or under 1/Gm (10 and 1 ohm) made the excursion 2.1 and 3.9 mV.
- Open: the offset budget. Five mismatch samples give about 0.42 mV of sigma; with the 0.22 mV
  systematic error at ff_hot the drive's target error takes about 1.47 mV of the 1.43 mV that 2% of
  cell current allows at gm/Id of 14 /V. The mirror copies drawn with m= share one draw, so that sigma
  is pessimistic; separate instances and more mirror area come next.

## Drawing the bias block
- Failed: every resistor net shorted together in the first extraction. Cause: at W 0.35 um the kit's
  poly resistor generator leaves its heads on local interconnect only. Fix: a contact, metal1 pad and
  via1 drawn on each head.
- Failed: MIM plates shorted, then columns left apart. Cause: the MIM generator runs both plates of a
  column to its top edge in metal4, and a lone unit's metal4 stops short of its outline. Fix: the 58 pF
  pre-settle MIM is drawn as six separate columns, each strapped through metal3 and metal2.
- Failed: five PMOS wells off VDD. Cause: the tap ring's metal1 covers only 90% of each side, so on wide
  devices the body via sat beyond it. Fix: a metal1 strip along the ring's top.
- Failed: Magic's via.5a, met2.5 and the wide-metal spacing m2.3ab. Fix: metal1 pads under each via1,
  metal2 bars 0.12 um wider and 0.3 um gaps.
- The merged netlist first failed because Magic writes `ps=1.219k`; tools/merge_fingers.py now reads
  scale suffixes. Merged, the bias has 122 transistors from 1,641 fingers, and its own DC bench runs in
  23 s a corner instead of 82 s.
- Estimate, not simulated (extraction is capacitance only): the 13 mA drive peak drops about 30 mV on
  the 250 um VDD track and 20 mV on its trunk.

## Merged gain-cell netlist
Magic lists each of the gain cell's 96 fingers as a device. tools/merge_fingers.py merges fingers with
the same model, L and nets into one device with the summed W, nf and junction geometry; S21, bandwidth
and return loss agree with Magic's netlist within 0.005 dB and 0.12%, and a 300 ns cut of the wake run
takes 45 s instead of 65 s. Once a cell names the merged file as `extracted`, `signoff extract` hands
that file back, so mk/merge.mk extracts through a copy of the cell's configuration without the key.

## Mismatch samples not awake at ff_hot
- Failed: in `make mismatch-corners`, 2 of 30 sp samples at ff_hot printed READY at 0 V: the operating
  point converged directly, without gmin stepping, to a state with ready_q and stop_q at 0.
- Cause: the sequencer's nodeset named only four nodes of each register; with mismatch the other
  internal nodes of a latch can start on the wrong side and pull it over once the nodeset is released.
- Fix: benches/awake_op.spice sets every node of the sequencer (as a share of the supply) and of the
  bias at their awake values from a tt run (tools/awake_nodeset.py). All 30 samples at ff_hot and at tt
  are then awake.

## The extracted bias failed the wake rows
- Failed: with the drawn bias put back into the macro (CI run of revision bc31978), VGB moved 17 to
  32 mV in quiet wakes and the READY margin fell to -64 ns at ss_cold, with all 20 mismatch samples at
  tt negative (-2.4 to -6.9 ns). The same benches with the schematic bias give 0.8 to 2.1 mV and +7 to
  +17 ns. The bias block bench (tests/cases/bias_block.sp, tt) shows the same with Magic's own netlist
  and with the merged one (VGB excursion 22.4 mV both), so the merge is not the cause.
- Cause: the wiring. Every net runs on a metal3 track across its channel and a metal4 trunk beside the
  rows, in alphabetical order at 0.4 and 0.6 um gaps. The IREF pin's trunk and tracks lay beside KICK's
  (75 fF), and the drive's logic nets carry 150 to 350 fF each. KICK's fall pulled the isolated pin
  9 mV down while the drive copied it onto VGB, and the RC-timed logic ran 2.5 times slow: the output
  switch closed 25 ns after EN instead of 10, and the drive was still running when READY rose.
- Fix: the drive's target and loop nets (IREF, VGB, VD, OFB, VDZ) come first in every channel and among
  the trunks, with 2 um gaps and the VSS track or trunk after them, and the logic's resistors and MIM
  sit in a row beside the logic. The IREF to KICK coupling is gone and IREF to VGB is 59 fF. CDL1 and
  CDL2 shrink from 14 to 8 um and CSL from 20 to 16 um, since the drawn nets add 0.26 and 0.37 pF,
  and the inverters that drive the delays' far ends (MID2, MID4, MI6) double in width. In the block
  bench the extracted VGB excursion is 1.7 mV (schematic 1.1 mV), the 50 mV step leaves 1.1% at READY,
  and the macro's wake bench at tt gives READY margins of +10.6, +11.4 (cold) and +17.2 ns (step).

## READY margin at ss_cold with the drawn bias
- Failed: with the drawn bias, the wake bench's READY margin at ss_cold fell to 2.8 ns (tt 10.6 ns): the
  drive's turn-off, which lasts some 20 ns past KICK's fall on the drawn wiring, is the last event that
  moves the cells before READY.
- Fix: KICK runs 10 cycles instead of 11 and READY comes 4 cycles after its fall instead of 3, so READY
  keeps its time (80 to 84 ns after PD's release) and the drive ends 5 ns earlier. The other corners
  gained 5 ns (15.5 to 15.9 ns), but ss_cold only 0.9 ns, to 3.7 ns: its last wake to settle is the one
  after a 2 ns PD pulse, whose cells are still 1.4% low at READY. `make mismatch-corners` then gave at
  least 2.12 ns at ss_cold in 20 samples. In that wake the cells dip 3.8% at 70 ns: the VCAS undershoot
  at KICK's fall, which plain wakes show too (1.4%), plus a 3.4 mV dip of VGB as the drive turns off,
  which plain wakes do not show. The short pulse probably leaves the sleep-entry delay (RSL, CSL)
  part-charged, so the drive's turn-off runs differently; this is not confirmed, and no fix was tried.

## Noise figure at ff_hot
- Failed: the noise bench reads 50.6 dB at ff_hot (62.7 dB with every cell schematic), against 4.9 dB at
  tt and 5.4 dB at ss_hot.
- Cause: ngspice 45. The first noise analysis of a run solves its own operating point, and at ff_hot
  that failed from the nodeset: dynamic gmin, true gmin and source stepping failed, and the transient
  operating point found a powered-down state, whose gain is 1/1000 of the .ac gain. The bench's `op`
  before it was awake, which hid the fault. The first noise analysis also prints "Drain conductance
  reset" for each device (the kit's FET models use tnoimod = 1), so its set-up differs from the op's;
  a .noise card in the deck from the start did not change the result, and why only the first one
  fails is not known.
- Fix: the bench runs the noise analysis twice and keeps the second, which converges directly from the
  first, and adds an .ac run at the same points; the post fails if the noise run's gain is more than
  2% off the .ac gain. ff_hot then reads 5.89 dB, the gain 2e-10 off.

## The noise run's operating point at the slow corners
- Failed: in CI's runs of d03ed7b and 3d657df the noise bench gave no figure at ss_cold and ss_hot: both
  noise analyses' gain was 100% off the .ac gain. The stretch row printed a note, and nothing listed it.
- Cause: the same ngspice hazard as above, now at the slow corners. From the awake nodeset, taken at tt,
  each noise analysis's own operating point falls to gmin stepping, which starts from zero (the op and
  the .ac in the same run converge directly from that nodeset; why the noise analysis does not is not
  known). Since PDA = PD | ~wake_run_n, a sequencer found in that state holds the bias powered down, so
  the noise run sees a sleeping amplifier; before, PDA followed PD alone. KLU, itl1 up to 5000, an op or
  .ac run first, three noise runs in a row and an .ic of the flops (with gmin and source stepping off)
  each left it powered down, and so did the nodeset without its bias nodes that sit off the rails.
- Fix: verda.noise_bench, a command bench. It runs benches/noise.sp up to its op at the corner, prints
  every node, and runs the whole deck from every bias and sequencer node of that op (verda/nodeset.py,
  which tools/awake_nodeset.py uses too). Each noise analysis then converges directly at all
  four corners, so the deck runs it once. `signoff sim` at the corners: 4.88 (tt), 3.97 (ss_cold), 5.44
  (ss_hot) and 5.86 dB (ff_hot), the gain within 4e-7 of the .ac gain.

## Group-delay spread (stretch row)
- Failed: the model's group delay from 0.1 to 3 GHz spreads by 145 (ss_hot) to 228 ps (ff_hot) against
  the stretch row's 100 ps (model bench at the four corners). The transistors agree: 111 ps at 0.1 GHz
  against 250 ps at 1 GHz at tt.
- Cause: two ends of the band. At 3 GHz, three quarters of the cutoff, the seventh-order 0.1 dB
  Chebyshev ladders are near their delay peak (316 ps at tt), which is the price of the sharp stop band
  that the specification asks for. At 0.1 GHz the gate line's termination sees C_GB (136 pF, about
  12 ohm there) as a poor ground, so the low end loses delay. In the model a C_GB 100 times larger
  brings the spread to 99 ps at tt, which the core's area cannot hold.
- Attempts, each on the model at tt with the block values of the datasheet's model run (C_GB 159.5 pF,
  R_TG 45.6 ohm; spread 210.8 ps as drawn):
  1. A larger C_GB. 300 pF gives 148.8 ps, 600 pF 111.9 ps, 1 nF 104.6 ps, and an ideal ground 99.2 ps.
     Even the ideal ground only just meets the row. A 600 pF C_GB is four times the MIM that the
     decoupling already holds (0.17 mm2), or about 0.07 mm2 of thin-oxide MOS capacitance, which would
     hang on VGB the gate leakage and the VDD or VSS noise that its other plate sees.
  2. The trims 3% and 5% low, which the ladder_nodes row still allows, pull the delay peak at 3 GHz
     down by 8 and 14 ps. With C_GB at 600 pF this gives 107.8 and 104.8 ps.
  3. A larger R_TG lifts the low end's delay. With C_GB at 600 pF, R_TG of 50 ohm gives 103.6 ps and
     55 ohm 97.2 ps, but R_TG must stay near 40 ohm for the return loss at 0.1 GHz (the coils' 30.7 ohm
     is in series with it), and 55 ohm nominal breaks R_TG's own window at the high corner.
- Analysis: a single ideal, lossless seven-section 0.1 dB Chebyshev ladder at 4 GHz already spreads by
  73.5 ps from 0.1 to 3 GHz (218 ps at 0.1 GHz, 289 ps at 3 GHz). The coil loss, the cells and the
  termination's ground take the rest of the 100 ps, so the row cannot be met with this ladder and an
  on-core C_GB.
- Fix: none. The ladder is fixed by the specification and the row is a stretch row; it is printed as
  missed and listed.


## R_TG, R_TD and R_DD outside their windows at the crossings
- Failed: `make crossings` on revision 4d5a855 put R_TG at 38.9 to 60.6 ohm (row 40 to 57), R_TD at
  40.3 to 61.3 ohm (row 42.5 to 57.5) and R_DD at 2.06 ohm (row 2.3 to 3.6), extracted.
- Cause: the kit's generic poly body moves 1.475 to 1 from res low at -40 C to res high at 85 C (about
  14% for process and 5.5% for temperature each way), and its licon heads (61 to 229 ohm each) move more.
  The R_TG and R_TD windows allow 1.425 and 1.353 to 1, so the body alone is too wide for them.
- Attempt 1, re-centring: each resistor was scaled so that its extremes sat evenly in the window. This
  gave R_TG 38.2 to 59.6 ohm, R_TD 40.1 to 60.9 ohm and R_DD 2.19 to 3.76 ohm (block benches on
  schematic copies at tt, ss_cold, ff_hot and the four crossings). The spread is wider than each window,
  so no nominal value fits.
- Attempt 2, a temperature-compensated composite: xhigh_po is the only kit resistor with a negative
  coefficient in its model card (-2.47e-3/K), so legs of it were put in parallel with generic poly.
  ngspice drops that coefficient, and the body does not move with temperature at all. A sizing that
  passes in simulation (R_TG 40.2 to 56.8 ohm) reads 39.1 to 59.2 ohm with the card's coefficient. The
  best sizing that holds both ways spreads 1.447 to 1 (R_TG 39.0 to 59.1 ohm, R_TD 41.1 to 60.4 ohm). It
  was not used.
- Attempt 3, a resistor with a smaller spread: in the kit's high_po model the contact head is about half
  of a short leg. The head spreads 12.5% and has no temperature term, so a 5.73 um leg 0.52 to 1.27 um
  long moves only 1.35 to 1.37 to 1. R_TG is now three legs of 5.73 x 1.27 um, 40.8 to 55.8 ohm. R_DD is
  35 legs of 5.73 x 0.52 um, 2.49 to 3.35 ohm. Both figures are from the block benches on the extracted
  layouts at the seven corners, and both cells keep their outlines and pins. The block benches no
  longer add contact heads by hand, because the high_po model holds them. The macro's sp bench after
  the change gives a return loss of 13.02 dB at tt, 11.57 dB at ss_hot, 12.31 dB at ss_cold_rclow and
  11.54 dB at ff_rchigh. `make zvdd` gives at most 3.91 ohm at ff_hot.
- R_TG went back to generic poly (30 x 28.33 um) afterwards, because the terminations are res_generic_po
  in the specification and high_po is a different resistor. R_TG is again 43.5 to 55.0 ohm at the block's
  three corners and 60.8 ohm with res high at 85 C (`make zvdd`, schematic with head estimates), which is
  the passives of the macro's ss_hot corner and of the crossings. The macro's rows hold there (return
  loss 11.54 dB at ss_hot), and the miss is listed. The high_po legs stay the best figure for R_TG.
  R_DD is not a termination and keeps its high_po legs.
- R_TD stays generic poly and misses. A high_po leg spreads at least 1.346 to 1 against its window's
  1.353. The best sizing found (two legs of 5.73 x 0.52 um beside one of 1.41 x 8 um, schematic, 42.56
  to 57.38 ohm) has 0.06 ohm to spare. R_TD also carries about 5 mA of DC, which would run at about
  0.43 mA/um in 5.73 um legs, four times the current density that the R_TD sizing keeps to.
- Note that the kit's generic_po generator leaves 1.9 um of plain poly between each licon row and the
  resistor marker. Capacitance-only extraction takes it as wire, so every generic_po resistance reads low.
  By hand this is about 3.3 ohm for R_TD at tt (4.1 ohm at ff_rchigh), so R_TD on silicon is nearer
  53 ohm at tt and up to about 65 ohm at the high crossing. This was not simulated.

## Output baseline after a wake: three attempts
Figures are from the nrz bench at tt on the extracted leaf cells unless a corner is named. The base
drifts 87.6 mV (111.3 mV at ss_cold) against a 40.8 mV swing. A linear model of R_TD, the line's series R,
the feed coil, the 1 nF coupling and the load, driven by the cells' current step, lands within 6 to 8 mV
of the bench. It also shows the limit: no drive during the kick can bring both the coil's current and the
coupling's charge to their final values by READY, since that would take +30 to +190 mA and then -20 to
-170 mA, with OUT 0.4 to 5.8 V above VDD.
- Attempt 1, an active DC feed. A PMOS mirror of 2400 x 0.5 um into DT, referenced to an eighth of a cell
  cascoded by VCAS so that it turns on with the cells. The feed coil holds the line within about 60 mV of
  VDD, so the PMOS sat in triode, carried 4.6 mA instead of 14.4 mA and put 14 ohm across R_TD. The
  10 MHz gain fell by 5 dB (lf 5.02 dB) and the drift was 45.3 mV against a 32.5 mV swing. A PMOS in
  saturation needs the line 0.3 V below VDD, and that step would reach the load at every wake. Dropped.
- Attempt 2, extra current during the kick. A copy of 1.4 cells from OUT to VSS with its cascode gate on
  KICK draws 8.5 mA more during the kick. The drift in the judged window fell to 13.4 mV and the eye
  opened to 57%, but only because the window sits on the crest of a larger ring (the model gives 45 mV
  over a later 43 ns window), and the READY margin lost 1.3 ns. Not kept.
- Attempt 3, a smaller feed coil. 0.9 uH, with C_GB cut from 84 to 72 MIM units so that with its wiring
  it matches the 136 pF input coupling and the gate side makes up the coil's 10 MHz droop. The drift fell
  to 17.9 mV (36.7 mV at ss_cold, 29.0 at ss_hot, 11.1 at ff_hot) and the eye is open at the four corners.
  The lf row held (1.39 dB at ff_hot), S21, return loss and stability moved little, and VGB's excursion
  rose from 1.59 to 1.77 mV. It was not landed, because C_GB then falls to about 122 pF at cap low, under
  the decoupling block's own 135 pF row, which the return loss at 0.1 GHz rests on.
- The lf bench was also run at the crossings during these attempts. It gives 1.76 dB at ss, 1.62 V,
  -40 C with res and cap low (1.44 dB at ss, 1.62 V, 85 C, low), over the 1.5 dB row. The crossings
  target did not run lf before.

## Drawing the core's top level
The core (mag/verda_core.tcl, 1906 x 419 um) places the leaf layouts as subcells: the gain cells on a
120 um pitch with the trims under and over cell 2, R_TG beside G6, R_TD in the top left corner, then the
decoupling and the bias turned on its side. Figures are from `signoff run signoff/verda_core.toml` at tt on
the extracted core (capacitance only).
- Failed: LVS found the ports G6, D6 and VSS shorted. Cause: each MIM that the kit's generator draws brings
  its bottom plate up to metal4 along the plate's right edge, and the metal4 branch from N6 to its node
  crossed that strip. Fix: both outer branches leave their trim on the side away from the cells.
- Failed: Magic reported capm.11 and met3.3c where the cell row's VSS met C_GB's bottom-plate sheet.
  Cause: the via stack stopped 1 um short of the sheet, which left a notch of metal3 within 1.34 um of the
  first MIM unit. Fix: the stack's metal3 joins the sheet over its whole height.
- Failed: with wire resistance extracted (`make core-vcas-r`), the cells ran at 3.5 mA instead of 4.84 mA
  and the nodes read 4 to 8% low. Cause: Magic's resistance extraction of the core joins some gate fingers
  and many pieces of VSS through resistors of megohms up to 1e14 ohm; the gain cell alone shows it too
  (46.2 mS with wire resistance against 50.0 mS without). Fix: the core is signed off on capacitance only,
  as every leaf cell is, and the resistance run is read for the VCAS routes alone (12.7 ohm for cell 3,
  against 12.1 ohm by squares plus vias).
- Failed: the first floorplan put every shunt-node pin on the core's edge, 198 um of 2 um metal4 from its
  cell. That is 20 to 32 fF a node and about 4.7 ohm in series with each whole node, which at 3 GHz acts
  like some 470 ohm across the node, about 0.4 dB a node, and capacitance-only extraction cannot show it.
  Fix: the coils are off-core, so each G and D pin is now a 10 x 10 um metal5 pad beside its cell and
  trim, on 6 um metal4 (0.63 ohm to the farthest finger bus, 0.74 ohm for the middle cell, whose routes
  over its trims stay 2 um because wider metal4 needs 0.4 um to the trims' own metal4). The nodes are
  within 0.89% of the ladder values. verda_wires now holds each route as a pi of its C around its R.
- Failed: the cells' 14.4 mA returned along the bottom VSS strap to the VSS pin at its left end, about
  3 mA of it through the decoupling's sheet, which was also the bias's route to the pin, and the bias had
  its own 1.6 ohm metal4 riser. By squares the cells' sources sat -1.8 to +0.9 mV from the bias's ground,
  where the replica sets VGB, and 1 mV is about 1% of cell current. Capacitance-only extraction does not
  see it. Fix: the cells return on a metal5 plane round the shunt-node routes, and the bias and the
  decoupling have their own sheet, which meets the plane at one tie at the strip's right end. By squares
  the cells' sources are now within 0.19 mV of the bias's ground, for any bias current from 0.5 to 1.5 mA.
  verda_wires carries this network (by squares, checked against a 1 um grid solve of the same sheets),
  and the sheet over the decoupling adds 5.2 pF to VGB.

## Ground bounce at wake through the core's VSS network
- Failed: with the core's VSS network in the macro, the wake with a 50 mV input step settled later:
  READY margin 5.03 ns at tt against 15.6 ns with one ground node, 1.70 ns at ss_cold against 3.5 ns, and
  VGB's excursion in a quiet wake rose from 1.56 to 2.51 mV at tt (wake bench at tt and ss_cold; every
  row still met).
- Cause: the cells' current step at wake lifts the plane, the bias's sheet and the decoupling's ground by
  about 1 mV against the VSS pin, where the previous stage's input coupling is referenced. VGB is held by
  that coupling and by C_GB while the cells' sources rise, so the cells start about 1% low and recover
  through the replica. Runs at tt that isolate it: the extra 5.2 pF on VGB alone changes nothing (margin
  5.03 ns to VSS or to the decoupling's ground), and the same netlist with the VSS network shorted gives
  15.6 ns back.
- Fix: the VSS pin is now a metal5 strip 333 um long along the bottom edge under the cells, with two
  bridges beside cell 2's gate trim that pass under the gate-side pad wiring on metal1 and metal2. A sheet
  solve of the drawn metal puts the cells' sources 0.55 to 0.70 mV over the pin (from 1.05 to 1.41 mV)
  and within 0.08 mV of the bias's ground. The wake at tt then gives a READY margin of 17.1 ns and 17.8 ns
  after the input step, and VGB's excursion is 1.89 mV. The bridges add 6 fF to G2 and G6, which puts the
  nodes 1.30% off their ladder values and 0.85% apart between the lines (nodes bench at tt). In CI on
  revision 16804bb the wake after the input step still reads 7.4 ns at ff_hot (16.5 ns with one ground
  node), so some bounce is left there, and VGB's quiet-wake excursion is 1.9 to 3.7 mV.
  The wake with mismatch at ss_cold (20 samples, revision c41b82d) met in every sample, but the worst
  READY margin fell to 0.21 ns, from 2.12 ns before the core's routes and VSS network entered the macro.
  On revision 33a65b2, with R_TD's shelf and R_TG in generic poly, the same run gives 3.43 ns at worst
  (nominal 5.29 ns); the runs do not separate the two changes.

## Low-frequency flatness at the crossings
- Failed: the lf bench at ss, 1.62 V, -40 C with res and cap low gave 1.76 dB against the 1.5 dB row, and
  1.90 dB once R_TG was generic poly again. The shortfall is a plateau from 20 to 200 MHz, 1.9 dB under
  the 1 GHz value, while the four corners stay within 1.38 dB.
- Cause: below a few hundred MHz the gain is set by R_TG and R_TD against the 50 ohm ports, and at 1 GHz by
  the ladders. Res low takes both resistors down by about 19% at -40 C, which drops the low end by 1.9 dB
  between res high and res low while the 1 GHz gain moves by 0.1 dB. At tt the low end already sat 0.7 dB
  under 1 GHz, so the window was not centred.
- Attempt 1, a longer R_TD: 8% and 16% longer gave 1.73 and 1.57 dB at the crossing (lf bench, layout
  rebuilt). The coils' series R takes most of the lift, and R_TD would move further out of its window.
- Attempt 2, a shelf behind R_TD: R_SH of about 13 ohm bypassed by 83 pF of MIM (45 units), so R_TD sees
  VDD through 63 ohm at low frequency and through 50 ohm near 1 GHz. The crossing read 1.36 dB, but the low
  corner put a new dip at 250 MHz, and the capacitor would take 0.04 mm2.
- Attempt 3, the same shelf with its corner near 1 GHz. A sweep of R_SH (8 to 22 ohm) and C_SH (4 to 60
  units) on the lf bench at ss_hot and the crossing found a smaller capacitor better, because the shelf
  then also trims the rise towards 1 GHz. R_SH 12.5 x 55 um (12.9 ohm at tt) with six 30 x 30 um units
  (10.9 pF) balances res high against res low. It is drawn in verda_term_d, between R_TD and VDD, with the
  bottom plates on VDD, and the block's bench judges R_SH and C_SH. On the extracted core the lf bench now
  gives 0.73 dB at tt, 0.67 to 1.22 dB at the four corners (ss_hot the worst) and 0.85 to 1.19 dB at the
  four crossings. The sp rows moved little (return loss 13.59 dB at tt, 11.54 dB at ss_hot), the model
  agreed within 0.16 dB, and its group-delay spread fell to 108 to 202 ps over the corners (177 ps at tt). The price is on the output's
  baseline at wake, which the shelf's R carries too: 97.8 mV of drift at tt against 87.6 mV.

## The wake judged against the awake circuit's DC
- Failed: the wake rows had taken each cell's final current from the 10 ns before the next sleep, 15 to
  68 ns after the previous READY, while the replica alone restores VGB in about 0.5 to 1 us. We now
  take the final currents from an operating point of the same netlist and sample, run just before the
  transient with the awake nodesets (benches/wake.sp). A first cut of that bench put `optran 0 1 1 0 0 0`
  ahead of the op: the op landed with the gate-bias drive's latch set, READY low and 39 mW drawn. Op-only
  runs at tt show why. With a first value of 0, ngspice 45 skips the plain Newton iteration and goes
  straight to gmin stepping, which drops the nodeset (`optran 0 0 0 0 0 0` finds no operating point at
  all). `optran 1 1 1 0 0 0` keeps the plain iteration first and still has no transient fallback, and
  with it the op is awake (14.83 mA from VDD at tt). The benches that ramp their supplies from 0 were
  right with either form, because their operating point is the trivial one.
- Record before any design change, on the circuit of revision b0a990b (extracted blocks), one run of the
  old timeline extended by a wake with the input step down and 0.5 us of quiet after its READY
  (`signoff sim ... wake`, 2020 ns). Margins in ns, the worst per corner first:

  | corner | worst | cold start | edge -0.1 | edge +0.1 | step up | 2 ns pulse | PD in KICK | step down |
  |---|---|---|---|---|---|---|---|---|
  | tt | -29.0 | -20.1 | -4.5 | -4.5 | -29.0 | -19.5 | -4.3 | +42.1 |
  | ss_cold | -17.9 | -0.5 | +16.9 | +16.9 | -17.9 | +14.5 | +16.9 | +38.7 |
  | ss_hot | -28.7 | -14.6 | -3.7 | -4.1 | -28.7 | -7.7 | +4.4 | +34.2 |
  | ff_hot | -18.8 | -18.8 | -2.7 | -2.7 | -16.3 | -17.3 | +1.4 | +1.8 |

  The cells are 2.3 to 2.9% off their DC values at some READY, and 20 ns after READY VGB still sits
  1.0 (ss_cold) to 2.6 mV (ff_hot) from its DC value. READY itself comes 80.5 to 83.9 ns after PD. The
  earlier "met" of ready_after_settle and ready_mismatch came from the pre-sleep reference, which was not
  final.
- Cause: the drive hands VGB over about 2 mV high. With the drive's latch set, the awake operating point
  gives VGB 0.83812 V against 0.83607 V with it off (tt), and the IREF pin moves with it. The drive's own
  7 mA (tail 1 mA, the NMOS mirror's two 3 mA branches) returns through the bias's VSS pin, which reaches
  the chip's ground over the bias's sheet (about 0.3 ohm, spice/verda_wires.spice), and that sheet is
  also the replica's ground. While the drive runs, the replica's ground and so the drive's target sit
  2.1 mV high; when it stops they drop back, and VGB keeps the high value for the replica to take back over
  0.5 to 1 us. With that sheet's resistance set to 0.1 mohm in a scratch copy, VGB with the drive on came
  within 0.17 mV of the value with it off. The same step explains most of VGB's excursion in quiet wakes
  (1.9 to 3.6 mV).
- Fix, the first attempt at the handover: the drive's high-current NMOS sources (the tail MTL, the mirror
  MNF1 and MNO1, and MND) moved to a pin of their own, VSSO, which the core routes on separate metal5 over
  the decoupling to the cells' plane at the strip's right end (0.40 ohm by a grid solve of the drawn
  metal, RVO in spice/verda_wires.spice). The bodies stay on VSS, so the substrate under the replica
  carries no drive current either. With the drive held on, VGB now moves +0.16 mV at tt, -0.01 mV at
  ss_cold, +0.13 mV at ss_hot and +0.41 mV at ff_hot (was +1.68 to +2.42 mV), and the cells move 0.24%
  at most. Both drawn blocks sign off (verda_bias and verda_core: DRC, LVS, their rows, the bias's planted
  fault); with the mirror split below, the core is now 1938 x 435 um. VSSO itself rises about 3.1 mV
  while the drive runs, which only trims the tail current, because both halves of the NMOS mirror sit
  on it. The review of this change found the route model joining VSSO to the plane 0.043 ohm from where
  the layout lands it, next to the tie; with RVO moved to the tie, VGB with the drive held on rises
  0.44 mV at tt and 0.71 mV at ff_hot (0.4% of cell current or less), and the figures below use it.
- The wake rows on the new judgement, with this fix and the loop's below (`signoff sim` at each corner,
  extracted blocks). The wake bench (three wakes from the awake point) gives margins of 14.9 ns (tt),
  6.3 ns (ss_cold, the 2 ns PD pulse), 12.2 ns (ss_hot) and 16.3 ns (ff_hot), and the wakecold bench
  (cold start and three wakes) 52.2, 44.1, 47.7 and 7.3 ns (ff_hot, the cold start). The cells sit
  0.3 to 1.5% from their DC values at READY, and VGB 0.1 to 1.2 mV from its DC value 20 ns later.

## VGB's excursion in a quiet wake (the project's 0.5 mV row)
- Failed: with the handover and the loop mended, VGB still moves 2.2 to 3.2 mV in the wake bench's quiet
  wake (the 2 ns PD pulse) and 1.9 to 3.8 mV in the wakecold bench's, against the 0.5 mV that design
  review R1 set for a gate bias that is never switched. VGB returns within 0.1 to 1.2 mV of its DC value
  by 20 ns after READY, and the READY rule holds at every corner without mismatch.
- Cause: the excursion is the drive at work. At ss_cold, for example, VGB dips 2.8 mV for about 15 ns
  as KICK falls and the drive turns off, and the pin gate's switching kicks the IREF pin by up to 30 mV
  for a few ns. Even with no drive, the cells' own gate charge as they turn on moved VGB by 0.44 to
  0.53 mV on C_GB and the coupling (the first cut, above), so the row sits at the edge of what this
  architecture can give. The drive must stay fast enough to restore a 50 mV input step in 60 ns, so it
  cannot be slowed to trade excursion for time.
- Attempts at the drive and its handover, each recorded above: the PMOS-pair OTA aimed at the isolated
  pin; the symmetric NMOS-pair OTA with a pre-settle switch; the NMOS lvt pair with power-switched
  mirrors, the dummied output switch and the 58 pF pre-settle load, with the switch size and the 120 ohm
  zero from its review; and the drive's own ground return VSSO. None brings a quiet wake under 0.5 mV, so
  the row is marked out of reach and stays printed as unmet.

## The gate-bias drive's loop (third review, W3)
- Failed: the new loop bench (a Tian probe at MIF's gate, the drive held on, the extracted bias in the
  macro) gave phase margins under 45 degrees at every corner. With SWO open the OTA drives CVD alone
  through RVZ: above RVZ's 23 MHz zero its load is 120 ohm, so the loop gain stays near gm x RVZ = 8 and
  crosses at 126 to 270 MHz, among the 1 : 6 mirrors' poles (30.6 degrees at tt, 35.7 at ss_hot, 41.8 at
  ff_hot). With SWO closed the loop held 63 to 78 degrees except at ss_cold, where SWO's 230 ohm against
  VGB's capacitance puts a pole at about 9 MHz, ahead of the zero, and the loop crossed at 15 to 17 MHz
  with 31.8 (10 pF coupling) to 49.4 degrees (153 pF).
- Attempts on the schematic bias in the macro (loop bench with `--schematic`, worst over the switch
  states and couplings of 100 pF and up): RVZ alone at 60 ohm lifted the open state to 58 to 72 degrees
  but dropped the closed state at ss_cold to 38.9. A sixth of each output mirror powered while SWO is
  open (MPT1, MPF1 of one unit; MPT1B, MPF1B of five units switched with SWO) took the open state to 92
  to 117 degrees, crossing at 34 to 50 MHz, and left the closed state as it was (50.1 degrees at ss_cold).
  With that split, RVZ at 180 ohm gave 55.7 degrees at worst (ss_cold, closed) and at 240 ohm 58.0.
- Fix: the mirror split, switched by a new inverter SWPQ from SWN so that the 25 units come on with SWO,
  and RVZ at 180 ohm (20 x 75 um), whose zero at 15 MHz sits under the closed loop's crossover. The
  couplings that the datasheet allows start at 100 pF: under it the closed loop at ss_cold falls below
  45 degrees (31.8 at 10 pF). In the schematic macro the wake bench kept every row with it (margins 9.7 ns
  at tt, 4.1 at ss_cold, 12.2 at ff_hot, against 10.1, 8.6 and 10.0 ns before), and VGB's quiet-wake
  excursion fell from 2.2 to 10.2 mV to 1.4 to 4.2 mV.

## The drive's offset under mismatch
- Failed: judged against DC, the wake with mismatch misses the READY rule in some samples. At tt the
  first eight of CI's 20 samples (`signoff sim ... wake --corner tt`, outside CI) hold one miss, sample
  3 at -34.3 ns with the cells 2.8% off at READY in every wake. `make mismatch-corners` gives 5 misses in
  20 at ss_cold (worst -33.9 ns, sample 3, cells 4.0% off and VGB 2.6 mV from DC 20 ns after READY) and
  4 in 20 at ff_hot (worst -16.5 ns). The wakecold bench at ff_hot, where the cold start sets the
  corner's worst margin, misses in 4 of 20 (worst -20.1 ns, in the same sample 15).
- Cause: the drive hands VGB over at the IREF pin plus its own offset, and the replica then removes
  that offset over 0.5 to 1 us, long after READY. The earlier reference, taken a few tens of ns after
  READY, carried the same offset and so could not see it. At gm/Id of 10 to 14 /V, 2% of cell current
  is 1.4 to 2 mV of VGB, which must hold the offset with the settling. The pair (MIT, MIF, 1000 x 0.2 um
  lvt) alone has about 0.55 mV of sigma, and the 1 : 6 mirrors and the NMOS mirror of single L 0.15
  fingers (MNF1, MNO1) add to it; sample 3 is some 3 sigma off at every corner.
- Attempt 1, a measurement of the offset and one resize, on the schematic bias (loop bench's operating
  point with the drive held on, 10 fixed-seed samples at tt, VGB less the IREF pin): the drive as drawn
  has a mean of +0.40 mV and a sigma of 1.00 mV (worst 1.91 mV). The NMOS output mirror at four times
  the area (MNF1, MNO1 of 10 x 0.3 um fingers, same W/L) gives -0.28 mV and 0.79 mV (worst 1.90 mV), so
  that mirror holds about half the variance and the pair and the PMOS mirrors the other half. Sample 8
  went from -1.37 to -1.90 mV with it, so no one device group is enough. Not landed.
- Attempt 2, the same measurement with the pair at four times the area (MIT, MIF 2000 x 0.4 um, through
  a scratch copy of the loop bench that finds MIF by its nets alone): 0.82 mV of sigma alone and 0.61 mV
  with the mirror resize too (mean -0.33 mV, worst 1.43 mV). The larger pair loads OFB, and the loop's
  phase margin at tt falls from 74.5 to 58.9 degrees (schematic). Two samples stay near -1.4 mV with
  both resizes, so the PMOS mirrors and the replica copies carry the rest. Not landed, because 1.4 mV
  still leaves no room for settling in the 2% rule.
- Attempt 3, the offset stored on a capacitor at MIF's gate, on a scratch copy of CI's extracted wake
  decks (revision 1900505, tt): MIF's gate on a net of its own with MSA and MSAP, 5 pF of MIM from it to
  OFB, and a switch pair like MSA, MSAP from OFB to IREF. In the pre-settle the OTA settles VD on IREF
  while the capacitor holds VD less IREF; once SWO closes, OFB follows VGB and the stored voltage takes
  the offset out. The added devices sat last in the deck, so each sample kept its draws (sample 20 with
  the capacitor shorted and the switch left out gave CI's -110.70 ns). The mismatch part went: in sample
  20 VGB's distance from DC 20 ns after READY came within 0.22 to 0.23 mV of the typical circuit's in all
  four wakes after a long sleep or a 2 ns pulse (0.95 to 1.29 mV before). But a systematic error of about
  -2 mV came in with it: at tt the wakes with the step down ended VGB 2.1 to 2.3 mV low, and the margins
  fell to -85.9 ns (2 ns pulse, step down), -64.5 ns (long sleep) and -29.4 ns (40 ns sleep); the wakes
  with the step up kept 11.9 to 24.7 ns. Two causes, seen on VGB, IREF, OFB and MIF's gate in one long-
  sleep wake: the OTA holds MIF's gate 0.5 to 1.4 mV above IREF in the pre-settle, where one sixth of
  its output mirrors runs, but 0 to 0.5 mV under it in the closed loop, so the stored voltage is not the
  closed loop's offset; and IREF is kicked by 10 to 50 mV around the end of the pre-settle (the TG's gates switch at 8.5 ns, KICK
  and SWD rise at 19 ns), which adds 0.7 to 0.8 mV to the sample. Not landed.
- Fix: none after three attempts. Storing the offset works for the part that mismatch makes, so the
  next design would store it with the OTA in its closed-loop state (all of its output mirrors on) and
  sample it before KICK and the TG switch, which changes the drive's timing and its loop; the row stays
  listed in signoff/pending with its figure as drawn.
- Also found at the crossings: the loop at ss, 1.62 V, -40 C with res and cap low has 44.7 degrees
  (extracted), against 52.0 at ss_cold. RVZ and CVD both sit low there, so the zero moves up. On the
  schematic RVZ of 240 and 300 ohm lift that crossing from 48.5 to 52.3 and 54.3 degrees; not drawn.
  That was at 100 pF of input coupling; with the range from 110 pF it has 45.61 degrees (see Return loss
  through the input coupling).

## A wake after a long sleep
- Failed: every wake in the wake bench followed a 40 ns sleep, and the wakecold bench has no input step.
  The bench now also wakes from the powered-down operating point of the same netlist, which is a sleep
  long enough for every floating node to reach its leakage balance, with the 50 mV step up and down
  (`signoff sim ... wake`, extracted blocks). On the circuit of revision 2ab73de the READY margins were
  17.6 and 4.9 ns (step up, down) at tt, 1.3 and -2.9 ns at ss_cold, -5.2 and 9.3 ns at ss_hot, and 17.0
  and 15.3 ns at ff_hot.
- Cause, first part: the drive's output VD floats on CVD while the drive is off, and in that operating
  point it sits at 0.207 V (tt), 1.009 V (ss_cold), 0.089 V (ss_hot) and 0.174 V (ff_hot), 120 to
  760 mV from VGB. The pre-settle then starts far from the target.
- Attempt 1: RVH, about 100 kohm of generic poly from VD to VGB. VD's leakage is 1.4 nA at ff_hot, so VD
  now sleeps within 0.15 mV of VGB. Margins (up, down): 10.0 and 9.9 ns at tt, 0.1 and -0.7 ns at
  ss_cold, -1.0 and 3.4 ns at ss_hot, 18.0 and 15.5 ns at ff_hot. Not enough alone.
- Cause, second part: the drive starts late. After a long sleep the OTA came on 7 ns (ff_hot) to 13 ns
  (ss_cold) after PD's release, through weak gates (WIN, EN and ONB drive 40 to 400 um of gates from
  2 to 4 um devices), and SWO closed 14 to 33 ns after the release, so VGB carried the input step until
  then and the drive had only 50 ns left to settle it. In a 40 ns sleep the sleep-entry drive is still
  running at the release (SWO closed at ss_cold), which is why the old wakes never showed it.
- Attempt 2, on a copy of the extracted netlist: RDL1 at half its length, pre-settle about halved.
  ss_cold 16.4 and 3.7 ns, ss_hot 5.1 and 7.2 ns.
- Attempt 3, the same copy: the enable path at three times its width (MLWP0, MLWP1, MLEN1, MIEP, MIEN,
  MLON0, MLON1, MIOP, MION) with RDL1 as drawn. ss_cold 4.5 and 3.7 ns, ss_hot 0.0 and 6.6 ns.
- RDL1 at a quarter with the wider gates gave similar margins but raised the quiet-wake VGB excursion at
  ff_hot from 2.0 to 5.1 mV. Not kept.
- Fix: RVH, the wider enable path and RDL1 at 70 um, drawn. The OTA is now on 3.5 to 6.7 ns after the
  release and SWO closes at 9 to 20 ns. Long-sleep margins (up, down): 17.4 and 12.3 ns (tt), 16.5 and
  7.1 ns (ss_cold), 7.3 and 9.3 ns (ss_hot), 18.2 and 15.7 ns (ff_hot). The three wakes from the awake
  operating point keep 14.9 (tt), 12.1 (ss_cold), 12.1 (ss_hot) and 7.4 ns (ff_hot, down from 16.3), the
  wakecold bench 17.1 (down from 52.2), 44.3, 47.7 and 7.3 ns, and the loop bench the same phase margins.
  The bias is 8 um taller.
- Still failing under mismatch: in CI's 20 samples at tt (revision 3decf4d) 7 miss the READY rule, the
  worst by 134.8 ns (sample 20, long sleep, step up); the three wakes from the awake point alone miss in
  5. This is the drive's offset of ready_mismatch, now seen after long sleeps too. The samples' draws
  moved with the new devices, so they do not compare one by one with the earlier run's.
- CI's time grew with the long-sleep wakes: `.ci/run` took 31.0 minutes in a clean clone of 6bc73d0, the
  drawn blocks' runs following the macro's, whose last four wakecold runs held half the cores. The
  blocks now run in a lane beside the macro (28.3 minutes on 3decf4d, on a slower host). A first try ran
  three blocks at once through make's jobserver, which the sequencer's flow bench inherited, and ORFS
  stopped at its floorplan; every signoff run now starts with make's variables removed.

## A short PD pulse with the input step
- Failed: the wake bench's 2 ns PD pulse carried no input step, and its steps followed 40 ns sleeps. With
  the 50 mV step at the release of a 2 ns pulse (`signoff sim ... wake`, extracted blocks, the pulse
  released 0.9 ns before a CLK edge) READY came early: margins (step up, down) -22.8 and 10.2 ns at tt,
  -96.9 and -0.7 ns at ss_cold, -74.6 and -15.6 ns at ss_hot, -5.5 and 16.3 ns at ff_hot.
- Cause: PDA came from the sequencer's buf_2, which slews about 0.22 V/ns into the bias's power-down
  gates and their wiring (near 1 pF). A 2 ns pulse took PDA to about 0.6 V, so the bias's SEEN latch
  stayed set and the bias never slept, while the sequencer, which sees the raw PD, ran a whole wake.
  With SEEN set the drive's window opens only while KICK is high, so nothing held VGB against the step
  until KICK, and the drive that started late handed VGB back off its value.
- Fix, in the sequencer: PDA = PD | ~wake_run_n (a kit or2b into a buf_8), and the synchroniser has a
  third flop that releases the wake count. PDA rises with PD and falls at the synchroniser's second edge
  after the release, so every pulse that resets the wake path keeps PDA high for at least half a clock
  period more (2.6 ns for a release just before CLK falls, the bench's new phase), at the rail within
  it. The bias now wakes two cycles before KICK at every phase, which was the old worst phase, and READY
  comes one cycle later, 83 to 89 ns after the release. PDA is high while RST_N is low.
- Result (same bench, the pulse released 2.3 ns into CLK high): pulse margins (up, down) 17.7 and 15.6 ns
  at tt, 16.6 and 10.3 ns at ss_cold, 9.6 and 12.6 ns at ss_hot, 7.3 and 16.7 ns at ff_hot. The bench's
  worst margin is 13.7 (tt), 7.1 (ss_cold), 7.3 (ss_hot) and 7.3 ns (ff_hot), as before, and the three
  wakes from the awake point at ff_hot rose from 7.4 to 16.5 ns. The quiet-wake VGB excursion moved to
  2.39, 2.72, 3.17 and 1.74 mV (was 2.60, 2.56, 2.94 and 2.03 mV), since a 2 ns pulse is now a real sleep.
- The flow's slack at the slow corner is 0.096 ns (was 0.089), at the fast one 0.239 ns (was 0.101).
- Worse: the quiet-wake VGB excursion in the wakecold bench at ff_hot, 7.07 mV (was 2.29 mV), in the
  wake released 0.1 ns after the synchroniser's edge after a 40 ns sleep (`signoff sim ... wakecold`).
  The sleep-entry drive (SLP, about 30 ns after PDA rises) now ends 3 ns after the release, while PDA
  falls 10 ns after it, so the drive is off for about 4 ns and restarts with its output switch half
  open, and VD meets VGB 36 to 63 mV apart. Any sleep whose SLP window ends a few ns before PDA falls
  does this; the old sequencer met it with sleeps some 5 to 10 ns shorter (estimate, not run). The row is
  already out of reach and the READY margin of that wake is 16.7 ns; the drive's logic is not changed.
  Wakecold at the four corners otherwise keeps its margins: 17.0 (tt), 44.5 (ss_cold), 48.1 (ss_hot) and
  7.3 ns (ff_hot, the cold start).

## Return loss through the input coupling
- Failed: the sp bench joined its ports to IN and OUT through the test set's 10 uF DC blocks, not through
  the coupling that the datasheet asks of the system. Through 100 pF of MIM (50 units at cap high) and the
  1 nF output coupling, the worst return loss from 0.1 to 2.5 GHz was 9.95 dB at ss_hot, at 0.1 GHz,
  against 11.54 dB through the DC blocks. With 51 units (104.0 pF) it was 9.98 dB, with 53 units
  (108.1 pF) 10.05 dB and with 74 units (151.0 pF) 10.52 dB (sp deck by hand, extracted blocks).
- Cause: at 0.1 GHz the input sees the four gate coils' fixed 30.7 ohm and R_TG (61 ohm with res high at
  85 C) in series with the reactance of the coupling (16 ohm at 100 pF) and of C_GB. S21, bandwidth, stop
  band and mu move by 0.02 dB or less. A series capacitor cannot take mu under 1, since any passive
  source seen through it is still passive.
- Not tried: a larger C_GB or a lower R_TG. By estimate about 4% more C_GB would carry 100 pF, but the decoupling
  block and the core would be drawn again and VGB's time constant, which sets how fast the replica takes
  back the drive's offset (ready_mismatch), would grow with it. A lower R_TG worsens R_TG's listed miss
  at ss, 1.62 V, -40 C with res low (38.88 ohm against 40).
- Fix: the input coupling's range now starts at 110 pF. The sp bench runs twice more with the DC blocks
  altered out and the least whole MIM units that reach 110 and 150 pF at the corner, and two project
  rows hold S11 there. Return loss through 110 pF: 11.41 dB (tt), 10.84 (ss_cold), 10.08 (ss_hot) and
  11.88 dB (ff_hot), and 10.10 dB or more at the four crossings. The loop bench sweeps from 110 pF too,
  which lifts the drive's loop at ss, 1.62 V, -40 C with res and cap low from 44.67 to 45.61 degrees. The
  sp deck takes 11.2 s of CPU a run at tt instead of 6.7 s, because each sp analysis solves its operating
  point again.

## A powered-down operating point with the cold start undone
- Failed: in CI's run of d03ed7b, 3 of the 20 wake samples at tt gave no figure: after the long sleeps
  READY never rose. Their powered-down operating point had settled with the cold start's flops in reset
  (cold_run_n and csync_1 low), a valid DC state of a latch that the nodeset only suggests, so the
  release started a whole cold start.
- Fix: build/seq/seq_cold_done.spice (tools/seq_nodeset.py --ic) holds the cold start's flops at their
  done state in each transient's initial operating point, which is the state that PD never changes. The
  three samples then wake: long-sleep margins (up, down) -2.76 and 15.71 ns (sample 1), 17.82 and 12.10
  (sample 9), -2.77 and 14.78 ns (sample 10), by hand runs of CI's decks. The nominal wake at tt reads as
  before.

## Magic's crash in the core's flattened DRC
- Failed: CI's run of a514897 stopped on the core's configuration, because Magic 8.3.629 ended with
  signal 11 in the flattened full-rule DRC (5 of 16 runs here, none in 16 runs of the decoupling block
  alone).
- Cause, in the tool: at the metal3 edge of the decoupling array at x 985.9 um, the capm.11 rule reads
  its rectangles past the end of a stale wide-metal list (gdb, drcTile), so the rectangle is garbage.
- Fix: none in the layout. The item is listed with a tool: reason, and `make core-drc` (in make test)
  runs the same full rules on the core's GDS read back with its hierarchy, with no error.
