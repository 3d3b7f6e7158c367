// emeld_ctrl_cosim: emeld_ctrl with one input vector and one output vector, for ngspice's
// d_cosim (simulation="ivlng", spice/emeld_ctrl_cosim.spice). It also makes the controller's
// reset, rst_n = EN AND READY (in silicon one AND gate in front of the controller).
//
// d_cosim hands its port lists to the vectors most significant bit first:
//   inputs  [clk en ready cf ch cl p3 p2 p1 p0]          -> din[9:0]
//   outputs [c15 .. c0 f15 .. f0]                        <- dout[31:0]
`timescale 1ns / 1ps

module emeld_ctrl_cosim (
    input  logic [9:0]  din,
    output logic [31:0] dout
);
  logic        clk, en, ready, cf, ch, cl;
  logic [3:0]  preset;
  logic [15:0] f, c;

  assign {clk, en, ready, cf, ch, cl, preset} = din;

  emeld_ctrl u_ctrl (
      .clk   (clk),
      .rst_n (en & ready),
      .cf    (cf),
      .ch    (ch),
      .cl    (cl),
      .preset(preset),
      .f     (f),
      .c     (c)
  );

  assign dout = {c, f};
endmodule
