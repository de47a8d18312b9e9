* tgff: one capture of zt_tgff_1 at one signed D-to-CLK offset (Clk-Q, setup, hold)
* Run by the tgff bench's command (zutile.study.tgff), one copy in each run's folder. The
* params.spice beside it includes the corner's header and the netlist, and sets r (the
* input ramp, 0-100%), cl (the load, 4 SL), and the D waveform: dfirst until its 50%
* point at tc - ts, then dstored until its 50% point at tc + th, then dlast.
*   nominal Clk-Q: ts = 5 ns (half a period), th past the run's end
*   setup: ts = the offset, th past the end;  hold: ts = 5 ns, th = the offset
* CLK: period 10 ns, 50% duty; 50% points at 2 ns (rise: Q takes dfirst), 7 ns (fall) and
* tc = 12 ns (the capture). Straight ramps on both inputs.

.include params.spice
.param tc=12n

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {2n-r/2} 0 {2n+r/2} {vdd} {7n-r/2} {vdd} {7n+r/2} 0 {tc-r/2} 0 {tc+r/2} {vdd})
vd d 0 pwl(0 {dfirst} {tc-ts-r/2} {dfirst} {tc-ts+r/2} {dstored} {tc+th-r/2} {dstored} {tc+th+r/2} {dlast})
xdut clk d q vdd vss zt_tgff_1
cload q 0 {cl}

* Truncation-error control, tightened, under a 50 ps largest step: within 0.05 ps of a
* 1 ps fixed step on Clk-Q (the bench's document, section on the time step).
.options reltol=1e-4 trtol=1
.control
tran 1p 16n 0 50p
wrdata out.dat v(clk) v(d) v(q)
.endc
.end
