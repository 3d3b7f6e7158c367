// Coarse-fine controller of the EMELD regulator with a three-level fine decision.

`timescale 1ns / 1ps

module emeld_ctrl #(
    parameter int ESC_RUN   = 4,  // equal fine decisions before escalation
    parameter int LAG       = 2,  // longest decision lag in clocks
    parameter int TRIP_WAIT = 0   // decisions ignored after a window trip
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

  localparam int WALK_END = 2 * LAG + 1;  // last clock of the walk back

  logic [4:0] c_q, f_q;           // units on, 0..16
  logic       first_q;            // high until the first edge after release
  logic [1:0] done_q;             // start-done synchroniser
  logic       armed_q;            // escalation armed by start-done and by a window trip
  logic       dir_q;              // direction of the last acting fine decision (1: up)
  logic [2:0] run_q;              // equal acting fine decisions in a row, saturates at ESC_RUN
  logic [3:0] stride_q;           // 0: single steps at once; else the step, each then waits
  logic       grow_q;             // waiting steps may still double (no turn since the hold)
  logic       esc_q;              // the last step was an escalated step or a trip
  logic [1:0] wait_q;             // clocks left in which fine decisions are ignored
  logic [1:0] blank_q;            // clocks left to ignore a trip against the last coarse step
  logic       bdir_q;             // direction of that step (1: up)

  logic [LAG+1:1][8:0] hist_q;    // code 1 to LAG + 1 clocks back
  logic [LAG+2:0][8:0] path_q;    // walk back: the code at the turn, hist_q, probe, bottom
  logic [2:0] walk_q;             // clocks since the turn, 0 when not walking
  logic       walk_dn_q;          // the walk goes down (the climb went up)
  logic       turn_hold_q;        // the turn was a hold
  logic       bisect_q;           // bisecting between lo_q and hi_q
  logic [8:0] lo_q, hi_q;         // codes known below and above the band
  logic [1:0] lag_q;              // lag found by the walk back
  logic       held_q;             // the last bisecting decision was a hold
  logic       reopen_q;           // the bisection has gone past the walk's bound once

  logic [4:0] c_d, f_d;
  logic       armed_d, dir_d, esc_d, grow_d;
  logic [1:0] blank_d;
  logic       bdir_d;
  logic [2:0] run_d;
  logic [3:0] stride_d;
  logic [1:0] wait_d;
  logic [LAG+2:0][8:0] path_d;
  logic [2:0] walk_d;
  logic       walk_dn_d, turn_hold_d, bisect_d;
  logic [8:0] lo_d, hi_d;
  logic [1:0] lag_d;
  logic       held_d, reopen_d;

  // Thermometer code of n units: bit i on when i < n.
  function automatic logic [15:0] therm(input logic [4:0] n);
    for (int i = 0; i < 16; i++) therm[i] = (i < n);
  endfunction

  // Code (c, f) moved by d fine units, |d| <= 16, returned as {c, f}, with carry and borrow. With
  // whole set a move of 16 is a coarse step. The code saturates at (0, 0) and (16, 16).
  function automatic logic [9:0] move(input logic [4:0] cc, input logic [4:0] ff,
                                      input logic signed [5:0] d, input logic whole);
    logic [4:0] e;
    e = (d < 0) ? 5'(-d) : 5'(d);
    move = {cc, ff};
    if (d > 0) begin
      if (whole && e == 5'd16 && cc != 5'd16) move = {cc + 5'd1, ff};
      else if (6'(ff) + 6'(e) <= 6'd16)       move = {cc, ff + e};
      else if (cc != 5'd16)                   move = {cc + 5'd1, ff + e - 5'd16};
      else                                    move = {5'd16, 5'd16};
    end else if (d < 0) begin
      if (whole && e == 5'd16 && cc != 5'd0)  move = {cc - 5'd1, ff};
      else if (ff >= e)                       move = {cc, ff - e};
      else if (cc != 5'd0)                    move = {cc - 5'd1, ff + 5'd16 - e};
      else                                    move = {5'd0, 5'd0};
    end
  endfunction

  // Fine units from the code x to the target t, limited to one coarse unit.
  function automatic logic signed [5:0] toward(input logic [8:0] x, input logic [8:0] t);
    logic signed [9:0] d;
    d = $signed({1'b0, t}) - $signed({1'b0, x});
    if (d > 10'sd16)       toward = 6'sd16;
    else if (d < -10'sd16) toward = -6'sd16;
    else                   toward = 6'(d);
  endfunction

  // Bisecting target: the middle of the bounds. A step against the walk that would move the
  // coarse code goes to the coarse boundary first, unless the band is known to lie past it, so
  // the coarse code turns at most once after the walk.
  function automatic logic [8:0] probe(input logic [8:0] x, input logic [4:0] cc,
                                       input logic [8:0] low, input logic [8:0] high,
                                       input logic dn);
    logic [8:0] mid, edge_up, edge_dn;
    mid     = 9'((10'(low) + 10'(high)) >> 1);
    edge_up = {cc, 4'd0} + 9'd16;
    edge_dn = {cc, 4'd0};
    probe = mid;
    if (dn && mid > x && mid > edge_up && low < edge_up)        probe = edge_up;
    else if (!dn && mid < x && mid < edge_dn && high > edge_dn) probe = edge_dn;
  endfunction

  // DECISION
  logic up, down, hold;
  assign up   = cf & cfl;
  assign down = ~cf & ~cfl;
  assign hold = ~up & ~down;

  logic [8:0] x;
  assign x = {c_q, 4'd0} + {4'd0, f_q};

  logic c_full, c_zero, f_full, f_zero, can_act, same;
  assign c_full  = (c_q == 5'd16);
  assign c_zero  = (c_q == 5'd0);
  assign f_full  = (f_q == 5'd16);
  assign f_zero  = (f_q == 5'd0);
  assign can_act = up ? ~(c_full & f_full) : ~(c_zero & f_zero);
  assign same    = (run_q != 3'd0) && (dir_q == up);

  // STEP SIZE
  // A turn of the decision while in single steps.
  logic reversal;
  assign reversal = (stride_q == 4'd0) && !same && (run_q != 3'd0);

  // Steps that wait: 1 after a hold, then double the last while the decision keeps its
  // direction, and after the first turn half of it at each turn.
  logic [3:0] wstep;
  always_comb begin
    if (run_q == 3'd0)      wstep = 4'd1;
    else if (up != dir_q)   wstep = (stride_q > 4'd1) ? stride_q >> 1 : 4'd1;
    else if (grow_q)        wstep = (stride_q < 4'd8) ? stride_q << 1 : 4'd8;
    else                    wstep = stride_q;
  end

  logic esc_due;
  assign esc_due = armed_q && same && (run_q >= 3'(ESC_RUN));

  logic signed [5:0] k;
  assign k = (stride_q != 4'd0) ? (up ? 6'(wstep) : 6'sd0 - 6'(wstep)) : (up ? 6'sd1 : -6'sd1);

  // WALK BACK
  // A decision at clock n of the walk was taken on the code of l clocks before. While the walk
  // retraces the climb, the first decision against it comes at n = 2 l + 1, on path_q[l + 1],
  // and the band lies between that code and the one before it on the walk (that one included
  // if the turn was a hold). A hold on the walk does not count: just after a climb IA is
  // still settling, and a hold there was seen to be false at slow_cold.
  logic       against;
  logic [1:0] lag_seen;
  logic [2:0] seen_at;
  logic [8:0] seen, prior, low, high;
  logic       reopen;             // this bisecting decision opens the walk's bound
  assign against  = walk_dn_q ? up : down;
  assign lag_seen = 2'((walk_q - 3'd1) >> 1);
  assign seen_at  = walk_q - 3'(lag_seen);
  assign seen     = path_q[seen_at];
  assign prior    = path_q[seen_at - 3'd1];

  // Path of a walk back taken at a turn, and the codes it needs later.
  logic [LAG+2:0][8:0] path_turn;
  logic [8:0]          recent, walk_probe, walk_bottom, walk_turn;
  assign path_turn   = {hist_q[LAG+1], 9'((10'(hist_q[LAG]) + 10'(hist_q[LAG+1])) >> 1),
                        hist_q[LAG:1], x};
  assign recent      = hist_q[1];
  assign walk_probe  = path_q[LAG+1];
  assign walk_bottom = path_q[LAG+2];
  assign walk_turn   = path_q[0];

  // WINDOW
  // A trip in the direction of a walk back is left to the walk, which already moves a coarse
  // unit a clock.
  logic trip;
  assign trip = (cl || ch) && !((walk_q != 3'd0) && (cl != walk_dn_q));

  // NEXT STATE
  always_comb begin
    c_d         = c_q;
    f_d         = f_q;
    armed_d     = armed_q;
    dir_d       = dir_q;
    run_d       = run_q;
    stride_d    = stride_q;
    grow_d      = grow_q;
    esc_d       = esc_q;
    wait_d      = (wait_q != 2'd0) ? wait_q - 2'd1 : 2'd0;
    blank_d     = (blank_q != 2'd0) ? blank_q - 2'd1 : 2'd0;
    bdir_d      = bdir_q;
    path_d      = path_q;
    walk_d      = walk_q;
    walk_dn_d   = walk_dn_q;
    turn_hold_d = turn_hold_q;
    bisect_d    = bisect_q;
    lo_d        = lo_q;
    hi_d        = hi_q;
    lag_d       = lag_q;
    held_d      = 1'b0;
    reopen_d    = reopen_q;
    low         = 9'd0;
    high        = 9'd0;
    reopen      = 1'b0;

    // VOUT's answer to a coarse step can cross the other side of the window for a clock or two
    // (a coarse unit at the fast corners moves VOUT by about the window): a trip against the last
    // coarse step, or window step, is ignored for two clocks, and acts if it is still there.
    if (trip && !((blank_q != 2'd0) && (cl != bdir_q))) begin
      // Window trip: one coarse unit, or the fine code to its end where coarse cannot move. It
      // counts as an escalated step in its direction, so the next decision climbs on or turns.
      armed_d  = 1'b1;
      dir_d    = cl;
      run_d    = 3'(ESC_RUN);
      stride_d = 4'd0;
      esc_d    = 1'b1;
      walk_d   = 3'd0;
      bisect_d = 1'b0;
      blank_d  = 2'd2;
      bdir_d   = cl;
      wait_d   = 2'(TRIP_WAIT);
      {c_d, f_d} = move(c_q, f_q, cl ? 6'sd16 : -6'sd16, 1'b1);
    end else if (trip || wait_q != 2'd0) begin
      // The decision still shows the code before the last step.
    end else if (walk_q != 3'd0) begin
      if (against) begin
        // A code that held at the turn (perhaps only while IA passed through the band) stays
        // inside the bounds.
        walk_d   = 3'd0;
        low      = walk_dn_q ? seen : prior - 9'(turn_hold_q && prior != 9'd0);
        high     = walk_dn_q ? prior + 9'(turn_hold_q) : seen;
        lo_d     = low;
        hi_d     = high;
        lag_d    = lag_seen;
        bisect_d = 1'b1;
        {c_d, f_d} = move(c_q, f_q, toward(x, probe(x, c_q, low, high, walk_dn_q)), 1'b0);
        wait_d   = lag_seen;
      end else if (walk_q <= 3'(LAG)) begin
        {c_d, f_d} = move(c_q, f_q, toward(x, path_q[walk_q + 3'd1]), 1'b1);
        walk_d = walk_q + 3'd1;
      end else if (walk_q == 3'(WALK_END)) begin
        // Still with the walk on the probe, at the longest lag: the band lies past it.
        low      = walk_dn_q ? walk_bottom : walk_probe;
        high     = walk_dn_q ? walk_probe : walk_bottom;
        lo_d     = low;
        hi_d     = high;
        lag_d    = 2'(LAG);
        bisect_d = 1'b1;
        walk_d   = 3'd0;
        {c_d, f_d} = move(c_q, f_q, toward(x, probe(x, c_q, low, high, walk_dn_q)), 1'b0);
        wait_d   = 2'(LAG);
      end else begin
        walk_d = walk_q + 3'd1;
      end
    end else if (bisect_q) begin
      if (hold && held_q) begin
        bisect_d = 1'b0;
        stride_d = 4'd1;
        grow_d   = 1'b1;
        run_d    = 3'd0;
      end else if (hold) begin
        // A first hold keeps the code and the bounds: IA may only be passing through the band.
        held_d = 1'b1;
      end else begin
        low  = up ? x : lo_q;
        high = up ? hi_q : x;
        // Past the bound that the walk took from its first decision against it: a decision
        // toward the band can lag the other way's by a clock (XR rises slower than it falls near
        // the band), so that one may have shown the code before. Once after a walk the bound
        // opens to the turn's code, and the bisection goes on to the middle.
        reopen = 10'(high) <= 10'(low) + 10'd1 && !reopen_q && against &&
                 (walk_dn_q ? walk_turn > x + 9'd1 : walk_turn + 9'd1 < x);
        if (reopen && walk_dn_q) high = walk_turn;
        if (reopen && !walk_dn_q) low = walk_turn;
        lo_d     = low;
        hi_d     = high;
        reopen_d = reopen_q || reopen;
        dir_d    = up;
        if (10'(high) <= 10'(low) + 10'd1) begin
          // No code left between the bounds (the load moved): waiting steps from one unit.
          bisect_d = 1'b0;
          stride_d = 4'd1;
          grow_d   = 1'b1;
          run_d    = 3'd1;
          {c_d, f_d} = move(c_q, f_q, up ? 6'sd1 : -6'sd1, 1'b0);
          wait_d   = 2'(LAG);
        end else begin
          {c_d, f_d} = move(c_q, f_q, toward(x, reopen ? 9'((10'(low) + 10'(high)) >> 1)
                                                       : probe(x, c_q, low, high, walk_dn_q)), 1'b0);
          wait_d   = lag_q;
        end
      end
    end else if ((reversal || hold) && esc_q && stride_q == 4'd0) begin
      // Turn after a climb: the decision was taken on one of the last LAG + 1 codes, so the
      // code walks back over them, one a clock, to the middle of the oldest step.
      armed_d     = 1'b0;
      esc_d       = 1'b0;
      run_d       = 3'd0;
      walk_d      = 3'd1;
      walk_dn_d   = dir_q;
      turn_hold_d = hold;
      path_d      = path_turn;
      reopen_d    = 1'b0;
      {c_d, f_d} = move(c_q, f_q, toward(x, recent), 1'b1);
    end else if (hold) begin
      // Settled: the band holds the code. Escalation ends and later steps wait.
      armed_d  = 1'b0;
      stride_d = 4'd1;
      grow_d   = 1'b1;
      run_d    = 3'd0;
      esc_d    = 1'b0;
    end else if (can_act) begin
      dir_d = up;
      run_d = same ? ((run_q < 3'(ESC_RUN)) ? run_q + 3'd1 : run_q) : 3'd1;

      if (stride_q == 4'd0) begin
        if (reversal) begin
          // Escalation stays off until the next window trip.
          armed_d  = 1'b0;
          {c_d, f_d} = move(c_q, f_q, k, 1'b0);
          stride_d = 4'd1;
          esc_d    = 1'b0;
          wait_d   = 2'(LAG);
        end else if (esc_due) begin
          // Climb: a coarse unit a clock (where coarse cannot move, the fine code to its end).
          {c_d, f_d} = move(c_q, f_q, up ? 6'sd16 : -6'sd16, 1'b1);
          esc_d = 1'b1;
        end else begin
          {c_d, f_d} = move(c_q, f_q, k, 1'b0);
          esc_d = 1'b0;
        end
      end else begin
        // Steps that wait for their own decision.
        {c_d, f_d} = move(c_q, f_q, k, 1'b0);
        wait_d   = 2'(LAG);
        stride_d = wstep;
        grow_d   = grow_q && (run_q == 3'd0 || up == dir_q);
      end
    end

    if (c_d != c_q) begin
      blank_d = 2'd2;
      bdir_d  = c_d > c_q;
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_q         <= 5'd0;
      f_q         <= 5'd0;
      first_q     <= 1'b1;
      done_q      <= 2'b00;
      armed_q     <= 1'b1;
      dir_q       <= 1'b0;
      run_q       <= 3'd0;
      stride_q    <= 4'd0;
      grow_q      <= 1'b0;
      blank_q     <= 2'd0;
      bdir_q      <= 1'b0;
      esc_q       <= 1'b0;
      wait_q      <= 2'd0;
      hist_q      <= '0;
      path_q      <= '0;
      walk_q      <= 3'd0;
      walk_dn_q   <= 1'b0;
      turn_hold_q <= 1'b0;
      bisect_q    <= 1'b0;
      lo_q        <= 9'd0;
      hi_q        <= 9'd0;
      lag_q       <= 2'd0;
      held_q      <= 1'b0;
      reopen_q    <= 1'b0;
    end else begin
      first_q <= 1'b0;
      done_q  <= {done_q[0], done};
      hist_q  <= {hist_q[LAG:1], x};
      if (first_q) begin
        // The comparators' first decision after release is discarded.
      end else if (!done_q[1]) begin
        // Soft start: the preset's coarse units load one a clock while MPA carries more than
        // the band (real load) and VOUT is not above the window, so at zero load none loads.
        if (c_q < {1'b0, preset} && cf && !ch) c_q <= c_q + 5'd1;
      end else begin
        c_q         <= c_d;
        f_q         <= f_d;
        armed_q     <= armed_d;
        dir_q       <= dir_d;
        run_q       <= run_d;
        stride_q    <= stride_d;
        grow_q      <= grow_d;
        blank_q     <= blank_d;
        bdir_q      <= bdir_d;
        esc_q       <= esc_d;
        wait_q      <= wait_d;
        path_q      <= path_d;
        walk_q      <= walk_d;
        walk_dn_q   <= walk_dn_d;
        turn_hold_q <= turn_hold_d;
        bisect_q    <= bisect_d;
        lo_q        <= lo_d;
        hi_q        <= hi_d;
        lag_q       <= lag_d;
        held_q      <= held_d;
        reopen_q    <= reopen_d;
      end
    end
  end

  assign f = therm(f_q);
  assign c = therm(c_q);

endmodule
