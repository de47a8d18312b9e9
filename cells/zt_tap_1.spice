* zt_tap_1: NWell tie to VDD and substrate tie to VSS; also the end cap of every row.
* The ties are wires in LVS, so the subcircuit holds no device.
.subckt zt_tap_1 VDD VSS
.ends zt_tap_1
