// Coarse-fine shift-register controller of the EMELD regulator.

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

  localparam logic [2:0] ESC_RUN = 3'd4;  // equal fine decisions before escalation

  logic [15:0] f_q, c_q;      // codes
  logic        loaded_q;      // low from reset until the first edge after release
  logic        armed_q;       // escalation armed from reset and by a window trip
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

  // rst_n is EN AND READY AND start-done, so release waits for the analog start
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      f_q      <= 16'h0000;
      c_q      <= 16'h0000;
      loaded_q <= 1'b0;
      armed_q  <= 1'b1;  // a load step inside the window still escalates
      dir_q    <= 1'b0;
      run_q    <= 3'd0;
    end else if (!loaded_q) begin
      // First edge after release: load the preset and discard the decision.
      c_q      <= therm4(preset);
      loaded_q <= 1'b1;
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
