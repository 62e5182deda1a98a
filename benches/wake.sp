placid_gain wake: EN rising on a steady supply with a -10 dBm tone, at both ends of control
.include ../spice/placid_gain.spice
.include include/board.spice

* supply steady; EN low until 50 ns, high from 51 ns; one 1 GHz tone of -10 dBm available from
* the board's 50 ohm source; VCTL at 0 V (wake_0.raw), then at the supply (wake_1.raw). 1.5 us
* each: the slowest corner (ss_cold) settles by 0.6 us, a wake through maximum gain there by
* 0.9 us, and benches/post/wake.py reads the settled output from the last 100 ns against 100 ns
* from 1.2 us. Then, at VCTL = 0 V, EN drops for 6 ns at 700 ns on the running macro (wake_2.raw,
* 1.8 us): the bias stops and restarts, and LIVE must fall before it does, or MS pulls VG toward
* VREP while the bias comes back (pulses of 3 to 20 ns were the worst at ff_hot and ss_cold when
* LIVE fell late; 6 ns lies in both)
.param pin=-10 ctl=0
.param amp={2*sqrt(2*50*1e-3*pow(10, pin/10))}
vsup bvdd 0 {vdd}
.param pulse=0
ven ensrc 0 pwl(0 0 50n 0 51n {vdd} 700n {vdd} 701n {vdd*(1-pulse)} 706n {vdd*(1-pulse)} 707n {vdd})
vctl vctlsrc 0 {vdd*ctl}
vin src 0 dc 0 sin(0 {amp} 1g)
rsrc src p1 50
rload rfout vss 50

* the output against on-chip VSS, EN, LIVE, and the nodes that must settle: VG, the pad's gates,
* the sense's timer
.save v(rfout) v(vss) v(bvdd) v(en) v(xdut.xtrk.live) v(xdut.vg) v(xdut.n1) v(xdut.n2) v(xdut.xls.tmr)

.control
set num_threads=1
tran 20p 1500n 0 20p
write wake_0.raw v(rfout) v(vss) v(bvdd) v(en) v(xdut.xtrk.live) v(xdut.vg) v(xdut.n1) v(xdut.n2) v(xdut.xls.tmr)
destroy all

alterparam ctl = 1
reset
tran 20p 1500n 0 20p
write wake_1.raw v(rfout) v(vss) v(bvdd) v(en) v(xdut.xtrk.live) v(xdut.vg) v(xdut.n1) v(xdut.n2) v(xdut.xls.tmr)
destroy all

alterparam ctl = 0
alterparam pulse = 1
reset
tran 20p 1800n 0 20p
write wake_2.raw v(rfout) v(vss) v(bvdd) v(en) v(xdut.xtrk.live) v(xdut.vg) v(xdut.n1) v(xdut.n2) v(xdut.xls.tmr)
.endc
.end
