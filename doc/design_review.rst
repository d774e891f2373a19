Verda design review
===================

Every finding of the reviews of the plan and of the first cut, with its failing case, its severity,
the fix (or the reason there is none) and the test or run that covers it. Severity is high where a
binding row of the specification could fail, medium where a budget or port condition fails, and low
for a weakness with margin. Figures come from CI's ``signoff run signoff/verda.toml`` of revision
4d5a855, or from the runs named in the row; rows D6 and D7 from revision 16804bb, rows D8 to D10 from
revisions 33a65b2 and ad01a97 (the same circuit), rows D11 to D13 and the third review's from runs on
revision 4f607fa, rows D14 to D16 from ``signoff sim`` runs of their own changes. Every drawn block (gain cell, bias, terminations, trims and
decoupling) is extracted from its Magic layout, and the sequencer is its kit-cell netlist. Corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and ff_hot (ff, 1.98 V, 85 C).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - 2% of cell current is 2 mV of VGB, and VGB settles through the replica in 110 to 700 ns.
     - high
     - VGB from the IREF replica, never switched; the cells are cut at VCAS. Since F1 a gate-bias
       drive restores VGB on every wake.
     - wake bench, project row ``vgb_still_on_wake`` (0.5 mV): missed, 1.57 mV (tt) to 3.39 mV
       (ss_cold) in quiet wakes, listed. The READY rule holds (R8).
   * - R2
     - A clock in power-down costs 3 to 5 uA a gate; a gated clock can hide PD.
     - high
     - one static kit gate stops CLK ahead of every flop; PD resets the wake flops.
     - pd bench at ff_hot with CLK running: 0.198 uA (limit 5). Icarus bench 154 of 154.
   * - R3
     - Return loss at 0.1 GHz is set by the coils' 30.7 ohm with R_TG and C_GB.
     - medium
     - C_GB about 150 pF; R_TG now 45.6 ohm body (F8).
     - sp bench at every corner: worst 11.6 dB (ss_hot, 0.1 GHz).
   * - R4
     - R_TD's AC ground is VDD behind 1 nH of package.
     - medium
     - damped C_DD (2.8 ohm, 147 pF); every bench has the package.
     - ``make zvdd``: worst 4.26 ohm (limit 5). Decoupling drawn, rows of verda_decap met.
   * - R5
     - Small-signal benches could linearise a sleeping or kicked circuit.
     - high
     - nodesets of the awake sequencer and bias; the benches print the state; no figure unless awake.
     - sp, lf, noise and vcas benches; awake-range sweep (F3).
   * - R6
     - IREF's pin loses compliance at ss_cold or has no path in power-down.
     - medium
     - low-voltage cascode replica, native cascode gated from the pin.
     - wake bench at ss_cold: pin 0.892 V awake and asleep, 0.73 V of headroom.
   * - R7
     - A failed operating point silently becomes a transient.
     - high
     - supplies ramp from 0; ``optran 0 1 1 0 0 0``.
     - wake, burst, pd benches.
   * - R8
     - One benign wake does not show the worst case.
     - high
     - five wakes at the synchroniser's edge +-0.1 ns, in CLK high, a 2 ns pulse, PD during KICK,
       and the tolerated input step in one of them; mismatch at ss_cold and ff_hot as a make target.
     - wake bench: margin 15.5 (tt), 3.7 (ss_cold, the 2 ns pulse), 15.9 (ss_hot), 15.8 ns (ff_hot).
       ``make mismatch-corners``: see below.
   * - R9
     - Flatness, group delay and stability were not budgeted.
     - medium
     - flatness within -3/+2 dB; mu row; lf row from 10 MHz.
     - sp: S21(3 GHz) - S21(1 GHz) +1.0 dB at tt; mu 1.0067. Model bench: group-delay spread 145
       to 228 ps (stretch row missed, D5).
   * - R10
     - CI time of the wake runs.
     - medium
     - see F10.
     - see F10.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - S1
     - PD during the cold start reset its count.
     - high
     - the cold count is reset by RST_N only.
     - wake bench (PD released and pulsed inside the cold start); Icarus case 3.
   * - S2
     - The previous stage's DC steps at PD's release.
     - high
     - gate-bias drive (F1); the Ports table states 50 mV behind at most 150 pF.
     - wake bench, row ``ready_after_dc_step`` at every corner: margin 16.5 to 18.0 ns.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - F1
     - 100 mV step: cells 26 to 36% off at READY; cold start 950 of 1000 ns at ff_hot; VGB 0.53 mV.
     - high
     - an OTA drives VGB to the isolated IREF pin from PDA's fall to shortly after KICK's fall; KICK
       10 cycles, READY 4 after; cold start 80 cycles. Three attempts in the design notes.
     - wake bench: READY rule with the 50 mV step met at every corner (margin 16.5 to 18.0 ns), and
       the plain wakes' margin 3.7 (ss_cold) to 15.9 ns, 13.7 ns or more in all 20 mismatch samples at
       tt. VGB in quiet wakes 1.6 to 3.4 mV, over the 0.5 mV row (listed). Changed plan reviewed: G1
       to G8; the drawn bias: D1.
   * - F2
     - S21 at 30 MHz 8.6 dB under its 1 GHz value.
     - medium
     - 2.2 uH feed coil; couplings of 136 pF (at most 150) and 1 nF asked of the system.
     - lf bench, project row ``lf_flatness`` (1.5 dB): 1.01 (tt) to 1.42 dB (ff_hot).
   * - F3
     - sp not awake at one point of the range.
     - high
     - nodeset of the bias's awake nodes (benches/awake_bias.spice).
     - ``make awake-range``: see below.
   * - F4
     - The 2% guard voids good mismatch samples.
     - medium
     - flags plus each cell within 10% of the mean; 2% for settling only.
     - tests/test_post.py; sp mismatch rows.
   * - F5
     - Cell currents read by device name fail on extracted cells.
     - high
     - read from the drain line's coil currents.
     - every bench runs on the extracted gain cell.
   * - F6
     - PD high with RST_N low clocks every flop: 75 uA at ff_hot.
     - high
     - the clock gate closes while RST_N is low.
     - pd bench, the larger of the windows with the cold start done and with RST_N low: 0.198 uA at
       ff_hot; Icarus case 2 and the reset test.
   * - F7
     - A cascode gate is a negative resistance; about 1 nH of route could oscillate near 13 GHz.
     - high
     - route R and L per cell in the wire model; RG (62 ohm) and a 0.52 pF MIM at each cascode gate.
     - vcas bench, project row ``vcas_stability``: least Re(Z) 6.08 to 6.10 ohm at every corner.
   * - F8
     - Return loss 10.09 dB at ss, 1.62 V, -40 C with res and cap low.
     - medium
     - R_TG 30 x 28.33 um.
     - sp at the corners and the crossings: worst 11.59 dB.
   * - F9
     - Noise figure at the circuit's temperature with a noisy load.
     - low
     - referred to 290 K; noiseless load.
     - noise bench: 4.91 dB (tt), 3.99 (ss_cold), 5.45 (ss_hot), 5.90 dB (ff_hot) after D2.
   * - F10
     - CI at 29 to 34 minutes before any extraction.
     - medium
     - cold start 80 cycles, wake bench 1.375 us, merged gain-cell netlist (96 fingers into 2),
       wakestep folded into wake.
     - ``make test`` in ``.ci/run`` took 1551 s (26 minutes) on 8 cores on revision 16804bb, with every
       drawn block extracted in the macro and signed off alone, and the core signed off (1330 s before
       the core). One wake run takes 5.0 min at tt with the drawn bias
       (3.3 to 4.2 min with its schematic), over the 4-minute goal; grounding the bias's couplings under
       0.5 fF would save 10% and move VGB's excursion by 4%, so it was not done.
   * - F11
     - Review table not where the specification keeps it.
     - low
     - this file; documents in doc/.
     - this file.
   * - F12
     - Long file openings, few bare-label comments.
     - low
     - style pass over the macro, benches and RTL.
     - reading.

