* zt_inv_1: Y = !A, thick-oxide, the FO4 reference inverter of zt_hv.
* Written apart from the layout; the generator reads devices and sizes from it.
.subckt zt_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=1.4u l=0.40u ng=1 m=1
.ends zt_inv_1
