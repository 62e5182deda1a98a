placid_gain func: the whole macro from a zero supply, a -40 dBm tone, VCTL stepped to 0 V
.include ../spice/placid_gain.spice
.include include/board.spice

* supply and EN ramp from 0 V in 100 ns; VCTL at the supply, stepped to 0 V at 3.5 us
* (the post script reads 3.39 to 3.49 us and 4.3 to 4.4 us, once VG has settled and the level
* sense has released the pad, which it holds in from EN for 1.3 to 2.8 us over the corners)
.param pin=-40
.param amp={2*sqrt(2*50*1e-3*pow(10, pin/10))}
vsup bvdd 0 pwl(0 0 100n {vdd})
ven ensrc 0 pwl(0 0 100n {vdd})
vctl vctlsrc 0 pwl(0 0 100n {vdd} 3500n {vdd} 3505n 0)
vin src 0 dc 0 sin(0 {amp} 1g)
rsrc src p1 50
rload rfout vss 50

.control
set num_threads=1
tran 20p 4400n 0 20p uic
write func.raw v(rfout) v(vss) v(xdut.vg) v(vdd) v(bvdd) v(en) v(vctl) v(xdut.n1) v(xdut.n2)
.endc
.end
