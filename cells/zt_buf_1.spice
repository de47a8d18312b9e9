* zt_buf_1: X = A, thick-oxide; the standard load of the paper's method (R3.5): SL = Cin(A).
* Schematic only until the first block routes (R3.6); its input stage has zt_inv_1's sizes,
* its output stage too. Written apart from any layout.
.subckt zt_buf_1 A X VDD VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP1 N1 A VDD VDD sg13_hv_pmos w=1.4u l=0.40u ng=1 m=1
XMN2 X N1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP2 X N1 VDD VDD sg13_hv_pmos w=1.4u l=0.40u ng=1 m=1
.ends zt_buf_1
