"""Characterisation of zt_hv cells to Liberty: ngspice runs on the netlists signoff extracts."""
