// zt_inv_1: Y = !A (zt_hv, 3.3 V thick oxide). Supplies are implicit, as in the kit's models.
`timescale 1ns/1ps
`celldefine
module zt_inv_1 (Y, A);
  output Y;
  input A;
  not (Y, A);
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
