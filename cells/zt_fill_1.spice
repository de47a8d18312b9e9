* zt_fill_1: 1-site filler: rails, NWell, ThickGateOx and pSD, no devices.
.subckt zt_fill_1 VDD VSS
.ends zt_fill_1
