* tgff_pins: charge over swing on zt_tgff_1's CLK and D pins (Cclk, Cd)
* Run by the tgff bench's command (zutile.study.tgff) in a folder of its own. The
* params.spice beside it includes the corner's header and the netlist, and sets r (the
* input ramp, 0-100%) and cl (the load, 4 SL). Q stays low throughout, so no output edge
* adds to a pin's charge.
* CLK: 50% points at 2 ns (rise: Q takes D = 0), 7 ns (fall), then the measured rise at
* 12 ns and fall at 17 ns, D held low. D: the measured rise at 22 ns and fall at 27 ns,
* CLK held low (the master follows D, the slave holds Q). Straight ramps.

.include params.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {2n-r/2} 0 {2n+r/2} {vdd} {7n-r/2} {vdd} {7n+r/2} 0 {12n-r/2} 0 {12n+r/2} {vdd} {17n-r/2} {vdd} {17n+r/2} 0)
vd d 0 pwl(0 0 {22n-r/2} 0 {22n+r/2} {vdd} {27n-r/2} {vdd} {27n+r/2} 0)
xdut clk d q vdd vss zt_tgff_1
cload q 0 {cl}

* The capture deck's step control (benches/tgff.sp).
.options reltol=1e-4 trtol=1
.control
tran 1p 30n 0 50p
wrdata out.dat v(clk) v(d) v(q) i(vclk) i(vd)
.endc
.end
