// emeld_ctrl: EMELD's coarse-fine shift-register controller (architecture section 4).
//
// Two 16-bit thermometer shift registers hold the codes: f (fine array, 0..16 units on) and
// c (coarse array, 0..16 units on). One coarse unit carries 16 fine units' current, so the
// array current is (16 * C + F) fine units. Both codes come straight from flip-flops.
//
// The comparators evaluate on the falling CLK edge and hold their decision in SR latches;
// the controller takes one decision on each rising edge:
//   1. window first: cl (VOUT below the window) steps the coarse code up; ch (above) steps it
//      down. A window trip that cannot move the coarse code moves the fine code instead
//      (ch at coarse 0: fine - 1; cl at coarse 16: fine + 1). cl wins if both are high.
//      A window trip arms escalation and restarts the count of equal fine decisions.
//   2. else one fine step from cf (high: up), with carry (fine 16 stepping up: coarse + 1,
//      fine 1) and borrow (fine 0 stepping down with coarse > 0: coarse - 1, fine 15). The code
//      saturates at (0, 0) and at (16, 16): no borrow below zero, no wrap above full scale.
//      A decision that cannot act changes nothing, not even the escalation count.
//   3. escalation: after 4 equal fine decisions in a row, while armed, each further equal
//      decision steps the coarse code (a fine step where the coarse code is at its end in that
//      direction). A reversal disarms escalation until the next window trip, so that a
//      residual between 4 LSB and one coarse step is finished by fine steps instead of
//      cycling coarse up and down for ever.
// Reset (rst_n low, asynchronous; rst_n = EN AND READY is made outside): fine 0, coarse shows
// preset at once; the first rising edge after release loads preset into the coarse register
// and discards that edge's decision, and the next WAKE_HOLD - 1 decisions are discarded too
// (wake hold): the analog loop brings VOUT up from 0 V in about 1 us, and a window trip taken
// while it does (VOUT still below VREF - W) stepped the coarse code into a lane that draws
// nothing (load_step, typical: VOUT to VIN and a CL/CH cycle; doc/design_notes.md). Every
// flip-flop resets to a constant.

`timescale 1ns / 1ps

module emeld_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cf,       // fine decision: high steps the fine code up
    input  logic        ch,       // VOUT above the window: coarse down
    input  logic        cl,       // VOUT below the window: coarse up
    input  logic [3:0]  preset,   // wake-up coarse code, 0..15
    output logic [15:0] f,        // fine thermometer code, bit 0 first on
    output logic [15:0] c         // coarse thermometer code, bit 0 first on
);

  localparam logic [2:0] ESC_RUN = 3'd4;    // equal fine decisions before escalation
  localparam logic [2:0] WAKE_HOLD = 3'd5;  // decisions discarded after release (1 us at 5 MHz)

  logic [15:0] f_q, c_q;      // codes
  logic        loaded_q;      // low from reset until the first edge after release
  logic [2:0]  hold_q;        // decisions discarded so far after release, up to WAKE_HOLD
  logic        armed_q;       // escalation armed by a window trip
  logic        dir_q;         // direction of the last acting fine decision (1: up)
  logic [2:0]  run_q;         // equal acting fine decisions in a row, saturates at ESC_RUN

  logic [15:0] f_d, c_d;
  logic        armed_d, dir_d;
  logic [2:0]  run_d;

  // Thermometer code of the preset: bit i on when i < preset.
  function automatic logic [15:0] therm4(input logic [3:0] n);
    for (int i = 0; i < 16; i++) therm4[i] = (i < n);
  endfunction

  // One step up or down of each thermometer code (a shift with 1 or 0 coming in).
  logic [15:0] f_up, f_dn, c_up, c_dn;
  assign f_up = {f_q[14:0], 1'b1};
  assign f_dn = {1'b0, f_q[15:1]};
  assign c_up = {c_q[14:0], 1'b1};
  assign c_dn = {1'b0, c_q[15:1]};

  logic f_full, f_zero, c_full, c_zero;
  assign f_full = f_q[15];
  assign f_zero = ~f_q[0];
  assign c_full = c_q[15];
  assign c_zero = ~c_q[0];

  logic can_act, same, esc;
  assign can_act = cf ? ~(f_full & c_full) : ~(f_zero & c_zero);
  assign same    = (run_q != 3'd0) && (dir_q == cf);
  assign esc     = armed_q && same && (run_q >= ESC_RUN);

  always_comb begin
    f_d     = f_q;
    c_d     = c_q;
    armed_d = armed_q;
    dir_d   = dir_q;
    run_d   = run_q;
    if (cl || ch) begin
      // Window trip.
      armed_d = 1'b1;
      run_d   = 3'd0;
      if (cl) begin
        if (!c_full)      c_d = c_up;
        else if (!f_full) f_d = f_up;
      end else begin
        if (!c_zero)      c_d = c_dn;
        else if (!f_zero) f_d = f_dn;
      end
    end else if (can_act) begin
      // Fine decision that can act.
      dir_d = cf;
      if (!same) begin
        run_d = 3'd1;
        if (run_q != 3'd0) armed_d = 1'b0;  // a reversal disarms escalation
      end else if (run_q < ESC_RUN) begin
        run_d = run_q + 3'd1;
      end
      if (cf) begin
        if (esc && !c_full)   c_d = c_up;
        else if (!f_full)     f_d = f_up;
        else begin                           // carry
          c_d = c_up;
          f_d = 16'h0001;
        end
      end else begin
        if (esc && !c_zero)   c_d = c_dn;
        else if (!f_zero)     f_d = f_dn;
        else begin                           // borrow
          c_d = c_dn;
          f_d = 16'h7fff;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      f_q      <= 16'h0000;
      c_q      <= 16'h0000;
      loaded_q <= 1'b0;
      hold_q   <= 3'd0;
      armed_q  <= 1'b0;
      dir_q    <= 1'b0;
      run_q    <= 3'd0;
    end else if (hold_q != WAKE_HOLD) begin
      // First WAKE_HOLD edges after release: load the preset, discard the decisions.
      c_q      <= loaded_q ? c_q : therm4(preset);
      loaded_q <= 1'b1;
      hold_q   <= hold_q + 3'd1;
    end else begin
      f_q     <= f_d;
      c_q     <= c_d;
      armed_q <= armed_d;
      dir_q   <= dir_d;
      run_q   <= run_d;
    end
  end

  assign f = f_q;
  assign c = loaded_q ? c_q : therm4(preset);

endmodule
