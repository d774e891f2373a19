# Verda: review table

Each finding of the plan's design review (R1 to R10) and of its second review (S1, S2), the test or run
that covers it, and its result today. Results are from the schematic (xschem leaf cells with junction
areas, SPICE above, wire-load estimates; no layout yet), one `signoff sim signoff/verda.toml BENCH
--corner C --samples 0` run per bench and corner of this revision unless stated; the corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The whole
`signoff run` (every corner and the fixed-seed mismatch rows) runs in CI.

| id | finding | test or run | file | result today |
|---|---|---|---|---|
| R1 | Gate bias must not move on wake | wake bench prints `vgb_excursion_mv`, held by the project's row `vgb_still_on_wake` (<= 0.5 mV); wake mismatch: row `ready_mismatch`, 20 samples at tt (worst margin 57.4 ns in CI's run) | benches/wake.sp, verda/post.py, signoff/verda.toml | 0.44 mV at tt, ss_cold and ss_hot; 0.53 mV at ff_hot: a miss, listed in signoff/pending (the cells' own gate charge at turn-on). VGB comes from the IREF replica and is never switched (xschem/verda_bias.sch) |
| R2 | Clock in power-down; a gated clock hiding PD | pd bench at ff_hot with the bench's CLK running; wake bench with PD released during CLK high and a 2 ns PD pulse; sequencer bench cases | benches/pd.sp, benches/wake.sp, tests/rtl/tb_verda_seq.sv | idd_pd_ua 0.131 at ff_hot (limit 5); every READY rise after its cells settle, t_ready <= 81.1 ns at all four corners; Icarus bench 152 passed, 0 failed on RTL and gate level. CLK drives one kit and2 (u_cg) only |
| R3 | Return loss at 0.1 GHz set by coil resistance | sp bench at every corner; `rl_min_db` with `rl_min_at_ghz` | benches/sp.sp | 12.3 dB at 0.94 GHz (tt), 13.8 at 0.84 (ss_cold), 14.0 at 0.10 (ss_hot), 10.8 (ff_hot): row (10 dB) met; the budget of 11 dB is missed at ff_hot. R_TG is 40.0 ohm with estimated contact heads, 36.5 ohm in the kit model that the benches simulate (the model has no heads) |
| R4 | VDD resonance under the drain termination | every bench has the package (1 nH, 0.2 ohm) and the damped C_DD; `make zvdd` prints the VDD impedance at the core | benches/dut_common.spice, xschem/verda_decap.sch, Makefile | worst \|Z_VDD\| 0.1 to 3 GHz: 3.74 ohm (tt), 3.37 (ss_cold), 3.32 (ss_hot), 4.26 (ff_hot), limit 5; the clock stops once READY is high. The model's agreement is not built (pending) |
| R5 | Small-signal benches linearising a sleeping circuit | sp and noise `.nodeset` the sequencer's awake state (generated from the netlist by tools/seq_nodeset.py: both latches of each register, counters at their held values) and print READY, KICK, KICKR, PDA, VGB, VCAS, IREF and each cell current; verda.post prints no figure unless awake | benches/sp.sp, benches/noise.sp, tools/seq_nodeset.py, verda/post.py | awake at all four corners and in all 30 mismatch samples at tt (after the fixes in docs/design-notes.md); awake means the flags, each cell within 2% of the cells' mean, and that mean within 25% of 48 x IREF |
| R6 | IREF compliance at ss_cold; IREF path in power-down | wake bench prints the IREF pin awake and asleep and the source's headroom; pd bench prints the pin in power-down | benches/wake.sp, benches/pd.sp | pin 0.891 V awake, 0.891 V asleep at ss_cold (limit 1.0 V), headroom 0.73 V across the kit PMOS mirror; 0.795 V in power-down at ff_hot. The replica's cascode is a native device gated from the pin, alive on IREF alone |
| R7 | Operating point instead of power-up | transient benches ramp every supply from 0 and say `optran 0 1 1 0 0 0` (`optran 0 0 0` is refused by ngspice 45: see design notes); RST_N is released with PD high; the cold start's READY rise counts in ready_margin | benches/wake.sp, burst.sp, pd.sp | cold-start margin 609 ns (tt), 468 (ss_cold), 573 (ss_hot), 46 (ff_hot) |
| R8 | One benign wake does not show the worst case | wake bench: cold start, then releases at the synchroniser's edge -0.1 and +0.1 ns, during CLK high, a 2 ns pulse, PD again during the kick; final current = steady current before the sleep; `make mismatch-corners` | benches/wake.sp, verda/post.py, Makefile | ready_margin_ns 59.3 (tt), 56.3 (ss_cold), 57.1 (ss_hot), 46.0 (ff_hot); `make mismatch-corners` not run yet (listed) |
| R9 | Droop budget had the wrong sign; flatness and stability not budgeted | sp bench prints `s21_3g_db` beside `s21_1g_db`; row `stability` (mu, 0.1 to 20 GHz) | benches/sp.sp | S21 at 3 GHz minus 1 GHz: +1.0 dB (tt), +0.9 (ss_cold), +0.7 (ss_hot): within -3/+2 dB; mu_min 1.0066 to 1.0067 at every corner, its lowest at 20 GHz where both ports reflect almost fully (thin margin) |
| R10 | CI time | one wake run timed; `.ci/run` prints its time | .ci/run | one wake run at tt: 8.4 min on one core (1.975 us, sequencer as transistors, 200 MHz clock throughout); burst 8.9 min, pd 9.7 min, sp 23 s with 30 mismatch samples, noise 6 s. Whole CI: see below |
| S1 | Power-down reset the cold-start count, so READY could rise with the cells off | the cold-start counter and its done flag are reset by RST_N only, and CLK runs until the cold start is done; wake bench: RST_N released with PD high, PD released 200 ns later and pulsed 40 ns during the cold start; Icarus cases for both | rtl/verda_seq.sv, benches/wake.sp, tests/rtl/tb_verda_seq.sv | fixed: the first READY rise comes at the cold start's end with every cell settled (margins in R7) |
| S2 | A DC step from the waking previous stage moves VGB, which recovers too slowly | wakestep bench: the previous stage's output steps 100 mV at PD's release; the project's row `ready_after_dc_step`; the bias block bench with steps of 5 and 6 mV | benches/wakestep.sp, tests/cases/bias_block.sp | still open, listed: at tt the cells are still outside 2% when READY rises (margin at most -39 ns; block bench: 26 to 36% off at t0 + 85 ns). A boost of the replica on each kick was tried in the block bench and dropped: its own ratio error moved VGB by 2.7 mV (tt) to 10 mV (ff_hot). The design tolerates a step of about 5 mV (1.83% at ss_cold); the datasheet states that port condition |

## CI time

`.ci/run` in a clean clone of this revision on 8 cores: `make test` took 2042 s (34 minutes), of which the
sign-off's spec check took 2038 s: 20 wake mismatch runs at tt (about 8.5 minutes each, eight at a time)
dominate, then the wake, burst and sp runs at four corners, pd at ff_hot and wakestep at tt. This is over
the 30-minute aim; the next savings are a shorter cold start (the bias needs at most 535 ns of its 1 us)
and shorter sleeps in the wake bench. Result of that run: SIGNOFF OPEN, every failure listed in
signoff/pending; the mismatch rows met (worst sample: S21 10.59 dB, ready margin 57.4 ns).
