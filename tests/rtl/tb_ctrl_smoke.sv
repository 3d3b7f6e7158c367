// Self-checking smoke bench of the EMELD controller (make rtl-test).
`timescale 1ns / 1ps

module tb_ctrl_smoke;
  logic        clk = 1'b0, cf = 1'b0, ch = 1'b0, cl = 1'b0;
  logic        rst_n;  // unknown until driven low at time 0, as at power-up
  logic [3:0]  preset = 4'd0;
  logic [15:0] f, c;
  int          n_pass = 0, n_fail = 0;

  emeld_ctrl dut (.clk, .rst_n, .cf, .ch, .cl, .preset, .f, .c);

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
      $display("FAIL %s: got (coarse %0d, fine %0d), expected (%0d, %0d)  c=%b f=%b",
               what, gc, gf, ec, ef, c, f);
    end
  endtask

  // One decision: inputs set after the falling edge (as the comparators' latches do), the
  // controller acts on the rising edge, the code is read just after it.
  task automatic step(input logic up, input logic hi, input logic lo, input int ec, input int ef,
                      input string what);
    @(negedge clk);
    cf = up; ch = hi; cl = lo;
    @(posedge clk);
    #1 check(ec, ef, what);
  endtask

  task automatic fine_up(input int ec, input int ef, input string what);
    step(1'b1, 1'b0, 1'b0, ec, ef, what);
  endtask
  task automatic fine_dn(input int ec, input int ef, input string what);
    step(1'b0, 1'b0, 1'b0, ec, ef, what);
  endtask

  // Reset with a preset, release after a falling edge; the first decision (here an up) is
  // discarded.
  task automatic restart(input logic [3:0] p);
    @(negedge clk);
    rst_n = 1'b0; preset = p; cf = 1'b1; ch = 1'b0; cl = 1'b0;
    #1 check(p, 0, "reset value");
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 check(p, 0, "first decision after release discarded");
  endtask

  initial begin
    // Reset value with the clock running and no unknown output.
    rst_n = 1'b0;
    preset = 4'd5;
    #1 check(5, 0, "reset value at time 0");
    restart(4'd5);

    // Plain steps, not armed: a long run stays in fine steps.
    fine_up(5, 1, "up");
    fine_up(5, 2, "up");
    fine_dn(5, 1, "down");
    fine_up(5, 2, "up");
    for (int k = 3; k <= 16; k++) fine_up(5, k, "up, unarmed: no escalation");
    fine_up(6, 1, "carry: fine 16 and up -> coarse + 1, fine 1");
    fine_dn(6, 0, "down");
    fine_dn(5, 15, "borrow: fine 0 and down -> coarse - 1, fine 15");

    // Armed from reset: four equal ups, then coarse steps, with no window trip.
    restart(4'd2);
    fine_up(2, 1, "armed from reset, up 1");
    fine_up(2, 2, "up 2");
    fine_up(2, 3, "up 3");
    fine_up(2, 4, "up 4");
    fine_up(3, 4, "escalated from reset: coarse up");

    // Saturation at (0, 0) and a window trip at coarse 0.
    restart(4'd0);
    fine_dn(0, 0, "saturates at (0, 0)");
    fine_dn(0, 0, "saturates at (0, 0)");
    step(1'b0, 1'b1, 1'b0, 0, 0, "ch at (0, 0) saturates");
    fine_up(0, 1, "up");
    fine_up(0, 2, "up");
    step(1'b0, 1'b1, 1'b0, 0, 1, "ch at coarse 0 moves fine down");

    // Escalation, armed by the ch trip above: 4 equal decisions, then coarse steps.
    fine_up(0, 2, "armed up 1");
    fine_up(0, 3, "armed up 2");
    fine_up(0, 4, "armed up 3");
    fine_up(0, 5, "armed up 4");
    fine_up(1, 5, "escalated: coarse up");
    fine_up(2, 5, "escalated: coarse up");
    fine_dn(2, 4, "reversal: fine step, disarms");
    fine_dn(2, 3, "down, disarmed");
    fine_dn(2, 2, "down, disarmed");
    fine_dn(2, 1, "down, disarmed");
    fine_dn(2, 0, "down, disarmed");
    fine_dn(1, 15, "disarmed: borrow, not a coarse step");
    fine_up(1, 16, "up, disarmed");
    fine_up(2, 1, "carry, disarmed");
    for (int k = 2; k <= 5; k++) fine_up(2, k, "six ups in a row, disarmed: fine steps only");

    // A window trip re-arms: cl moves coarse, then 4 downs and coarse steps down.
    step(1'b0, 1'b0, 1'b1, 3, 5, "cl: coarse up, arms");
    fine_dn(3, 4, "armed down 1");
    fine_dn(3, 3, "armed down 2");
    fine_dn(3, 2, "armed down 3");
    fine_dn(3, 1, "armed down 4");
    fine_dn(2, 1, "escalated: coarse down");
    fine_dn(1, 1, "escalated: coarse down");
    fine_dn(0, 1, "escalated: coarse down");
    fine_dn(0, 0, "escalated at coarse 0: fine step");
    fine_dn(0, 0, "saturates at (0, 0)");

    // A decision that cannot act does not count: ch re-arms at (0, 0), three downs that
    // cannot act, then four ups and the fifth escalates (no reversal was seen).
    step(1'b0, 1'b1, 1'b0, 0, 0, "ch at (0, 0): arms, nothing moves");
    fine_dn(0, 0, "cannot act");
    fine_dn(0, 0, "cannot act");
    fine_dn(0, 0, "cannot act");
    fine_up(0, 1, "up 1 after decisions that could not act");
    fine_up(0, 2, "up 2");
    fine_up(0, 3, "up 3");
    fine_up(0, 4, "up 4");
    fine_up(1, 4, "escalated: coarse up");

    // Both window outputs high: cl wins (keep the lane up).
    step(1'b0, 1'b1, 1'b1, 2, 4, "cl and ch: cl wins");

    // Full scale: preset 15, cl to 16, cl at 16 moves fine, saturation at (16, 16).
    restart(4'd15);
    step(1'b0, 1'b0, 1'b1, 16, 0, "cl: coarse to 16");
    step(1'b0, 1'b0, 1'b1, 16, 1, "cl at coarse 16 moves fine up");
    for (int k = 2; k <= 16; k++) fine_up(16, k, "up to full scale");
    fine_up(16, 16, "saturates at (16, 16)");
    step(1'b0, 1'b0, 1'b1, 16, 16, "cl at (16, 16) saturates");
    fine_dn(16, 15, "down from full scale");

    // Asynchronous reset between edges, with a new preset.
    @(negedge clk);
    #30 rst_n = 1'b0; preset = 4'd3;
    #1 check(3, 0, "asynchronous reset between edges");
    restart(4'd3);
    fine_up(3, 1, "up after reset");

    // Release with a window trip pending: only the first decision is discarded.
    @(negedge clk);
    rst_n = 1'b0; preset = 4'd2; cf = 1'b0; ch = 1'b0; cl = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 check(2, 0, "cl at release discarded, preset loaded");
    step(1'b0, 1'b0, 1'b1, 3, 0, "second decision acts: cl, coarse up");

    $display("PASS %0d FAIL %0d", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_ctrl_smoke: %0d failed checks", n_fail);
    $finish;
  end
endmodule
