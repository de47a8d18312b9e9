* sl: SL, the input capacitance of zt_buf_1's A pin, charge over swing (R3.5, F13)
* A zt_inv_1 with three more zt_inv_1 on its output (a fanout-of-4 edge) drives A through
* a 0 V source, whose current is the charge into the pin. zt_buf_1 drives four zt_inv_1.
* The deck writes sl.dat; the bench's post step (zutile.study.sl) integrates the current
* over each edge and divides by the swing.

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)

* Shaping: the driver's own input has a fanout-of-4 edge too.
xs0 in n1 vdd vss zt_inv_1
xs0l n1 n1l vdd vss zt_inv_1 m=3
xdrv n1 a_drv vdd vss zt_inv_1
xdrvl a_drv a_l vdd vss zt_inv_1 m=3
vamm a_drv a 0
xdut a x vdd vss zt_buf_1
xload x x_l vdd vss zt_inv_1 m=4

.control
tran 1p 11n 0 5p
wrdata sl.dat v(a) i(vamm)
.endc
.end
