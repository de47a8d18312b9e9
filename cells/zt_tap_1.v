// zt_tap_1: NWell and substrate ties, also the row end cap (zt_hv). No logic.
`timescale 1ns/1ps
`celldefine
module zt_tap_1 ();
endmodule
`endcelldefine
