* fo4: zt_inv_1 in fanout-of-h chains, h = 1 to 6 (tau, pinv, FO4 slew and delay)
* Chain stage k is h**k copies of zt_inv_1 in parallel (m), so each copy drives h copies of
* itself. Stage 2 is the inverter measured: two stages of the same fanout shape its input,
* stage 3 is its load and stage 4 loads stage 3. The deck writes fo4.dat; the bench's post
* step (zutile.study.fo4) measures delays and slews there and fits delay against h.

.subckt zt_fo_chain in n2 n3 vdd vss h=1
xs0 in n1 vdd vss zt_inv_1
xs1 n1 n2 vdd vss zt_inv_1 m={h}
xs2 n2 n3 vdd vss zt_inv_1 m={h*h}
xs3 n3 n4 vdd vss zt_inv_1 m={h*h*h}
xs4 n4 n5 vdd vss zt_inv_1 m={h*h*h*h}
.ends zt_fo_chain

vvdd vdd 0 {vdd}
vvss vss 0 0
* One rising and one falling input edge; stage 2 sees both output edges.
vin in 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)

xh1 in n2_h1 n3_h1 vdd vss zt_fo_chain h=1
xh2 in n2_h2 n3_h2 vdd vss zt_fo_chain h=2
xh3 in n2_h3 n3_h3 vdd vss zt_fo_chain h=3
xh4 in n2_h4 n3_h4 vdd vss zt_fo_chain h=4
xh5 in n2_h5 n3_h5 vdd vss zt_fo_chain h=5
xh6 in n2_h6 n3_h6 vdd vss zt_fo_chain h=6

.control
tran 1p 11n 0 5p
wrdata fo4.dat v(n2_h1) v(n3_h1) v(n2_h2) v(n3_h2) v(n2_h3) v(n3_h3) v(n2_h4) v(n3_h4) v(n2_h5) v(n3_h5) v(n2_h6) v(n3_h6)
.endc
.end
