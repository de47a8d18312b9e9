// zt_mbff4_1: four positive-edge D flip-flops on one clock pair, Qi = Di at CLK rising
// (zt_hv, 3.3 V thick oxide). Supplies are implicit, as in the kit's models. The power-up
// state of each bit is unknown (x), as in the circuit, whose latches start where the
// supplies leave them.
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
endmodule
`endcelldefine
