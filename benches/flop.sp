* flop: one capture of every bit of a flip-flop, each at its own signed D-to-CLK offset
* Run by the flip-flop bench's command (zutile.study.flop CELL), one copy in each run's
* folder. Beside it, params.spice includes the corner's header and the netlist and sets r
* (the input ramp, 0-100%), cl (the load, 4 SL) and each bit's D waveform: dfirstN until
* its 50% point at tc - tsN, then dstoredN until its 50% point at tc + thN, then dlastN (N
* the bit's number; none for a lone D). dut.spice holds the cell with its ports in the
* netlist's order, each bit's D source and load, and the vectors written (probes).
*   nominal Clk-Q: ts = 5 ns (half a period), th past the run's end
*   setup: ts = the offset, th past the end;  hold: ts = 5 ns, th = the offset
* CLK: period 10 ns, 50% duty; 50% points at 2 ns (rise: Q takes dfirst), 7 ns (fall) and
* tc = 12 ns (the capture). Straight ramps on all inputs.

.include params.spice
.param tc=12n

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {2n-r/2} 0 {2n+r/2} {vdd} {7n-r/2} {vdd} {7n+r/2} 0 {tc-r/2} 0 {tc+r/2} {vdd})
.include dut.spice

* Truncation-error control, tightened, under a 50 ps largest step: within 0.05 ps of a
* 1 ps fixed step on Clk-Q (the bench's document, section on the time step).
.options reltol=1e-4 trtol=1
.control
tran 1p 16n 0 50p
wrdata out.dat $probes
.endc
.end
