placid_gain live: the tracker's bias-live detector and the maximum gain it frees, whole macro at DC and 1 GHz
* The whole macro on the datasheet's board, EN high, VCTL = vdd. The operating point is the DC
* solution with the bias steered to its running state (the board's nodeset); at DC the detector is
* a ratio of two bias currents into LIVEB and an inverter, with no latch (CLB only delays LIVE), so
* the DC solution is where it rests.
* Printed: LIVE as a fraction of the on-chip supply, VG less VREP (zero once MCG lets go and MS and
* MD hold VG at the replica), the bias's VBN, and S21 at 1 GHz, port to port.
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* port 1: 50-ohm source; port 2: the mixer's 50 ohm
vin src 0 dc 0 ac 1
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

.control
set num_threads=1
op
let chip = v(vdd) - v(vss)
let live_frac = (v(xdut.xtrk.live) - v(vss))/chip
let liveb_frac = (v(xdut.xtrk.liveb) - v(vss))/chip
let vg_above_vrep_v = v(xdut.vg) - v(xdut.vrep)
let vbn_v = v(xdut.vbn) - v(vss)
print live_frac liveb_frac vg_above_vrep_v vbn_v
ac lin 1 1g 1g
* S21 with a 50-ohm source of 1 V open-circuit: 2 V(port 2) / 1 V
let s21_max_db = db(2*(v(rfout) - v(vss)))
print s21_max_db
quit 0
.endc
.end
