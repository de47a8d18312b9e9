// zt_mbff4_1: four positive-edge D flip-flops on one clock pair, Qi = Di at CLK rising
// (zt_hv, 3.3 V thick oxide). Supplies are implicit, as in the kit's models. The power-up
// state of each bit is unknown (x), as in the circuit, whose latches start where the
// supplies leave them.
// Specify values (ns): lib/zt_hv_typ_3p30V_25C.lib at clock and data slew 0.25 ns and
// 0.02 pF on each Q, rounded to 1 ps, each bit from its own pins' tables: Clk-Q rise then
// fall; setup and hold the larger of the D rise and D fall constraints (hold is negative,
// so $setuphold carries both). tests/test_crosscheck.py holds them to those tables.
// Those tables, so these values, hold only with all four bits moving together; with the
// other bits held still a D rising at the hold given stores the wrong bit (signoff/pending, U8).
`timescale 1ns/1ps
`celldefine
module zt_mbff4_1 (Q0, Q1, Q2, Q3, CLK, D0, D1, D2, D3);
  output Q0, Q1, Q2, Q3;
  input CLK, D0, D1, D2, D3;
  reg IQ0, IQ1, IQ2, IQ3;
  always @(posedge CLK) begin
    IQ0 <= D0;
    IQ1 <= D1;
    IQ2 <= D2;
    IQ3 <= D3;
  end
  buf (Q0, IQ0);
  buf (Q1, IQ1);
  buf (Q2, IQ2);
  buf (Q3, IQ3);
  specify
    (posedge CLK => (Q0 +: D0)) = (0.538, 0.613);
    (posedge CLK => (Q1 +: D1)) = (0.538, 0.613);
    (posedge CLK => (Q2 +: D2)) = (0.538, 0.613);
    (posedge CLK => (Q3 +: D3)) = (0.538, 0.613);
    $setuphold(posedge CLK, D0, 0.146, -0.031);
    $setuphold(posedge CLK, D1, 0.145, -0.033);
    $setuphold(posedge CLK, D2, 0.144, -0.031);
    $setuphold(posedge CLK, D3, 0.144, -0.032);
  endspecify
endmodule
`endcelldefine