Review of the gate-bias drive
-----------------------------

The changed plan for F1 was reviewed by a reviewer who had only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - G1
     - At ss, -40 C, 1.62 V the output switch and the pin gate barely conduct near 0.87 V.
     - high
     - the switch was already lvt (150 N / 80 P um: 230 ohm at ss, -40 C); a switch of 43 ohm or
       less made VGB worse (design notes). The pin gate is now 48 / 24 um lvt (0.5 kohm, was 3 kohm).
     - bias block bench at ss and fs, -40 C, 1.62 V: steps of +-50 mV within 1.3% at READY.
   * - G2
     - Charge left on the input coupling spreads onto VGB after the switch opens.
     - high
     - shown inside 2% from READY to READY + 100 ns at five corners, both step signs.
     - bias block bench (0.53 to 1.30% worst); wake bench window after READY.
   * - G3
     - Offset budget: 0.79 mV in five samples on top of 1.3 to 1.6% of corner residual.
     - high
     - open: the budget takes about 1.47 mV of 1.43 mV (sigma from five samples, pessimistic since the
       mirror copies share one draw with m=). Separate instances and larger mirrors come next.
     - wake mismatch: 20 samples at tt in CI (worst 13.7 ns); ``make mismatch-corners`` worst
       margin 2.12 ns (ss_cold) and 15.37 ns (ff_hot), every sample met.
   * - G4
     - An 8 ns PD low pulse in a sleep leaves the switch closed and the pin gate open all sleep.
     - high
     - the override was tried and dropped (it left VGB carrying the cells' turn-off charge into the
       sleep). The drive's logic already gates it with PDA through its own RC window.
     - tests/cases/bias_pd.sp: PD low pulses of 2 to 65 ns and PD high pulses of 2 to 40 ns; switch
       open, OTA off and pin gate on after every pulse at tt, ss_cold and ff_hot.
   * - G5
     - Power-down leakage through the OTA's mirrors.
     - medium
     - the tail switch was already there, with regular-Vt switches ahead of every lvt mirror.
     - block 0.101 uA at ff_hot (bias block bench, schematic); pd bench 0.198 uA for the macro.
   * - G6
     - Small input couplings are the stability worst case.
     - medium
     - the loop rang at 24 MHz with 1.8 or 47 pF at ss, -40 C; the zero is now 120 ohm.
     - bias block bench with 1.8, 47 and 150 pF: within 0.31% at READY.
   * - G7
     - The 19 ohm zero times Gm is above 1.
     - low
     - dropped: Rz of 10 and 1 ohm made VGB move 2.1 and 3.9 mV; Rz is 120 ohm (G6).
     - bias block bench; no phase-margin plot was made.
   * - G8
     - The tail's VDS of 0.21 to 0.26 V spreads Gm by 2x.
     - low
     - none yet: the tail current spreads 1.4x (0.83 to 0.88 mA at 0.24 to 0.32 V), not 2x.
     - bias block bench.

