placid_gain startup: reference after supply ramps and EN, and the power-down current
.include ../spice/placid_gain.spice
.include include/board.spice

* the supply ramps from 0 V in tramp; EN is en_early during the ramp and en_late from tramp + 5 us;
* VCTL is ctl times the supply's final value
.param tramp=1u en_early=1 en_late=1 ctl=1
vsup bvdd 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd*en_early} {tramp+5u} {vdd*en_early} {tramp+5.001u} {vdd*en_late})
vctl vctlsrc 0 {vdd*ctl}
rsrc p1 0 50
rload rfout vss 50

* reference monitor: one load unit on VBP, drain held at 0.7 V
xmon mon xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmon mon vss 0.7

.control
set num_threads=1

* supply from 0 V in 1 us, EN with it
alterparam tramp = 1u
alterparam en_early = 1
alterparam en_late = 1
reset
tran 10n 30u 0 20n
write startup_fast.raw i(vmon) i(vsup) v(xdut.vbp) v(vdd) v(en)
destroy all

* supply from 0 V in 100 us, EN with it
alterparam tramp = 100u
reset
tran 10n 130u 0 20n
write startup_slow.raw i(vmon) i(vsup) v(xdut.vbp) v(vdd) v(en)
destroy all

* EN rises 5 us after a 1 us supply ramp
alterparam tramp = 1u
alterparam en_early = 0
reset
tran 10n 30u 0 20n
write startup_enable.raw i(vmon) i(vsup) v(xdut.vbp) v(vdd) v(en)
destroy all

* EN held low at both ends of control (VCTL = vdd, then 0 V): the supply current, and the
* tracker's, the bias's and the pad's nodes that EN low defines
alterparam en_late = 0
reset
tran 10n 30u 0 20n
write startup_off_vctlvdd.raw i(vsup) v(xdut.vg) v(xdut.vrep) v(vdd) v(en) v(vctl) v(xdut.xtrk.gs) v(xdut.vref) v(xdut.n1) v(xdut.n2) v(xdut.xtrk.live) v(vss)
destroy all

alterparam ctl = 0
reset
tran 10n 30u 0 20n
write startup_off_vctl0.raw i(vsup) v(xdut.vg) v(xdut.vrep) v(vdd) v(en) v(vctl) v(xdut.xtrk.gs) v(xdut.vref) v(xdut.n1) v(xdut.n2) v(xdut.xtrk.live) v(vss)
.endc
.end
