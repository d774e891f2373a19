// Self-checking bench of verda_seq (RTL, or with -DSEQ_GATE_LEVEL the
// synthesised netlist on the kit's functional models, 1 ns per flop).
// Last line: "N passed, N failed"; exit code 1 (vvp -N) on any failure.
//
// CLK: 200 MHz, rising edges at every multiple of 5 ns. Times below are in ns.
// Every case checks counts and edge-to-edge times exactly (to 10 ps): in the
// gate-level run every flop output is late by the same 1 ns, so differences
// between outputs stay whole cycles, and absolute times get that 1 ns added.
// "READY falls in PD's own time step" tells the one-gate path from a path
// through the flops' resets only in the gate-level run: in the RTL run the
// flops have no delay either.
`timescale 1ns / 1ps

module tb_verda_seq;

  // Same values as the RTL's parameter defaults.
  localparam int  N_K  = 10;
  localparam int  N_S  = 4;
  localparam int  N_CR = 30;
  localparam int  N_CS = 50;
  localparam real T    = 5.0;     // CLK period
  localparam real TOL  = 0.01;    // time comparison tolerance
  localparam real T_KICK_MAX  = 20.0;  // PD release to KICK, worst phase
  localparam real T_READY_MAX = 90.0;  // PD release to READY, worst phase
`ifdef SEQ_GATE_LEVEL
  localparam real D = 1.0;        // kit functional flop: UNIT_DELAY = #1
