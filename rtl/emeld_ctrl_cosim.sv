// The EMELD controller with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module emeld_ctrl_cosim (
    input  logic [9:0]  din,
    output logic [31:0] dout
);
  logic        clk, en, ready, cf, ch, cl;
  logic [3:0]  preset;
  logic [15:0] f, c;

  // d_cosim hands over its port lists most significant bit first.
  // ready carries READY AND start-done from emeld_ea; one AND gate with EN makes the reset.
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
