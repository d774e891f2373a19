// Wake-up sequencer of the Verda amplifier. After RST_N it runs a cold start
// (KICKR, then a long settle count) that PD never clears; after each PD release
// a three-flop reset synchroniser releases PDA at its second stage and the wake
// count at its third, which runs KICK for N_K cycles and raises READY N_S cycles
// after KICK falls. CLK reaches the flops through one static kit AND gate, which
// is closed while RST_N is low, in power-down once the cold start is done, and
// once READY is high, so no clock runs while the amplifier works.

module verda_seq #(
    parameter int N_K  = 10,   // KICK cycles: VCAS kick and the gate-bias drive, falling 65 to 70 ns after PD
    parameter int N_S  = 4,    // cycles from KICK fall to READY, 85 to 90 ns after PD
    parameter int N_CR = 30,   // cold start: KICKR cycles boosting the gate-bias replica
    parameter int N_CS = 50    // cold start: settle cycles after KICKR, READY held low
) (
    input  logic CLK,    // 200 MHz, runs in power-down
    input  logic PD,     // 1 = power down, asynchronous
    input  logic RST_N,  // chip power-on reset, asynchronous, active low
    output logic READY,  // 1 = amplifier settled
    output logic KICK,   // boosts the VCAS stack after a wake
    output logic KICKR,  // boosts the gate-bias replica during the cold start
    output logic PDA,    // 1 = analog blocks powered down (PD, held until the wake path runs)
    inout  wire  VPWR,   // kit cell supply, connected in the netlists
    inout  wire  VGND    // kit cell ground, connected in the netlists
);

  localparam int N_C  = N_CR + N_CS;          // cold-start length in cycles
  localparam int CW   = $clog2(N_C + 1);      // cold counter width
  localparam int N_W  = N_K + N_S;            // wake length in cycles
  localparam int WW   = $clog2(N_W + 1);      // wake counter width

  logic       gclk;        // gated clock: the only clock of every flop
  logic       cg_en;       // clock enable = ~stop
  logic       rst_held;    // RST_N asserted
  logic       cold_done;   // cold start finished (falling-edge flop)
  logic       stop_q;      // ready_q retimed to the falling edge: stops gclk
  logic       ready_q;
  logic       kick_q;
  logic       kickr_q;
  logic       csync_1;     // RST_N release synchroniser, first stage
  logic       wsync_1;     // PD / RST_N release synchroniser, first stage
  logic [CW-1:0] ccnt;
  logic [WW-1:0] wcnt;
  logic       cold_run_n;  // synchroniser's second stage: releases the cold start
  logic       wake_rst_n;  // raw: low while PD or RST_N is asserted
  logic       wake_run_n;  // synchroniser's second stage: releases PDA
  logic       wake_go_n;   // synchroniser's third stage: releases the wake count
  logic       pda_raw;

  // ---------------------------------------------------------------- clock gate
  // Enable: ~((PD & cold_done) | stop_q | ~RST_N) in one complex gate, so no
  // glitch-prone mapping can stand between the raw PD and the clock gate. With
  // RST_N low every flop is in reset and the clock must not reach them either:
  // it would cost tens of uA of flop clock power with PD high.
  sky130_fd_sc_hd__inv_1    u_rst_inv (.A(RST_N), .Y(rst_held));
  sky130_fd_sc_hd__a211oi_1 u_cg_en (.A1(PD), .A2(cold_done), .B1(stop_q), .C1(rst_held), .Y(cg_en));

  // The one gate that CLK drives. CLK on B, the NMOS next to VGND: with the
  // enable low the A device above it is off, so a toggling CLK charges no
  // internal node from VPWR. _2: the gated clock fans out to all 21 flops
  // (about 38 fF of clock pins in the tt Liberty, plus wire).
  sky130_fd_sc_hd__and2_2 u_cg (.A(cg_en), .B(CLK), .X(gclk));

  // ---------------------------------------------------------------- outputs
  // READY = ready_q & ~PD: one gate from PD to READY. _1: READY drives logic inputs.
  sky130_fd_sc_hd__and2b_1 u_ready (.A_N(PD), .B(ready_q), .X(READY));

  // PDA = PD | ~wake_run_n. It rises with PD through two gates and falls only at
  // the second gclk edge after PD's release, so every PD pulse that resets the
  // wake path keeps the analog blocks down for at least one clock period, and
  // the bias always wakes exactly two cycles before KICK. _8: PDA drives about
  // 1 pF of switch gates and wiring, and must reach the rail within that period.
  sky130_fd_sc_hd__or2b_1 u_pdn (.A(PD), .B_N(wake_run_n), .X(pda_raw));
  sky130_fd_sc_hd__buf_8  u_pda (.A(pda_raw), .X(PDA));

  assign KICK  = kick_q;
  assign KICKR = kickr_q;

  // ---------------------------------------------------------------- cold start
  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) {cold_run_n, csync_1} <= 2'b00;
    else        {cold_run_n, csync_1} <= {csync_1, 1'b1};

  // ccnt counts 0..N_C and holds there; KICKR is high while ccnt < N_CR, i.e.
  // for exactly N_CR cycles. Once done, every cold flop has D = Q, so a clock
  // pulse cut or opened by PD changes nothing here.
  always_ff @(posedge gclk or negedge cold_run_n)
    if (!cold_run_n) begin
      ccnt    <= '0;
      kickr_q <= 1'b0;
    end else begin
      if (ccnt != CW'(N_C)) ccnt <= ccnt + 1'b1;
      kickr_q <= (ccnt < CW'(N_CR));
    end

  // Falling edge: cold_done changes while CLK is low, so it can close the
  // clock gate (with PD high) without a runt. The wake path reads it half a
  // cycle later.
  always_ff @(negedge gclk or negedge cold_run_n)
    if (!cold_run_n)            cold_done <= 1'b0;
    else if (ccnt == CW'(N_C))  cold_done <= 1'b1;

  // ---------------------------------------------------------------- wake path
  assign wake_rst_n = RST_N & ~PD;

  // Reset synchroniser, D tied high. Only wsync_1 can see the runt clock edge
  // that a PD release during CLK high makes; the later stages and the state
  // below are still in reset then.
  always_ff @(posedge gclk or negedge wake_rst_n)
    if (!wake_rst_n) {wake_go_n, wake_run_n, wsync_1} <= 3'b000;
    else             {wake_go_n, wake_run_n, wsync_1} <= {wake_run_n, wsync_1, 1'b1};

  // wcnt counts 0..N_W once the cold start is done and holds there. KICK is
  // high while wcnt < N_K (N_K cycles); READY rises at the edge where wcnt
  // reaches N_W, N_S cycles after KICK falls.
  always_ff @(posedge gclk or negedge wake_go_n)
    if (!wake_go_n) begin
      wcnt    <= '0;
      kick_q  <= 1'b0;
      ready_q <= 1'b0;
    end else if (cold_done) begin
      if (wcnt != WW'(N_W)) wcnt <= wcnt + 1'b1;
      kick_q  <= (wcnt < WW'(N_K));
      ready_q <= (wcnt == WW'(N_W));
    end

  // Half a cycle after READY rises, close the clock gate while CLK is low.
  always_ff @(negedge gclk or negedge wake_go_n)
    if (!wake_go_n) stop_q <= 1'b0;
    else             stop_q <= ready_q;

endmodule