`else
  localparam real D = 0.0;
`endif

  // RST_N starts unknown, as at power-up, and is asserted at 0.5 ns.
  logic CLK = 1'b0, PD = 1'b0, RST_N = 1'bx;
  wire  READY, KICK, KICKR, PDA;
  supply1 vpwr;
  supply0 vgnd;

  verda_seq dut (.CLK(CLK), .PD(PD), .RST_N(RST_N), .READY(READY), .KICK(KICK),
                 .KICKR(KICKR), .PDA(PDA), .VPWR(vpwr), .VGND(vgnd));

  initial begin
    #(T);
    forever begin CLK = 1'b1; #(T / 2); CLK = 1'b0; #(T / 2); end
  end

  // ------------------------------------------------------------ bookkeeping
  int n_pass = 0, n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOL) && (b - a < TOL);
  endfunction

  // CLK phase of time t: 0 at a rising edge, T/2 at a falling edge.
  function automatic real phase_of(input real t);
    return t - T * $floor(t / T + 1.0e-6);
  endfunction

  // Edge times and counts of the outputs; counts are cleared per case.
  real t_kick_r, t_kick_f, t_kickr_r, t_kickr_f, t_rdy_r, t_rdy_f, t_pda_f;
  real t_pd_r = -1.0, t_pd_f = -1.0, t_rst_rel = 1.0e9;
  int  n_kick_r, n_kickr_r, n_rdy_r;
  always @(posedge KICK)  begin t_kick_r  = $realtime; n_kick_r++;  end
  always @(negedge KICK)  t_kick_f  = $realtime;
  always @(posedge KICKR) begin t_kickr_r = $realtime; n_kickr_r++; end
  always @(negedge KICKR) t_kickr_f = $realtime;
  always @(posedge READY) begin t_rdy_r   = $realtime; n_rdy_r++;   end
  always @(negedge READY) t_rdy_f   = $realtime;
  always @(posedge PD)    t_pd_r    = $realtime;
  always @(negedge PD)    t_pd_f    = $realtime;
  always @(posedge RST_N) t_rst_rel = $realtime;
  always @(negedge PDA)   t_pda_f   = $realtime;

  task automatic clear_counts();
    n_kick_r = 0; n_kickr_r = 0; n_rdy_r = 0;
  endtask

  // The bench's own view of the cold start: over (N_CR + N_CS + 4) cycles
  // after RST_N release (synchroniser and half-cycle flag included).
  function automatic bit cold_over();
    return RST_N === 1'b1 && $realtime > t_rst_rel + (N_CR + N_CS + 4) * T;
  endfunction

  // The gated clock inside the macro.
  wire gclk = dut.gclk;
  int  n_g_rise = 0;    // every rising edge
  int  n_g_pd = 0;      // any edge while PD = 1 after the cold start (after PD's own step)
  int  n_g_ready = 0;   // rising edges while READY = 1
  int  n_g_idle = 0;    // any edge from one cycle after READY rose while READY = 1
  always @(posedge gclk) begin
    n_g_rise++;
    if (READY === 1'b1) n_g_ready++;
  end
  int  n_g_rst = 0;     // any edge while RST_N = 0
  always @(gclk) begin
    if (RST_N === 1'b0) n_g_rst++;
    if (PD === 1'b1 && cold_over() && $realtime > t_pd_r + TOL) n_g_pd++;
    if (READY === 1'b1 && $realtime > t_rdy_r + T) n_g_idle++;
  end

  // No X or Z on an output or on the gated clock once reset has been applied.
  bit armed = 1'b0;
  int n_x = 0;
  always @(READY or KICK or KICKR or PDA or gclk or posedge CLK)
    if (armed && ((^{READY, KICK, KICKR, PDA, gclk}) === 1'bx)) begin
      n_x++;
      if (n_x <= 5) $display("X/Z at %0.3f ns: READY=%b KICK=%b KICKR=%b PDA=%b gclk=%b",
                             $realtime, READY, KICK, KICKR, PDA, gclk);
    end

  // PDA is high whenever PD is, from PD's own time step (kit gates, zero delay
  // in both runs), and whenever RST_N is low, from one flop delay after it.
  int n_pda_bad = 0;
  always @(PD or PDA) #(TOL) if (PD === 1'b1 && PDA !== 1'b1) n_pda_bad++;
  always @(RST_N or PDA) #(D + TOL) if (RST_N === 1'b0 && PDA !== 1'b1) n_pda_bad++;

  // ------------------------------------------------------------ stimulus helpers
  // Wait for the next CLK rising edge, then ph ns more (0 <= ph < T).
  task automatic to_phase(input real ph);
    @(posedge CLK);
    if (ph > 0.0) #(ph);
  endtask

  // Expected KICK rise after a PD release at time tp with CLK phase ph: the
  // synchroniser's three edges and the state flop's edge. During CLK high the
  // gate opens on a runt that the first stage may or may not take, so the
  // KICK edge may come one cycle earlier; at ph = 0 the release and the edge
  // coincide and either count is right. PDA falls with the second stage, two
  // cycles before KICK and at least half a period after PD.
  task automatic check_wake(input real tp, input string tag);
    real e4, e3, ph;
    ph = phase_of(tp);
    e4 = tp - ph + 4 * T + D;          // fourth CLK edge after the release
    e3 = e4 - T;
    check(n_kick_r == 1 && n_rdy_r == 1,
          $sformatf("%s: one KICK and one READY (got %0d, %0d)", tag, n_kick_r, n_rdy_r));
    if (ph >= T / 2)
      check(near(t_kick_r, e4),
            $sformatf("%s: KICK at %0.3f, expected %0.3f (4th edge)", tag, t_kick_r, e4));
    else
      check(near(t_kick_r, e4) || near(t_kick_r, e3),
            $sformatf("%s: KICK at %0.3f, expected %0.3f or %0.3f", tag, t_kick_r, e3, e4));
    check(near(t_kick_r - t_pda_f, 2 * T),
          $sformatf("%s: PDA fell %0.3f ns before KICK, expected %0.1f", tag, t_kick_r - t_pda_f, 2 * T));
    check(t_pda_f - tp >= T / 2 - TOL,
          $sformatf("%s: PDA fell %0.3f ns after PD, under half a period", tag, t_pda_f - tp));
    check(t_kick_r - tp <= T_KICK_MAX + D + TOL,
          $sformatf("%s: PD release to KICK %0.3f ns > %0.1f", tag, t_kick_r - tp, T_KICK_MAX + D));
    check(near(t_kick_f - t_kick_r, N_K * T),
          $sformatf("%s: KICK high %0.3f ns, expected %0.1f", tag, t_kick_f - t_kick_r, N_K * T));
    check(near(t_rdy_r - t_kick_f, N_S * T),
          $sformatf("%s: KICK fall to READY %0.3f ns, expected %0.1f", tag, t_rdy_r - t_kick_f, N_S * T));
    check(t_rdy_r - tp <= T_READY_MAX + D + TOL,
          $sformatf("%s: PD release to READY %0.3f ns > %0.1f", tag, t_rdy_r - tp, T_READY_MAX + D));
    $display("  %-34s t_pda = %6.3f ns, t_kick = %6.3f ns, t_ready = %6.3f ns after PD release (CLK phase %0.1f ns)",
             tag, t_pda_f - tp, t_kick_r - tp, t_rdy_r - tp, ph);
  endtask

  // Cold start from an RST_N release at time tr with CLK phase ph (ph > 0):
  // KICKR at the third edge, N_CR cycles; KICK N_CS cycles after KICKR falls.
  task automatic check_cold(input real tr, input string tag);
    real e0, e3, ph;
    ph = phase_of(tr);
    e0 = tr - ph;                      // CLK edge before the release
    e3 = e0 + 3 * T + D;
    check(n_kickr_r == 1, $sformatf("%s: one KICKR pulse (got %0d)", tag, n_kickr_r));
    // The clock gate opens with RST_N, so a release during CLK high makes a
    // runt that the synchroniser's first stage may take.
    if (ph >= T / 2)
      check(near(t_kickr_r, e3),
            $sformatf("%s: KICKR at %0.3f, expected %0.3f", tag, t_kickr_r, e3));
    else
      check(near(t_kickr_r, e3) || near(t_kickr_r, e3 - T),
            $sformatf("%s: KICKR at %0.3f, expected %0.3f or %0.3f", tag, t_kickr_r, e3 - T, e3));
    check(near(t_kickr_f - t_kickr_r, N_CR * T),
          $sformatf("%s: KICKR high %0.3f ns, expected %0.1f", tag, t_kickr_f - t_kickr_r, N_CR * T));
    check(n_kick_r == 1 && near(t_kick_r - t_kickr_f, N_CS * T),
          $sformatf("%s: KICK %0.3f ns after KICKR fell, expected %0.1f (%0d KICK pulses)",
                    tag, t_kick_r - t_kickr_f, N_CS * T, n_kick_r));
    check(near(t_kick_f - t_kick_r, N_K * T),
          $sformatf("%s: KICK high %0.3f ns, expected %0.1f", tag, t_kick_f - t_kick_r, N_K * T));
    check(n_rdy_r == 1 && near(t_rdy_r - t_kick_f, N_S * T),
          $sformatf("%s: READY %0.3f ns after KICK fell, expected %0.1f (%0d READY rises)",
                    tag, t_rdy_r - t_kick_f, N_S * T, n_rdy_r));
    $display("  %-34s CLK edge after RST_N release: KICKR %0.0f to %0.0f, KICK %0.0f to %0.0f, READY %0.0f",
             tag, (t_kickr_r - D - e0) / T, (t_kickr_f - D - e0) / T,
             (t_kick_r - D - e0) / T, (t_kick_f - D - e0) / T, (t_rdy_r - D - e0) / T);
  endtask

  // Awake and idle: READY high, nothing else, and the gated clock quiet.
  task automatic check_idle(input string tag);
    int g0;
    g0 = n_g_rise;
    #(20 * T);
    check(READY === 1'b1 && KICK === 1'b0 && KICKR === 1'b0 && PDA === 1'b0,
          $sformatf("%s: idle outputs READY=%b KICK=%b KICKR=%b PDA=%b", tag, READY, KICK, KICKR, PDA));
    check(n_g_rise == g0, $sformatf("%s: %0d gated clock edges while awake", tag, n_g_rise - g0));
  endtask

  // Sleep: PD high from CLK phase ph for len ns. READY must fall in PD's own
  // time step; the gated clock must stay still (counted by n_g_pd).
  task automatic sleep(input real ph, input real len, input string tag);
    bit was_ready;
    to_phase(ph);
    was_ready = (READY === 1'b1);
    PD = 1'b1;
    #(TOL / 2);
    if (was_ready)
      check(READY === 1'b0 && near(t_rdy_f, t_pd_r),
            $sformatf("%s: READY=%b, last fall at %0.3f, PD rose at %0.3f (same step expected)",
                      tag, READY, t_rdy_f, t_pd_r));
    #(len - TOL / 2);
    check(KICK === 1'b0 && READY === 1'b0,
          $sformatf("%s: asleep with KICK=%b READY=%b", tag, KICK, READY));
  endtask

  // ------------------------------------------------------------ cases
  real tr, tp, ph;
  int  g0, g1;
  real ph_list[5]  = '{1.0, 0.1, 0.0, 4.9, 2.4};   // PD release phases (case 6)
  real pulse_ph[3] = '{1.5, 4.0, 0.0};             // 2 ns pulse start phases (case 7)

  initial begin
    // Case 1: RST_N release with PD = 0: cold start, then the wake at once.
    $display("case 1: RST_N release with PD = 0");
    #(0.5) RST_N = 1'b0;
    #(3.5) armed = 1'b1;
    to_phase(0.0); #(15.0);
    ph = 1.3;
    to_phase(ph); clear_counts(); RST_N = 1'b1; tr = $realtime;
    #((N_CR + N_CS + N_K + N_S + 6) * T);
    check_cold(tr, "cold start, PD = 0");
    check_idle("after cold start");

    // Case 2: RST_N low while awake resets everything; release with PD = 1,
    // PD released 200 ns later: the cold start runs in full, the wake follows
    // at its end.
    $display("case 2: RST_N release with PD = 1, PD released 200 ns later");
    to_phase(2.2); RST_N = 1'b0;
    #(2 * D + TOL);
    check(READY === 1'b0 && KICK === 1'b0 && KICKR === 1'b0,
          $sformatf("RST_N low: READY=%b KICK=%b KICKR=%b", READY, KICK, KICKR));
    #(10.0); PD = 1'b1;
    g0 = n_g_rst; #(20.0 + 20 * T);
    check(n_g_rst == g0, $sformatf("gated clock still with RST_N low and PD = 1 (%0d edges)", n_g_rst - g0));
    ph = 3.6;
    to_phase(ph); clear_counts(); RST_N = 1'b1; tr = $realtime;
    g0 = n_g_rise;
    #(100.0);
    check(n_kickr_r == 1 && KICKR === 1'b1, "KICKR runs with PD = 1");
    #(100.0 - TOL); g1 = n_g_rise; #(TOL);
    check(g1 - g0 >= 39, $sformatf("gated clock runs in the cold start with PD = 1 (%0d edges in 200 ns)", g1 - g0));
    PD = 1'b0;
    #((N_CR + N_CS + N_K + N_S + 6) * T - 200.0);
    check_cold(tr, "cold start, PD = 1 for 200 ns");
    check_idle("after cold start");

    // Case 3: PD pulses during the cold start (one in KICKR, one in the settle
    // count) neither stop nor restart it.
    $display("case 3: PD pulses during the cold start");
    to_phase(0.7); RST_N = 1'b0; #(20.0);
    ph = 2.9;
    to_phase(ph); clear_counts(); RST_N = 1'b1; tr = $realtime;
    #(60.0);  PD = 1'b1; g0 = n_g_rise; #(40.0);  g1 = n_g_rise; PD = 1'b0;
    check(g1 - g0 >= 7, $sformatf("gated clock runs while PD pulses in the cold start (%0d edges)", g1 - g0));
    #(200.0); PD = 1'b1; #(50.0); PD = 1'b0;
    #((N_CR + N_CS + N_K + N_S + 6) * T - 350.0);
    check_cold(tr, "cold start, two PD pulses");
    check_idle("after cold start");

    // Case 4: PD held high through the cold start's end: the gated clock stops
    // at cold_done and stays still; the wake starts from PD's release.
    $display("case 4: PD high through the end of the cold start");
    to_phase(3.1); RST_N = 1'b0; PD = 1'b1; #(20.0);
    ph = 1.9;
    to_phase(ph); clear_counts(); RST_N = 1'b1; tr = $realtime;
    #((N_CR + N_CS + 40) * T);
    g0 = n_g_rise; #(50 * T); g1 = n_g_rise;
    check(g1 == g0, $sformatf("gated clock stopped in PD after the cold start (%0d edges)", g1 - g0));
    check(n_kickr_r == 1 && near(t_kickr_f - t_kickr_r, N_CR * T) && n_kick_r == 0 && READY === 1'b0,
          "cold start complete in PD, no KICK, READY low");
    ph = 3.3;
    to_phase(ph); clear_counts(); PD = 1'b0; tp = $realtime;
    #(20 * T);
    check_wake(tp, "wake after cold start in PD");
    check_idle("awake");

    // Case 5: ordinary sleep and wake, release with CLK low.
    $display("case 5: sleep and wake");
    sleep(1.1, 300.0, "sleep 300 ns");
    ph = 3.3;
    to_phase(ph); clear_counts(); PD = 1'b0; tp = $realtime;
    #(20 * T);
    check_wake(tp, "wake, release with CLK low");
    check_idle("awake");

    // Case 6: PD released during CLK high (runt on the gate's output), and at
    // the synchroniser's edge and 0.1 ns either side of it.
    $display("case 6: PD released during CLK high and around the CLK edge");
    foreach (ph_list[i]) begin
      sleep(2.0, 100.0, "sleep 100 ns");
      ph = ph_list[i];
      to_phase(ph); clear_counts(); PD = 1'b0; tp = $realtime;
      #(20 * T);
      check_wake(tp, $sformatf("wake, release at phase %0.1f", ph));
      check_idle("awake");
    end

    // Case 7: 2 ns PD pulses while awake: READY falls, then one clean wake.
    $display("case 7: 2 ns PD pulses");
    foreach (pulse_ph[i]) begin
      ph = pulse_ph[i];
      to_phase(ph); clear_counts();
      PD = 1'b1; #(TOL / 2);
      check(READY === 1'b0 && near(t_rdy_f, t_pd_r),
            $sformatf("2 ns pulse: READY=%b, last fall at %0.3f, PD rose at %0.3f", READY, t_rdy_f, t_pd_r));
      #(2.0 - TOL / 2); PD = 1'b0; tp = $realtime;
      #(20 * T);
      check_wake(tp, $sformatf("wake after 2 ns pulse from phase %0.1f", ph));
      check_idle("awake");
    end

    // Case 8: PD asserted again during KICK: KICK falls at once, READY stays
    // low, and the next release gives one clean wake.
    $display("case 8: PD asserted during KICK");
    sleep(0.4, 100.0, "sleep 100 ns");
    to_phase(3.0); clear_counts(); PD = 1'b0;
    @(posedge KICK); #(1.2 * T);
    PD = 1'b1;
    #(2 * D + TOL);
    check(KICK === 1'b0 && near(t_kick_f, t_pd_r + 2 * D),
          $sformatf("KICK fell %0.3f ns after PD, expected %0.1f", t_kick_f - t_pd_r, 2 * D));
    #(50.0);
    check(n_rdy_r == 0 && READY === 1'b0, "no READY after a cut KICK");
    ph = 4.2;
    to_phase(ph); clear_counts(); PD = 1'b0; tp = $realtime;
    #(20 * T);
    check_wake(tp, "wake after PD during KICK");
    check_idle("awake");

    // Case 9: a 2 ns PD pulse during the settle count (after KICK, before READY).
    $display("case 9: 2 ns PD pulse during the settle count");
    sleep(0.9, 100.0, "sleep 100 ns");
    to_phase(3.4); PD = 1'b0;
    @(negedge KICK); #(3 * T + 0.6);
    clear_counts(); PD = 1'b1; #(2.0); PD = 1'b0; tp = $realtime;
    #(20 * T);
    check_wake(tp, "wake after 2 ns pulse in settle");
    check_idle("awake");

    // Global checks.
    check(n_x == 0,       $sformatf("%0d X/Z samples on outputs or gated clock after reset", n_x));
    check(n_g_pd == 0,    $sformatf("%0d gated clock edges while PD = 1 after the cold start", n_g_pd));
    check(n_g_ready == 0, $sformatf("%0d gated clock rising edges while READY = 1", n_g_ready));
    check(n_g_idle == 0,  $sformatf("%0d gated clock edges from one cycle after READY", n_g_idle));
    check(n_pda_bad == 0, $sformatf("PDA low with PD high or RST_N low %0d times", n_pda_bad));
    check(n_g_rst == 0,   $sformatf("%0d gated clock edges while RST_N = 0", n_g_rst));

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $stop(0);
    $finish(0);
  end

endmodule