Findings of the drawn core and the datasheet runs
-------------------------------------------------

These came up in the runs themselves, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - D1
     - The extracted bias in the macro: VGB moved 17 to 32 mV in quiet wakes and the READY margin fell
       to -64 ns at ss_cold. The IREF pin's wiring ran beside KICK's (75 fF) and the drive's RC-timed
       logic ran 2.5 times slow on 150 to 350 fF of wiring a net.
     - high
     - the drive's target and loop nets first in every channel and among the trunks, with wide gaps and
       VSS beside them; the logic's delays beside the logic, resized for the drawn wiring; KICK 10
       cycles and READY 4 after it, so the drive ends 5 ns earlier at the same READY time.
     - wake bench on the extracted bias at the four corners: READY margin 3.7 (ss_cold) to 15.9 ns, with
       the 50 mV step 16.5 to 18.0 ns; block bench VGB excursion 22.4 mV before, 1.7 mV after.
   * - D2
     - The noise bench read 50.6 dB at ff_hot: the first .noise analysis of an ngspice run found its own
       operating point powered down after gmin and source stepping failed.
     - medium
     - the bench runs the analysis twice and keeps the second; the post fails if its gain is more than
       2% off an .ac run at the same points.
     - noise bench at ff_hot: 5.89 dB, gain 2e-10 off the .ac gain; tests/test_post.py.
   * - D3
     - NRZ data from READY: the output's baseline drifts 74 to 111 mV over the first 43 ns against a
       data swing of 31 to 47 mV, so the eye is closed there.
     - high
     - none landed. The cells' 14.4 mA step at wake flows through R_TD and the output coupling until
       the 2.2 uH feed coil takes it. Three attempts (an active PMOS feed, current during the kick, a
       0.9 uH coil with C_GB matched to the input coupling) are in the design notes; the best opens the
       eye at every corner but takes C_GB under its 135 pF row. Listed in signoff/pending.
     - nrz bench (tests/cases/datasheet.toml) at tt, ss_cold, ss_hot and ff_hot.
   * - D4
     - The flow bench did not time the clock gate's enable path: OpenSTA breaks the gated-clock loop
       at the enable gate.
     - low
     - flow/enable.tcl times the enable on a copy of the routed netlist with u_cg/A cut from cg_en and
       held high, against CLK's edges at the gate: 0.43 ns setup slack at ss, -40 C; 0.47 ns hold slack
       at ff, -40 C. Both count in flow.slack_slow_ns and flow.slack_fast_ns.
     - flow bench; tests/test_flow_report.py.
   * - D5
     - The model's group-delay spread, 0.1 to 3 GHz, is 145 to 228 ps against the stretch row's
       100 ps.
     - low
     - none: the Chebyshev ladders' delay peak near 3 GHz and C_GB's impedance at 0.1 GHz set it. An
       ideal lossless ladder alone spreads 73.5 ps; three attempts on the model are in the design notes.
     - model bench at the four corners; stretch row, listed. With R_TD's shelf (D8): 108 (ss_hot) to
       202 ps (ff_hot), CI on revision ad01a97.
   * - D6
     - The first top-level floorplan put the shunt-node pins on the core's edge: about 4.7 ohm of
       metal4 in series with each whole node, some 0.4 dB a node at 3 GHz, invisible to
       capacitance-only extraction.
     - medium
     - pads for the off-core coils beside each cell, 0.63 to 0.74 ohm; verda_wires carries each
       route as a pi of its extracted C around its R, and so does the model.
     - signoff/verda_core.toml (core_nodes); nodes and sp benches; model bench.
   * - D7
     - The cells' return current shared the VSS strap with the bias's ground: a cell's source sat -1.8
       to +0.9 mV from the replica's, about 1% of cell current a millivolt.
     - medium
     - a metal5 plane for the cells with the VSS pin along their edge, and a separate sheet for the bias
       and the decoupling joined to it at one tie: within 0.08 mV (sheet solve). verda_wires carries
       the network; without the edge pin the ground bounce at wake cost 10 ns of READY margin.
     - signoff/verda_core.toml; every macro bench through spice/verda_wires.spice.
   * - D8
     - lf_flatness at the crossing ss, 1.62 V, -40 C with res and cap low: 1.76 dB against 1.5 dB (1.90 dB
       with R_TG generic poly, D9). Res low takes the low end down against the 1 GHz value.
     - medium
     - a shelf in verda_term_d: R_SH 12.9 ohm with C_SH 10.9 pF between R_TD and VDD, which lifts the low
       end and centres the row between res high and res low. 0.67 to 1.22 dB at the four corners and 0.85
       to 1.19 dB at the crossings. Three attempts are in the design notes.
     - lf bench at the corners (CI) and the crossings (``make crossings``); verda_term_d's rows r_sh and
       c_sh; the model carries the shelf.
   * - D9
     - R_TG was drawn as high_po legs to meet its 40 to 57 ohm window at the crossings, but the
       terminations are res_generic_po.
     - medium
     - R_TG is generic poly again (30 x 28.33 um). It reads 60.8 ohm with res high at 85 C (the passives
       of ss_hot and of a crossing) and 38.9 ohm at the low crossing, outside its window; listed. The
       macro's return loss holds: 11.54 dB at ss_hot.
     - ``make zvdd``; term_g_r at the crossings; sp bench.
   * - D10
     - R_DD, planned as about 2.8 ohm of res_generic_po, spread to 2.06 ohm at the low crossing against
       its 2.3 to 3.6 ohm window.
     - low
     - R_DD is 35 high_po legs of 5.73 x 0.52 um, 2.49 to 3.35 ohm, because its contact heads spread less
       and have no temperature term. R_DD is not a termination.
     - decap_z at the corners and crossings; ``make zvdd`` (at most 3.91 ohm at ff_hot).
   * - D11
     - Judged against DC, the wake with mismatch misses the READY rule in 4 of 20 samples at tt (worst
       -39.0 ns), 5 of 20 at ss_cold and 4 of 20 at ff_hot: the drive hands VGB over at the pin plus its
       own offset (the pair alone about 0.55 mV of sigma, with the mirrors' share on top), which the
       replica removes over 0.5 to 1 us.
     - high
     - none yet. Larger pair and mirror devices, measured on the schematic, take the offset's sigma from
       1.00 to 0.61 mV only (worst 1.43 mV) and cost 16 degrees of loop margin; a handover that ends on
       the replica comes next. Listed (ready_mismatch, mismatch_corners).
     - wake bench with 20 samples at tt (CI) and ``make mismatch-corners``.
   * - D12
     - The drive's loop at ss, 1.62 V, -40 C with res and cap low: 44.7 degrees, RVZ and CVD both low.
     - medium
     - none drawn; RVZ of 240 or 300 ohm gives 52.3 or 54.3 degrees on the schematic. Met since D15.
     - loop bench at the crossings: 45.6 degrees from 110 pF.
   * - D13
     - The wake bench after an input step at ff, 1.98 V, 85 C with res and cap high: READY margin -3.0 ns.
     - medium
     - none yet; listed.
     - wake bench at the crossings.
   * - D14
     - Long sleep, 50 mV step: READY up to 5.2 ns early. VD had leaked off VGB, and SWO closed 14 to 33 ns
       after the release.
     - high
     - RVH holds VD at VGB; wider enable gates; RDL1 halved.
     - wake bench, long-sleep wakes: 7.1 ns or more.
   * - D15
     - S11 through 100 pF of input coupling: 9.95 dB at ss_hot, 0.1 GHz.
     - high
     - input coupling from 110 pF; the loop bench sweeps from there too.
     - sp rows s11_band_cin_low and s11_band_cin_high: 10.08 dB or more; loop 52.7 degrees or more.
   * - D16
     - 2 ns PD pulse, 50 mV step: READY up to 97 ns early. PDA's buf_2 never cleared the bias's SEEN
       latch.
     - high
     - PDA held until the synchroniser's second edge, buf_8; third synchroniser flop.
     - wake bench, pulse wakes: 7.3 ns or more.

Third review, of the drawn core
-------------------------------

These findings came from reading the drawn core's netlists, benches and posts, with a clean-clone CI run
and runs at the corners. The wake figures below come from ``signoff sim`` runs of the wake and wakecold
benches at each corner on the extracted blocks, after the changes in this section.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - W1
     - The wake was judged against currents taken 15 to 68 ns after the previous READY, while the replica
       restores VGB over 0.5 to 1 us. Judged against the awake circuit's DC, the old timeline missed the
       READY rule at every corner (-29.0 ns at tt, -17.9 at ss_cold, -28.7 at ss_hot, -18.8 at ff_hot),
       because the drive handed VGB over about 2 mV high: its own 7 mA lifted the replica's ground.
     - high
     - every wake judged against the DC cell currents of an awake operating point of the same netlist
       and sample; the input step in both signs; a 0.5 us window after one READY. The drive's NMOS
       sources return on their own pin, VSSO (design notes).
     - wake bench: margins 14.9 (tt), 6.3 (ss_cold), 12.2 (ss_hot), 16.3 ns (ff_hot); wakecold bench:
       52.2, 44.1, 47.7, 7.3 ns (ff_hot, the cold start). Under mismatch 4 of 20 samples at tt miss
       (worst -39.0 ns): the drive's offset, D11, listed. tests/test_post.py: a slow tail that the old
       reference passes fails against DC, and a missing or garbled reference fails.
   * - W2
     - The awake guard could not see the drive's latch: with it set the macro drew 39 mW and the
       small-signal benches still printed figures.
     - high
     - the sp, lf, noise, vcas, pwr and model benches print the drive's enable and the VDD current; no
       figure unless the enable is low and the VDD current less the cells is the bias's own 5 x IREF
       within 50%.
     - tests/test_awake.py: the drive-on state printed by the sp bench at tt (39.2 mW, 7.1 mA of bias
       share) is refused; the four corners' awake states are accepted.
   * - W3
     - The drive's loop stability was never shown; it had rung at 24 MHz with a small input coupling.
     - high
     - the loop bench: a Tian probe at the drive's feedback node, the drive held on, both switch states,
       input couplings over the range the datasheet allows; locked row drive_stability.
     - loop bench at the four corners: 30.6 to 41.8 degrees with SWO open and 31.8 at ss_cold closed
       before; after a sixth of the output mirrors while SWO is open and RVZ at 180 ohm, 70.8 (tt), 52.0
       (ss_cold), 64.6 (ss_hot) and 76.6 degrees (ff_hot), couplings 100 to 150 pF (then the Ports table's
       minimum). At one crossing 44.7 degrees, D12.
   * - W4
     - Every power-down lifts the drain line over VDD: M2's drain reaches 2.31 V at ff_hot.
     - high
     - open for the next work: the cells turned off over several L/R of the feed network, or the line
       clamped at sleep entry.
     - open; listed in signoff/pending.
   * - W5
     - CI had no room left: 39.7 minutes and about 265 CPU-minutes, 71% of it wake runs.
     - medium
     - the wake split in two benches: wake starts from the verified awake operating point and holds the
       cases that set the worst margin (the input steps up and down, the 2 ns PD pulse), run at the four
       corners and 20 samples; wakecold ramps the supplies, runs the cold start, the releases either side
       of the synchroniser's edge and PD during KICK, at the four corners with its own rows.
     - ``.ci/run`` in a clean clone of f1401b5: 20.1 minutes on 8 cores, 93.4 minutes of bench
       simulation (wake 40.6, wakecold 18.5); the minutes by bench are in the README.
   * - W6
     - The output is not usable at READY: the baseline drifts 82 to 123 mV against a 33 to 49 mV swing.
     - high
     - open for the next work: the feed network and the wake's current steps designed together.
     - open; listed in signoff/pending (nrz_baseline).
   * - W7
     - ``signoff run --release`` failed on the project's row vgb_still_on_wake.
     - medium
     - the handover mended (W1); the quiet-wake excursion stays 1.1 to 3.3 mV, the drive's own switching,
       and after four recorded attempts and the analysis in the design notes the row is marked out of
       reach and stays printed as unmet.
     - ``signoff run --release`` not repeated: ready_mismatch (D11) is open without three attempts.

Review of the drive's own ground return
---------------------------------------

The change of W1 to the bias and the core (VSSO) was reviewed by a reviewer who had only the
specification, the plan and the change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - V1
     - The route model joined VSSO to the plane at VSSN, 0.043 ohm from the bias's tie, while the layout
       lands it 4 um from the tie. With the drive held on, VGB rises 0.44 mV at tt and 0.71 mV at ff_hot
       with VSSO at the tie, against 0.16 and 0.41 mV as modelled.
     - medium
     - RVO now joins VSSQ, the tie. The residual step is 0.4% of cell current or less; landing VSSO where
       it shares no plane with the tie would take it lower and is not done.
     - wake bench at the four corners on the corrected model (W1's figures).
   * - V2
     - No check can see a short between VSSO and VSS in the core: the core's LVS ties the two, and
       capacitance-only extraction shows no resistance. Today a connectivity flood with the join cut finds
       VSSO apart from the sheet.
     - low
     - none yet: it needs a layout test that cuts the join and floods VSSO; listed in signoff/pending.
     - the reviewer's flood of build/mag/verda_core.mag.

Runs outside CI
---------------

On revision 4f607fa (the drive with VSSO, the mirror split and RVZ at 180 ohm, before D14), wake rows judged
against DC. ``make mismatch-corners`` was not repeated on the drive of D14:

.. list-table::
   :header-rows: 1

   * - run
     - samples
     - worst
     - result
   * - wake at tt (the same as CI's mismatch run)
     - 20
     - READY margin -39.0 ns (sample 15), up to 17.3 ns
     - 4 samples miss (D11)
   * - wake at ss_cold
     - 20
     - READY margin -33.9 ns (sample 11; sample 3 -33.9 ns in every wake), up to 12.5 ns
     - 5 samples miss (D11)
   * - wake at ff_hot
     - 20
     - READY margin -16.5 ns (sample 15), up to 16.4 ns
     - 4 samples miss (D11)
   * - wakecold at ff_hot
     - 20
     - READY margin -20.1 ns (sample 15), up to 16.5 ns
     - 4 samples miss (D11)
   * - sp at ss_cold
     - 30
     - S21 11.56 dB (sample 6)
     - every sample met
   * - sp at ff_hot
     - 30
     - S21 9.26 dB (sample 22)
     - every sample met

``make awake-range``: the sp bench is awake at all 27 points of tt, ss and ff over 1.62, 1.8 and 1.98 V and
-40, 27 and 85 C, every S-parameter row met (S21 from 9.27 dB at ff, 1.62 V, 85 C; return loss from
11.54 dB at ss, 1.98 V, 85 C).

The wake, wakecold and loop benches at the crossings (``signoff sim tests/cases/crossings.toml``), on the
drive of D14, whose wake bench also holds the long-sleep wakes. The loop column sweeps input couplings of
110 to 150 pF (D15):

.. list-table::
   :header-rows: 1

   * - crossing
     - wake: margin, READY time
     - wakecold: margin, READY time
     - loop: phase margin
   * - ss, 1.62 V, -40 C, res and cap low
     - 10.1 ns, 83.9 ns
     - 16.1 ns, 81.1 ns
     - 45.6 degrees (D12)
   * - ff, 1.62 V, 85 C, res and cap low
     - 13.1 ns, 80.5 ns
     - 15.2 ns, 80.7 ns
     - 74.6 degrees
   * - ss, 1.62 V, 85 C, res and cap low
     - 16.9 ns, 83.8 ns
     - 51.0 ns, 81.0 ns
     - 61.2 degrees
   * - ff, 1.98 V, 85 C, res and cap high
     - -3.0 ns after a long sleep with the input step up, -2.7 ns after a 40 ns sleep with it (D13),
       80.3 ns
     - 7.3 ns, 80.5 ns
     - 77.6 degrees

The runs below are of earlier revisions.


The crossings (``make crossings``), the awake range (``make awake-range``) and mismatch at ss_cold and
ff_hot (``make mismatch-corners``) are too long for CI. Their results are below, each with the revision it
ran on. All three ran on revision 33a65b2, with the drawn core's routes and VSS network, R_TD's shelf and
R_TG in generic poly.

``make mismatch-corners`` (revision 33a65b2, its four ``signoff sim`` runs; the ff_hot pair was started by
hand beside the ss_cold pair to share the cores). The wake at ss_cold on revision c41b82d, before R_TD's
shelf, had a worst READY margin of 0.21 ns:

.. list-table::
   :header-rows: 1

   * - run
     - samples
     - worst
     - result
   * - wake at ss_cold
     - 20
     - READY margin 3.43 ns (sample 20), up to 7.19 ns
     - every sample met
   * - wake at ff_hot
     - 20
     - READY margin 7.31 ns (sample 11), up to 16.65 ns
     - every sample met
   * - sp at ss_cold
     - 30
     - S21 11.50 dB (sample 20)
     - every sample met
   * - sp at ff_hot
     - 30
     - S21 9.19 dB (sample 20)
     - every sample met

``make crossings`` (revision 33a65b2; each block's own bench, blocks extracted; sp, lf, nodes and vcas on
the macro):

.. list-table::
   :header-rows: 1

   * - crossing
     - macro (sp, lf, vcas)
     - blocks and the nodes bench
   * - ss, 1.62 V, -40 C, res and cap low
     - S21 12.17 dB, bandwidth 4.55 GHz, return loss 11.80 dB, mu 1.0077, lf 1.19 dB, VCAS Re(Z)
       7.65 ohm
     - gm 55.1 mS; R_TG 38.9 ohm and R_TD 40.3 ohm (under their block rows, listed); R_SH 9.73 ohm,
       C_SH 10.2 pF; R_DD 2.49 ohm; ladder_nodes 9.9%, ladder_lines_equal 2.9%
   * - ff, 1.62 V, 85 C, res and cap low
     - S21 9.27 dB, 4.52 GHz, 12.52 dB, 1.0076, 0.85 dB, 7.70 ohm
     - gm 40.8 mS; R_TG 43.5, R_TD 45.1, R_SH 10.9 ohm; ladder_nodes 9.4%, ladder_lines_equal 1.7%
   * - ss, 1.62 V, 85 C, res and cap low
     - S21 10.88 dB, 4.53 GHz, 12.47 dB, 1.0076, 0.87 dB, 7.67 ohm
     - gm 46.4 mS; R_TG 43.5, R_TD 45.1, R_SH 10.9 ohm; ladder_nodes 10.1%, ladder_lines_equal 2.5%
   * - ff, 1.98 V, 85 C, res and cap high
     - S21 9.62 dB, 4.08 GHz, 11.56 dB, 1.0074, 1.18 dB, 7.73 ohm
     - gm 41.2 mS; R_TG 60.6 and R_TD 61.3 ohm (over their block rows, listed); R_SH 16.2 ohm,
       C_SH 12.8 pF; R_DD 3.35 ohm; ladder_nodes 10.9%, ladder_lines_equal 2.9%

The nodes bench's two rows are judged at tt only: the MIM trims move 11% with the cap corner while the
cells' own capacitance does not, so the nodes leave their ladder values at every crossing. The
S-parameter rows hold there.

The bias block bench at ff, 1.62 V, 85 C (an earlier revision, not repeated): drive error -0.13 mV,
quiet-wake VGB 0.36 mV, steps of +-50 mV within 1.14% after READY, cold start 125 ns.

``make awake-range`` (revision 33a65b2): the sp bench is awake at all 27 points of tt, ss and ff over 1.62,
1.8 and 1.98 V and -40, 27 and 85 C, every S-parameter row met (S21 from 9.27 dB at ff, 1.62 V, 85 C;
return loss from 11.54 dB at ss, 1.98 V, 85 C).

``make zvdd`` (the passives of revision 33a65b2): worst VDD impedance at the core from 0.1 to 3 GHz
3.52 ohm (tt), 3.39 (ss_cold), 3.43 (ss_hot), 3.91 ohm (ff_hot), against the 5 ohm budget. R_TG reads
49.1, 55.0, 60.8 and 43.5 ohm there, with head estimates.
