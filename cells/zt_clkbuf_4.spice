* zt_clkbuf_4: X = A, thick-oxide clock buffer, the root of the macro's clock spine.
* Written apart from the layout; the generator reads devices and sizes from it. w is the
* total width over ng fingers, as the kit's models take it.
* Output stage: NMOS 4 x zt_inv_1's (4.0 um); PMOS 7.0 um (P/N 1.75). Input stage: NMOS
* 0.7 um, PMOS 1.4 um (P/N 2.0). The ratios balance the rise and fall delays at a FO4 load;
* *zt_hv cells*, section zt_clkbuf_4, gives the comparison that chose them and the figures.
.subckt zt_clkbuf_4 A X VDD VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
XMP1 N1 A VDD VDD sg13_hv_pmos w=1.4u l=0.40u ng=1 m=1
XMN2 X N1 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=5 m=1
XMP2 X N1 VDD VDD sg13_hv_pmos w=7.0u l=0.40u ng=5 m=1
.ends zt_clkbuf_4
