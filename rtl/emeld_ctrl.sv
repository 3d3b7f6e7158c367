// Coarse-fine controller of the EMELD regulator with a three-level fine decision.

`timescale 1ns / 1ps

module emeld_ctrl #(
    parameter int ESC_RUN   = 4,  // equal fine decisions before escalation
    parameter int LAG       = 2,  // decisions ignored after a coarse or a waiting step
    parameter int TRIP_WAIT = 1   // decisions ignored after a window trip
) (
    input  logic        clk,
    input  logic        rst_n,    // EN AND READY
    input  logic        done,     // start-done of the soft start, asynchronous
    input  logic        cf,       // IA above the hold band's upper edge (XR)
    input  logic        cfl,      // IA above the hold band's lower edge (XRL)
    input  logic        ch,       // VOUT above the window: coarse down
    input  logic        cl,       // VOUT below the window: coarse up
    input  logic [3:0]  preset,   // coarse units allowed during the soft start, 0..15
    output logic [15:0] f,        // fine thermometer code, bit 0 first on
    output logic [15:0] c         // coarse thermometer code, bit 0 first on
);

  logic [4:0] c_q, f_q;           // units on, 0..16
  logic       first_q;            // high until the first edge after release
  logic [1:0] done_q;             // start-done synchroniser
  logic       armed_q;            // escalation armed by start-done and by a window trip
  logic       dir_q;              // direction of the last acting fine decision (1: up)
  logic [2:0] run_q;              // equal acting fine decisions in a row, saturates at ESC_RUN
  logic [3:0] stride_q;           // 0: single steps at once; else the step, each then waits
  logic       search_q;           // halving 8, 4, 2, 1 after an escalated coarse step
  logic       grow_q;             // waiting steps may still double (no turn since the hold)
  logic       esc_q;              // the last step was an escalated coarse step or a trip
  logic [1:0] wait_q;             // clocks left in which fine decisions are ignored
  logic [1:0] blank_q;            // clocks left to ignore a trip against the last window step

  logic [4:0] c_d, f_d;
  logic       armed_d, dir_d, esc_d, search_d, grow_d;
  logic [1:0] blank_d;
  logic [2:0] run_d;
  logic [3:0] stride_d;
  logic [1:0] wait_d;

  // Thermometer code of n units: bit i on when i < n.
  function automatic logic [15:0] therm(input logic [4:0] n);
    for (int i = 0; i < 16; i++) therm[i] = (i < n);
  endfunction

  // DECISION
  logic up, down, hold;
  assign up   = cf & cfl;
  assign down = ~cf & ~cfl;
  assign hold = ~up & ~down;

  logic c_full, c_zero, f_full, f_zero, can_act, same;
  assign c_full  = (c_q == 5'd16);
  assign c_zero  = (c_q == 5'd0);
  assign f_full  = (f_q == 5'd16);
  assign f_zero  = (f_q == 5'd0);
  assign can_act = up ? ~(c_full & f_full) : ~(c_zero & f_zero);
  assign same    = (run_q != 3'd0) && (dir_q == up);

  // STEP SIZE
  // A turn of the decision while in single steps; past an escalated step it starts the search.
  logic reversal;
  assign reversal = (stride_q == 4'd0) && !same && (run_q != 3'd0);

  // Steps that wait: the search's next stride; otherwise 1 after a hold, then double the last
  // while the decision keeps its direction, and after the first turn half of it at each turn.
  logic [3:0] wstep;
  always_comb begin
    if (search_q)           wstep = stride_q;
    else if (run_q == 3'd0) wstep = 4'd1;
    else if (up != dir_q)   wstep = (stride_q > 4'd1) ? stride_q >> 1 : 4'd1;
    else if (grow_q)        wstep = (stride_q < 4'd8) ? stride_q << 1 : 4'd8;
    else                    wstep = stride_q;
  end

  // Where the coarse code cannot move (coarse 0 going down, 16 going up) escalation gives single
  // fine steps: the fine code leaves one unit a clock, so MPA takes the current back gradually.
  logic esc_due;
  assign esc_due = armed_q && same && (run_q >= 3'(ESC_RUN)) && (up ? !c_full : !c_zero);

  logic [4:0] k;
  assign k = (reversal && esc_q) ? 5'd8 : (stride_q != 4'd0) ? {1'b0, wstep} : 5'd1;

  // FINE MOVE
  // k units with carry and borrow; the code saturates at (0, 0) and (16, 16).
  logic [4:0] mc, mf;
  always_comb begin
    mc = c_q;
    mf = f_q;
    if (up) begin
      if (f_q + k <= 5'd16)        mf = f_q + k;
      else if (!c_full) begin      mc = c_q + 5'd1; mf = f_q + k - 5'd16; end
      else                         mf = 5'd16;
    end else begin
      if (f_q >= k)                mf = f_q - k;
      else if (!c_zero) begin      mc = c_q - 5'd1; mf = f_q + 5'd16 - k; end
      else                         mf = 5'd0;
    end
  end

  // NEXT STATE
  always_comb begin
    c_d      = c_q;
    f_d      = f_q;
    armed_d  = armed_q;
    dir_d    = dir_q;
    run_d    = run_q;
    stride_d = stride_q;
    search_d = search_q;
    grow_d   = grow_q;
    esc_d    = esc_q;
    wait_d   = (wait_q != 2'd0) ? wait_q - 2'd1 : 2'd0;
    blank_d  = (blank_q != 2'd0) ? blank_q - 2'd1 : 2'd0;

    // VOUT's answer to a window step can cross the other side of the window for a clock or two
    // (a coarse unit at fast_hot lifts VOUT by about 20 mV): a trip against the last window step
    // is ignored for two clocks, and acts if it is still there.
    if ((cl || ch) && !((blank_q != 2'd0) && (cl != dir_q))) begin
      // Window trip: one coarse unit, or one fine unit where coarse cannot move. It counts as
      // an escalated step in its direction, so the first decision that sees it escalates again
      // or starts the search.
      armed_d  = 1'b1;
      dir_d    = cl;
      run_d    = 3'(ESC_RUN);
      stride_d = 4'd0;
      search_d = 1'b0;
      esc_d    = 1'b1;
      blank_d  = 2'd2;
      wait_d   = 2'(TRIP_WAIT);
      if (cl) begin
        if (!c_full)      c_d = c_q + 5'd1;
        else if (!f_full) f_d = f_q + 5'd1;
      end else begin
        if (!c_zero)      c_d = c_q - 5'd1;
        else if (!f_zero) f_d = f_q - 5'd1;
      end
    end else if (cl || ch || wait_q != 2'd0) begin
      // The decision still shows the code before the last step.
    end else if (hold) begin
      // Settled: the band holds the code. Escalation ends and later steps wait.
      armed_d  = 1'b0;
      stride_d = 4'd1;
      search_d = 1'b0;
      grow_d   = 1'b1;
      run_d    = 3'd0;
      esc_d    = 1'b0;
    end else if (can_act) begin
      dir_d = up;
      run_d = same ? ((run_q < 3'(ESC_RUN)) ? run_q + 3'd1 : run_q) : 3'd1;

      if (stride_q == 4'd0) begin
        if (reversal) begin
          // Escalation stays off until the next window trip. Past an escalated coarse step
          // the residual is under 16 units, so it is searched with 8, 4, 2, 1.
          armed_d  = 1'b0;
          {c_d, f_d} = {mc, mf};
          stride_d = esc_q ? 4'd4 : 4'd1;
          search_d = esc_q;
          esc_d    = 1'b0;
          wait_d   = 2'(LAG);
        end else if (esc_due) begin
          // Escalation: a coarse step, then wait for a decision that sees it.
          c_d    = up ? c_q + 5'd1 : c_q - 5'd1;
          esc_d  = 1'b1;
          wait_d = 2'(LAG);
        end else begin
          {c_d, f_d} = {mc, mf};
          esc_d = 1'b0;
        end
      end else begin
        // Steps that wait for their own decision.
        {c_d, f_d} = {mc, mf};
        wait_d = 2'(LAG);
        if (search_q) begin
          // A residual past the search's 15 units is then followed by doubling steps.
          stride_d = (stride_q > 4'd1) ? stride_q >> 1 : 4'd1;
          search_d = (stride_q > 4'd1);
          grow_d   = (stride_q == 4'd1);
        end else begin
          stride_d = wstep;
          grow_d   = grow_q && (run_q == 3'd0 || up == dir_q);
        end
      end
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_q      <= 5'd0;
      f_q      <= 5'd0;
      first_q  <= 1'b1;
      done_q   <= 2'b00;
      armed_q  <= 1'b1;
      dir_q    <= 1'b0;
      run_q    <= 3'd0;
      stride_q <= 4'd0;
      search_q <= 1'b0;
      grow_q   <= 1'b0;
      blank_q  <= 2'd0;
      esc_q    <= 1'b0;
      wait_q   <= 2'd0;
    end else begin
      first_q <= 1'b0;
      done_q  <= {done_q[0], done};
      if (first_q) begin
        // The comparators' first decision after release is discarded.
      end else if (!done_q[1]) begin
        // Soft start: the preset's coarse units load one a clock while MPA carries more than
        // the band (real load) and VOUT is not above the window, so at zero load none loads.
        if (c_q < {1'b0, preset} && cf && !ch) c_q <= c_q + 5'd1;
      end else begin
        c_q      <= c_d;
        f_q      <= f_d;
        armed_q  <= armed_d;
        dir_q    <= dir_d;
        run_q    <= run_d;
        stride_q <= stride_d;
        search_q <= search_d;
        grow_q   <= grow_d;
        blank_q  <= blank_d;
        esc_q    <= esc_d;
        wait_q   <= wait_d;
      end
    end
  end

  assign f = therm(f_q);
  assign c = therm(c_q);

endmodule
