placid_gain tracker: the gate-drive tracker at both ends of control, DC
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

rsrc p1 0 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* Rf2 and Rf1 replicas: copies of RS2 with MF2 and RP2, and of RS1 with MF1 and RP1, at the
* macro's VG, VREP and d1, each driven with 1 mV
ed1 dref 0 xdut.xcore.d1 0 1
vrf rtop dref 1m
xrs2 rtop rmid sky130_fd_pr__res_generic_po W=2 L=39.05 m=44
xrp2 rmid dref sky130_fd_pr__res_generic_po W=2 L=50.83 m=3
xmf2 rmid xdut.vg dref xdut.vrep sky130_fd_pr__nfet_01v8_lvt L=0.15 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=269.72
vrf1 rtop1 dref 1m
xrs1 rtop1 rmid1 sky130_fd_pr__res_generic_po W=2 L=39.94 m=11
xrp1 rmid1 dref sky130_fd_pr__res_generic_po W=2 L=47.06 m=5
xmf1 rmid1 xdut.vg dref xdut.vrep sky130_fd_pr__nfet_01v8_lvt L=0.15 W=450 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.68

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply
* maximum gain (k = 8) and minimum gain (k = 0)
foreach k 8 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  op
  write tracker_{$k}.raw v(bvdd) v(xdut.vg) v(xdut.vrep) v(xdut.xcore.d1) i(vrf) i(vrf1) i(vsup)
end
.endc
.end
