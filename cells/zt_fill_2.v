// zt_fill_2: 2-site filler (zt_hv): rails, NWell, ThickGateOx, pSD. No logic.
`timescale 1ns/1ps
`celldefine
module zt_fill_2 ();
endmodule
`endcelldefine
