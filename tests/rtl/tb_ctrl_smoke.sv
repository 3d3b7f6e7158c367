// Self-checking smoke bench of the EMELD controller's rules, one decision at a time (make rtl-test).
`timescale 1ns / 1ps

module tb_ctrl_smoke;
  logic        clk = 1'b0, done = 1'b0, cf = 1'b0, cfl = 1'b0, ch = 1'b0, cl = 1'b0;
  logic        rst_n;  // unknown until driven low at time 0, as at power-up
  logic [3:0]  preset = 4'd0;
  logic [15:0] f, c;
  int          n_pass = 0, n_fail = 0;

  emeld_ctrl dut (.clk, .rst_n, .done, .cf, .cfl, .ch, .cl, .preset, .f, .c);

  always #100 clk = ~clk;  // 5 MHz

  // Number of units on; -1 if the code is not a thermometer code or holds x/z.
  function automatic int units(input logic [15:0] t);
    int n = 0;
    if ($isunknown(t)) return -1;
    while (n < 16 && t[n]) n++;
    for (int i = n; i < 16; i++) if (t[i]) return -1;
    return n;
  endfunction

  task automatic check(input int ec, input int ef, input string what);
    int gc = units(c), gf = units(f);
    if (gc == ec && gf == ef) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s: got (coarse %0d, fine %0d), expected (%0d, %0d)", what, gc, gf, ec, ef);
    end
  endtask

  // One decision: inputs set after the falling edge (as the latches do), the controller acts on
  // the rising edge, the code is read just after it. d: +1 up, 0 hold, -1 down.
  task automatic step(input int d, input logic hi, input logic lo, input int ec, input int ef,
                      input string what);
    @(negedge clk);
    cf = (d > 0); cfl = (d >= 0); ch = hi; cl = lo;
    @(posedge clk);
    #1 check(ec, ef, what);
  endtask

  task automatic up(input int ec, input int ef, input string what);
    step(1, 1'b0, 1'b0, ec, ef, what);
  endtask
  task automatic dn(input int ec, input int ef, input string what);
    step(-1, 1'b0, 1'b0, ec, ef, what);
  endtask
  task automatic hold(input int ec, input int ef, input string what);
    step(0, 1'b0, 1'b0, ec, ef, what);
  endtask

  // Reset with a preset, release after a falling edge with start-done low; the first edge after
  // release does nothing.
  task automatic restart(input logic [3:0] p);
    @(negedge clk);
    rst_n = 1'b0; done = 1'b0; preset = p; cf = 1'b1; cfl = 1'b1; ch = 1'b0; cl = 1'b0;
    #1 check(0, 0, "reset: (0, 0) whatever the preset");
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 check(0, 0, "first edge after release does nothing");
  endtask

  // Start-done, then the two edges of its synchroniser (soft-start rules still apply there).
  task automatic release_done(input int ec, input int ef);
    @(negedge clk);
    done = 1'b1; cf = 1'b0; cfl = 1'b1; ch = 1'b0; cl = 1'b0;
    repeat (2) @(posedge clk);
    #1 check(ec, ef, "start-done synchronised over two edges");
  endtask

  // Release at zero preset, four fine steps up, then n coarse units of climb at fine 4.
  task automatic climb_from_four(input int n);
    restart(4'd0);
    release_done(0, 0);
    for (int k = 1; k <= 4; k++) up(0, k, $sformatf("up %0d", k));
    for (int k = 1; k <= n; k++) up(k, 4, "climb");
  endtask

  initial begin
    rst_n = 1'b0;
    preset = 4'd5;
    #1 check(0, 0, "reset at time 0");

    // SOFT START: one preset unit a clock while XR is high and CH low
    restart(4'd3);
    up(1, 0, "soft start: XR high loads a coarse unit");
    step(1, 1'b1, 1'b0, 1, 0, "soft start: CH high blocks the load");
    hold(1, 0, "soft start: XR low blocks the load");
    up(2, 0, "soft start: second unit");
    up(3, 0, "soft start: third unit");
    up(3, 0, "soft start: the preset caps the load");
    dn(3, 0, "soft start: no fine decision before start-done");
    restart(4'd15);
    repeat (5) hold(0, 0, "soft start at zero load: nothing loads");

    // CLIMB, WALK BACK, BISECTION, HOLD
    restart(4'd0);
    release_done(0, 0);
    up(0, 1, "up 1");
    up(0, 2, "up 2");
    up(0, 3, "up 3");
    up(0, 4, "up 4");
    up(1, 4, "armed from start-done: climb a coarse unit");
    up(2, 4, "climb on, no wait");
    up(3, 4, "climb on");
    dn(2, 4, "turn: walk back to the code of one clock before");
    dn(1, 4, "walk: the code of two clocks before");
    dn(0, 12, "walk: the middle of the oldest step, with borrow");
    up(1, 12, "against the walk at its third clock: lag 1, band 20 to 36, middle with carry");
    dn(1, 12, "wait: the lag found");
    dn(1, 8, "bisect: down");
    up(1, 8, "wait");
    up(1, 10, "bisect: up");
    hold(1, 10, "wait");
    hold(1, 10, "hold: the band holds the code");
    hold(1, 10, "hold");

    // CAREFUL STEPS AFTER A HOLD: 1, then doubling, then halving at each turn
    up(1, 11, "after a hold: 1");
    up(1, 11, "wait");
    up(1, 11, "wait");
    up(1, 13, "same direction: 2");
    up(1, 13, "wait");
    up(1, 13, "wait");
    up(2, 1, "same direction: 4, with carry");
    dn(2, 1, "wait");
    dn(2, 1, "wait");
    dn(1, 15, "turn: half, 2 down, with borrow");
    dn(1, 15, "wait");
    dn(1, 15, "wait");
    dn(1, 13, "same direction after a turn: 2 again, no doubling");
    up(1, 13, "wait");
    up(1, 13, "wait");
    up(1, 14, "turn: 1");
    up(1, 14, "wait");
    up(1, 14, "wait");
    up(1, 15, "turn count keeps single steps");

    // WINDOW
    step(0, 1'b0, 1'b1, 2, 15, "CL: coarse up");
    step(0, 1'b0, 1'b1, 3, 15, "CL acts during the wait");
    step(0, 1'b1, 1'b0, 3, 15, "CH just after a CL step is ignored");
    step(0, 1'b1, 1'b0, 3, 15, "and ignored a second clock");
    step(0, 1'b1, 1'b0, 2, 15, "CH still there: coarse down");
    hold(3, 15, "hold after a trip: walk back to the code of one clock before");
    dn(3, 6, "against the walk at once: lag 0, band 46 to 63 with 47 held at the turn, middle");
    hold(3, 6, "a first hold keeps the code and the bounds");
    hold(3, 6, "hold");
    hold(3, 6, "hold");
    step(0, 1'b1, 1'b1, 4, 6, "CL and CH: CL wins");
    up(5, 6, "a trip counts as an escalated step: the next up climbs");
    up(6, 6, "climb on");
    up(7, 6, "climb on");
    dn(6, 6, "turn: walk back");
    dn(5, 6, "walk");
    dn(4, 14, "walk: the middle of the oldest step");
    dn(4, 14, "walk ends, waiting for the longest lag");
    dn(4, 14, "wait");
    dn(4, 10, "still with the walk at its fifth clock: lag 2, band 70 to 78, middle");
    up(4, 10, "wait: the lag found");
    up(4, 10, "wait");
    up(4, 12, "bisect: up");
    hold(4, 12, "wait");
    hold(4, 12, "wait");
    hold(4, 12, "a first hold keeps the code");
    hold(4, 12, "hold");

    // A TRIP ALONG THE WALK, LAG 0
    step(0, 1'b0, 1'b1, 5, 12, "CL: coarse up");
    up(6, 12, "climb");
    up(7, 12, "climb");
    dn(6, 12, "turn: walk back");
    step(-1, 1'b1, 1'b0, 5, 12, "CH during a walk down is left to the walk");
    up(5, 16, "against the walk at its second clock: lag 0, band 92 to 108, the coarse boundary first");
    up(6, 6, "bisect at lag 0: no wait, up to the middle of 96 and 108");
    hold(6, 6, "a first hold keeps the code");
    hold(6, 6, "hold");

    // A HOLD AT THE TURN, LAG 1
    climb_from_four(3);
    hold(2, 4, "hold at the turn: walk back");
    dn(1, 4, "walk");
    hold(0, 12, "a hold on the walk is not against it: on to the middle of the oldest step");
    up(1, 12, "against at the third clock: lag 1, band 20 to 36 with 36 held at the turn, middle, with carry");
    up(1, 12, "wait: the lag found");
    hold(1, 12, "a first hold keeps the code");
    hold(1, 12, "hold");
    hold(1, 12, "hold");

    // PAST THE WALK'S BOUND, LAG 0: THE BAND BETWEEN THE CODE AND THE TURN'S
    restart(4'd0);
    release_done(0, 0);
    step(0, 1'b0, 1'b1, 1, 0, "CL: coarse up");
    up(2, 0, "climb");
    up(3, 0, "climb");
    up(4, 0, "climb");
    dn(3, 0, "turn: walk back");
    dn(2, 0, "walk");
    up(2, 8, "against the walk at its second clock: lag 0, band 32 to 48, middle");
    up(2, 12, "bisect: up");
    up(2, 14, "bisect: up");
    up(2, 15, "bisect: up");
    up(3, 7, "up at the bound: band 47 to 64, middle, with carry");
    dn(3, 3, "bisect: down");
    up(3, 5, "bisect: up");
    hold(3, 5, "a first hold keeps the code");
    hold(3, 5, "hold");
    climb_from_four(4);
    dn(3, 4, "turn: walk back");
    dn(2, 4, "walk");
    up(2, 12, "against the walk at its second clock: lag 0, band 36 to 52, middle");
    up(2, 16, "bisect: up, the coarse boundary first");
    up(3, 2, "bisect: up, with carry");
    up(3, 3, "bisect: up");
    up(3, 11, "up at the bound: band 51 to 68, middle");
    up(3, 15, "bisect: up");
    up(3, 16, "bisect: up, the coarse boundary first");
    up(4, 2, "bisect: up, with carry");
    up(4, 3, "bisect: up, to the turn's code less one");
    up(4, 4, "up at the turn's code less one: a waiting step, no second reopening");
    up(4, 4, "wait");

    // WHERE THE COARSE CODE CANNOT MOVE: THE FINE CODE TO ITS END
    restart(4'd2);
    up(1, 0, "soft start: first unit");
    up(2, 0, "soft start: second unit");
    release_done(2, 0);
    dn(1, 15, "down 1, with borrow");
    dn(1, 14, "down 2");
    dn(1, 13, "down 3");
    dn(1, 12, "down 4");
    dn(0, 12, "armed from start-done: climb down a coarse unit");
    dn(0, 0, "coarse 0: the fine code to its end");
    dn(0, 0, "saturated at (0, 0)");
    restart(4'd0);
    release_done(0, 0);
    up(0, 1, "up 1");
    up(0, 2, "up 2");
    step(0, 1'b1, 1'b0, 0, 0, "CH at coarse 0: the fine code to its end");

    // A TRIP AGAINST A CLIMB STEP
    climb_from_four(1);
    step(0, 1'b1, 1'b0, 1, 4, "CH just after a coarse step up is ignored");
    step(0, 1'b1, 1'b0, 1, 4, "and ignored a second clock");
    step(0, 1'b1, 1'b0, 0, 4, "CH still there: coarse down");

    // SATURATION AT (0, 0)
    restart(4'd0);
    release_done(0, 0);
    dn(0, 0, "saturated at (0, 0)");
    dn(0, 0, "a decision that cannot act does not count");
    up(0, 1, "up 1");

    // FULL SCALE
    restart(4'd15);
    for (int k = 1; k <= 15; k++) up(k, 0, "soft start fills the preset");
    release_done(15, 0);
    step(0, 1'b0, 1'b1, 16, 0, "CL: coarse to 16");
    step(0, 1'b0, 1'b1, 16, 16, "CL at coarse 16: the fine code to its end");
    step(0, 1'b0, 1'b1, 16, 16, "saturates at (16, 16)");

    // ASYNCHRONOUS RESET BETWEEN EDGES
    @(negedge clk);
    #30 rst_n = 1'b0;
    #1 check(0, 0, "asynchronous reset between edges");

    $display("PASS %0d FAIL %0d", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_ctrl_smoke: %0d failed checks", n_fail);
    $finish;
  end
endmodule
