// The EMELD controller with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module emeld_ctrl_cosim (
    input  logic [11:0] din,
    output logic [31:0] dout
);
  logic        clk, en, ready, done, cf, cfl, ch, cl;
  logic [3:0]  preset;
  logic [15:0] f, c;

  // d_cosim hands over its port lists most significant bit first.
  // READY (bias up) with EN makes the reset; start-done from emeld_ea releases the decisions.
  assign {clk, en, ready, done, cf, cfl, ch, cl, preset} = din;

  emeld_ctrl u_ctrl (
      .clk   (clk),
      .rst_n (en & ready),
      .done  (done),
      .cf    (cf),
      .cfl   (cfl),
      .ch    (ch),
      .cl    (cl),
      .preset(preset),
      .f     (f),
      .c     (c)
  );

  assign dout = {c, f};
endmodule
