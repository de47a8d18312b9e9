* zt_fill_2: 2-site filler: rails, NWell, ThickGateOx and pSD, no devices.
.subckt zt_fill_2 VDD VSS
.ends zt_fill_2
