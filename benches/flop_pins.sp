* flop_pins: charge over swing on a flip-flop's CLK pin and one bit's D pin (Cclk, Cd)
* Run by the flip-flop bench's command (zutile.study.flop CELL) in a folder of its own, once
* for each bit. Beside it, params.spice includes the corner's header and the netlist and
* sets r (the input ramp, 0-100%) and cl (the load, 4 SL); dut.spice holds the cell, the
* moving bit's D source (below), the other bits' D sources held low, every Q's load, and
* the vectors written (probes: CLK, the moving D, every Q, the currents of vclk and of the
* moving D's source). Every Q stays low throughout, so no output edge adds to a pin's charge.
* CLK: 50% points at 2 ns (rise: Q takes D = 0), 7 ns (fall), then the measured rise at
* 12 ns and fall at 17 ns, D held low. The moving D: the measured rise at 22 ns and fall at
* 27 ns, CLK held low (the master follows D, the slave holds Q). Straight ramps.

.include params.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {2n-r/2} 0 {2n+r/2} {vdd} {7n-r/2} {vdd} {7n+r/2} 0 {12n-r/2} 0 {12n+r/2} {vdd} {17n-r/2} {vdd} {17n+r/2} 0)
.include dut.spice

* The capture deck's step control (benches/flop.sp).
.options reltol=1e-4 trtol=1
.control
tran 1p 30n 0 50p
wrdata out.dat $probes
.endc
.end
