// zt_tgff_1: positive-edge D flip-flop, Q = D at CLK rising (zt_hv, 3.3 V thick oxide).
// Supplies are implicit, as in the kit's models. The power-up state is unknown (x), as in
// the circuit, whose latches start where the supplies leave them.
// Specify values (ns): lib/zt_hv_typ_3p30V_25C.lib at clock and data slew 0.25 ns and
// 0.02 pF on Q, rounded to 1 ps: Clk-Q rise then fall; setup and hold the larger of the
// D rise and D fall constraints (hold is negative, so $setuphold carries both).
// tests/test_crosscheck.py holds them to that table.
`timescale 1ns/1ps
`celldefine
module zt_tgff_1 (Q, CLK, D);
  output Q;
  input CLK, D;
  reg IQ;
  always @(posedge CLK) IQ <= D;
  buf (Q, IQ);
  specify
    (posedge CLK => (Q +: D)) = (0.322, 0.357);
    $setuphold(posedge CLK, D, 0.348, -0.146);
  endspecify
endmodule
`endcelldefine
