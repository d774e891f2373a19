// Reset test of verda_seq (RTL, or with -DSEQ_GATE_LEVEL the synthesised netlist).
// Prints "reset unknowns: N" and, last, "N passed, N failed".
`timescale 1ns / 1ps

module tb_verda_seq_reset;

  localparam int  N_K  = 10;
  localparam int  N_S  = 4;
  localparam int  N_CR = 30;
  localparam int  N_CS = 50;
  localparam real T    = 5.0;
  localparam real TOL  = 0.01;
`ifdef SEQ_GATE_LEVEL
  localparam real D = 1.0;
`else
  localparam real D = 0.0;
`endif

  // Two sequencers on one CLK and RST_N. Instance 1 comes out of power-up in
  // power-down, instance 0 awake; later cases drive their PD pins apart.
  logic       CLK = 1'b0, RST_N = 1'bx;
  logic [1:0] PD = 2'b10;
  wire  [1:0] READY, KICK, KICKR, PDA, GCLK;
  supply1 vpwr;
  supply0 vgnd;

  verda_seq u_seq0 (.CLK(CLK), .PD(PD[0]), .RST_N(RST_N), .READY(READY[0]), .KICK(KICK[0]),
                    .KICKR(KICKR[0]), .PDA(PDA[0]), .VPWR(vpwr), .VGND(vgnd));
  verda_seq u_seq1 (.CLK(CLK), .PD(PD[1]), .RST_N(RST_N), .READY(READY[1]), .KICK(KICK[1]),
                    .KICKR(KICKR[1]), .PDA(PDA[1]), .VPWR(vpwr), .VGND(vgnd));
  assign GCLK = {u_seq1.gclk, u_seq0.gclk};

  initial begin
    #(T);
    forever begin CLK = 1'b1; #(T / 2); CLK = 1'b0; #(T / 2); end
  end

  // bookkeeping
  int n_pass = 0, n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Unknown outputs: a bit per output and instance, set by any X or Z seen
  // while armed, and counted once per case.
  bit        armed = 1'b0;
  bit  [3:0] seen [2];
  int        n_unknown = 0;
  string     names [4] = '{"READY", "KICK", "KICKR", "PDA"};

  always @(READY or KICK or KICKR or PDA or CLK)
    if (armed)
      for (int i = 0; i < 2; i++) begin
        logic [3:0] v;
        v = {PDA[i], KICKR[i], KICK[i], READY[i]};
        for (int k = 0; k < 4; k++)
          if (v[k] !== 1'b0 && v[k] !== 1'b1 && !seen[i][k]) begin
            seen[i][k] = 1'b1;
            $display("X/Z at %0.3f ns: u_seq%0d %s is %b", $realtime, i, names[k], v[k]);
          end
      end

  task automatic close_case(input string tag);
    int n;
    n = 0;
    for (int i = 0; i < 2; i++)
      for (int k = 0; k < 4; k++) n += seen[i][k];
    n_unknown += n;
    $display("  %-44s %0d unknown outputs", tag, n);
    seen[0] = '0;
    seen[1] = '0;
  endtask

  // Gated clock with RST_N low: any change, X included, is an edge.
  int n_g_rst [2] = '{0, 0};
  always @(GCLK[0]) if (RST_N === 1'b0) n_g_rst[0]++;
  always @(GCLK[1]) if (RST_N === 1'b0) n_g_rst[1]++;

  int n_kickr_r [2] = '{0, 0};
  int n_kick_r  [2] = '{0, 0};
  always @(posedge KICKR[0]) n_kickr_r[0]++;
  always @(posedge KICKR[1]) n_kickr_r[1]++;
  always @(posedge KICK[0])  n_kick_r[0]++;
  always @(posedge KICK[1])  n_kick_r[1]++;

  task automatic clear_counts();
    n_kickr_r[0] = 0; n_kickr_r[1] = 0;
    n_kick_r[0]  = 0; n_kick_r[1]  = 0;
  endtask

  task automatic to_phase(input real ph);
    @(posedge CLK);
    if (ph > 0.0) #(ph);
  endtask

  // Outputs at their reset values, and the gated clock low.
  task automatic check_reset_values(input string tag);
    for (int i = 0; i < 2; i++)
      check(READY[i] === 1'b0 && KICK[i] === 1'b0 && KICKR[i] === 1'b0 && PDA[i] === 1'b1
            && GCLK[i] === 1'b0,
            $sformatf("%s: u_seq%0d READY=%b KICK=%b KICKR=%b PDA=%b (PD=%b) gclk=%b", tag, i,
                      READY[i], KICK[i], KICKR[i], PDA[i], PD[i], GCLK[i]));
  endtask

  // Assert RST_N at CLK phase ph, check the outputs once settled, and hold it
  // for n cycles with the gated clocks still. pd_in_reset is driven on PD
  // halfway through the hold.
  task automatic apply_reset(input real ph, input int n, input logic [1:0] pd_in_reset,
                             input string tag);
    int g0, g1;
    to_phase(ph);
    RST_N = 1'b0;
    #(2 * D + TOL);
    armed = 1'b1;
    check_reset_values($sformatf("%s, RST_N asserted", tag));
    g0 = n_g_rst[0];
    g1 = n_g_rst[1];
    #((n / 2) * T);
    PD = pd_in_reset;
    #((n - n / 2) * T);
    check_reset_values($sformatf("%s, end of reset", tag));
    check(n_g_rst[0] == g0 && n_g_rst[1] == g1,
          $sformatf("%s: gated clocks moved %0d and %0d times with RST_N low", tag,
                    n_g_rst[0] - g0, n_g_rst[1] - g1));
  endtask

  task automatic release_reset(input real ph);
    to_phase(ph);
    clear_counts();
    RST_N = 1'b1;
  endtask

  // Outputs once the cold start (and, with PD low, the wake) is over.
  task automatic check_settled(input string tag);
    for (int i = 0; i < 2; i++) begin
      check(n_kickr_r[i] == 1,
            $sformatf("%s: u_seq%0d %0d KICKR pulses in the cold start", tag, i, n_kickr_r[i]));
      if (PD[i] === 1'b1)
        check(READY[i] === 1'b0 && KICK[i] === 1'b0 && KICKR[i] === 1'b0 && n_kick_r[i] == 0,
              $sformatf("%s: u_seq%0d in power-down READY=%b KICK=%b KICKR=%b, %0d KICK pulses",
                        tag, i, READY[i], KICK[i], KICKR[i], n_kick_r[i]));
      else
        check(READY[i] === 1'b1 && KICK[i] === 1'b0 && KICKR[i] === 1'b0 && n_kick_r[i] == 1,
              $sformatf("%s: u_seq%0d awake READY=%b KICK=%b KICKR=%b, %0d KICK pulses",
                        tag, i, READY[i], KICK[i], KICKR[i], n_kick_r[i]));
    end
  endtask

  localparam int N_RUN = N_CR + N_CS + N_K + N_S + 10;   // cold start and wake, with margin

  initial begin
    // Power-up: RST_N unknown for two CLK cycles, then asserted during CLK
    // high. u_seq1 has PD high through reset, so its clock gate must hold the
    // unknown flops unclocked; PD swaps between the two halfway.
    $display("case 1: power-up");
    #(11.0);
    RST_N = 1'b0;
    #(2 * D + TOL);
    armed = 1'b1;
    check_reset_values("power-up, RST_N asserted");
    n_g_rst[0] = 0; n_g_rst[1] = 0;
    #(10 * T);
    PD = 2'b01;
    #(10 * T);
    check_reset_values("power-up, end of reset");
    check(n_g_rst[0] == 0 && n_g_rst[1] == 0,
          $sformatf("power-up: gated clocks moved %0d and %0d times with RST_N low", n_g_rst[0], n_g_rst[1]));
    PD = 2'b10;
    release_reset(1.3);
    #(N_RUN * T);
    check_settled("power-up release");
    close_case("power-up");

    // Reset while awake and in power-down (both gated clocks stopped).
    $display("case 2: reset while awake and in power-down");
    apply_reset(3.0, 20, 2'b11, "awake and asleep");
    PD = 2'b01;
    release_reset(2.2);
    #(N_RUN * T);
    check_settled("release after reset while awake");
    close_case("reset while awake and in power-down");

    // Reset during CLK high in the cold start's KICKR phase, clocks running.
    $display("case 3: reset during the cold start");
    PD = 2'b00;
    apply_reset(0.5, 4, 2'b10, "setup");
    release_reset(1.3);
    #(12 * T);
    check(KICKR === 2'b11, $sformatf("KICKR=%b before the reset in the cold start", KICKR));
    apply_reset(1.0, 20, 2'b11, "in KICKR");
    PD = 2'b10;
    release_reset(4.1);
    #(N_CR * T + 40 * T);
    apply_reset(2.0, 20, 2'b01, "in the settle count");
    PD = 2'b00;
    release_reset(0.6);
    #(N_RUN * T);
    check_settled("release after reset in the cold start");
    close_case("reset during the cold start");

    // Reset during KICK and during the wake's settle count.
    $display("case 4: reset during a wake");
    PD = 2'b11;
    #(20 * T);
    PD = 2'b00;
    @(posedge KICK[0]);
    #(2 * T + 0.7);
    apply_reset(1.5, 20, 2'b10, "in KICK");
    PD = 2'b00;
    release_reset(3.3);
    @(negedge KICK[0]);
    apply_reset(1.2, 20, 2'b01, "in the wake's settle count");
    PD = 2'b00;
    release_reset(1.0);
    #(N_RUN * T);
    check_settled("release after reset in a wake");
    close_case("reset during a wake");

    $display("reset unknowns: %0d", n_unknown);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $stop(0);
    $finish(0);
  end

endmodule
