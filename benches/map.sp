placid_gain map: one 1 GHz tone stepped from -40 to 0 dBm at VCTL = k/4 and just above the pad's edge
.include ../spice/placid_gain.spice
.include include/board.spice

* The tone's available power steps up from level to level, each step's source starting on a zero
* crossing so the sum stays one tone in phase: -40 -25 -20 -15 dBm for 80 ns each, then -10 -5 0 dBm
* for 240 ns each, since above -10 dBm the core's gate charge moves VG, which settles through the
* tracker's 40 kohm into 5.4 pF (amp = 2 sqrt(2 50 ohm P)); benches/post/map.py holds the same levels
* and dwells.
.func amp(p) {2*sqrt(0.1*pow(10, p/10))}
vt1 src s1 dc 0 sin(0 {amp(-40)} 1g 0)
vt2 s1 s2 dc 0 sin(0 {amp(-25) - amp(-40)} 1g 80n)
vt3 s2 s3 dc 0 sin(0 {amp(-20) - amp(-25)} 1g 160n)
vt4 s3 s4 dc 0 sin(0 {amp(-15) - amp(-20)} 1g 240n)
vt5 s4 s5 dc 0 sin(0 {amp(-10) - amp(-15)} 1g 320n)
vt6 s5 s6 dc 0 sin(0 {amp(-5) - amp(-10)} 1g 560n)
vt7 s6 0 dc 0 sin(0 {amp(0) - amp(-5)} 1g 800n)
rsrc src p1 50
rload rfout vss 50
vsup bvdd 0 {vdd}
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* the output, d1, VG, the pad's switch gates and VCTL; the post script reads each against vss
.save v(bvdd) v(rfout) v(vss) v(vctl) v(xdut.xcore.d1) v(xdut.vg) v(xdut.n1) v(xdut.n2)

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* find the pad's edge: where N2 (MAS's gate) reaches 95 % of its top as VCTL rises
alter vctl dc = $supply
op
let threshold = 0.95*(v(xdut.n2) - v(vss))
set threshold = $&threshold
dc vctl 0.4 1.2 0.005
meas dc pad_edge_v when v(xdut.n2)=$threshold rise=1
let vabove = pad_edge_v + 0.02
set vabove = $&vabove
echo map: the pad's edge at VCTL = $&pad_edge_v V, the point above it at $vabove V
destroy all

* one staircase at each VCTL: k/4 of the supply (k = 0 to 4), and k = 5 for 20 mV above the edge
foreach k 0 1 2 3 4 5
  if $k = 5
    let vc = $vabove
  else
    let vc = $supply*$k/4
  end
  alter vctl dc = $&vc
  * 20 ps a step (50 a cycle): against 10 ps the outputs agree within 0.09 dB at tt (commit 738214e), in about two thirds of the time
  tran 20p 1040n 0 20p
  write map_{$k}.raw
  destroy all
end
.endc
.end
