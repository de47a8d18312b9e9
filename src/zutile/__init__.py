"""zutile: the zt_hv 3.3 V thick-oxide cell library for IHP SG13G2."""
