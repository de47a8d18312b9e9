// zt_inv_1: Y = !A (zt_hv, 3.3 V thick oxide). Supplies are implicit, as in the kit's models.
// Specify delays (ns, rise then fall): lib/zt_hv_typ_3p30V_25C.lib at input slew 0.25 ns and
// load 0.01 pF, rounded to 1 ps; tests/test_verilog_delays.py holds them to that table.
`timescale 1ns/1ps
`celldefine
module zt_inv_1 (Y, A);
  output Y;
  input A;
  not (Y, A);
  specify
    (A => Y) = (0.148, 0.085);
  endspecify
endmodule
`endcelldefine
