model block 2: the drawn core's small-signal network at 1 GHz, in place in the macro
* The macro (attenuator, level sense, core, tracker, bias, bypass) on the board's supply and ground
* wires, its RF ports floating (no pad, source or load: those are the board's, in both the
* transistors' and the model's comparison). VCTL takes 32 values, (k + 1/2)/32 of the supply,
* between the points at which model and transistors are compared. At each, VG and the attenuator's
* gates N1 and N2 are read from the operating point (against on-chip VSS, as the model reads them),
* with the level sense's CEN and on-chip VDD to show that the sense has not tripped, and a 1 A AC
* current from on-chip VSS into one node at a time gives one column of the impedance matrix over
* the core's seven nodes RFA (its input), g1, f1, d1, f2, d2 and RFOUT, and the attenuator's RFIN
* and PB, against VSS; the driver inverts it into the admittance matrix and reads each element from
* it. With RFIN and PB in the matrix the attenuator's arms are branches of their own, so the shunt
* at RFA is the core's input pin, its wire and the switches' ends, and the core's elements are the
* core's. Raw files keep the full precision that the inversion needs. The bias networks, the supply
* wire and the bypass are in that matrix as the core sees them.
* probes.spice ties the probe nodes n_g1 .. n_d2 to the core's inner nodes (extracted or
* schematic names) through 0 V sources.
.include header.spice
.include cells.spice
.include blocks.spice
.include spice/placid_gain.spice
.include benches/include/supply.spice
.include probes.spice

vsup bvdd 0 {vdd}
rctl vctlsrc vctl 1k
ren ensrc en 100
vctl vctlsrc 0 {vdd}
ven ensrc 0 {vdd}
xdut rfin rfout vctl en vdd vss placid_gain
* the ports float through the DC blocks; 1 Gohm gives them a DC level
rdr rfin vss 1g
rdo rfout vss 1g
i1 vss rfin dc 0 ac 0
i2 vss xdut.rfa dc 0 ac 0
i3 vss xdut.xatt.pb dc 0 ac 0
i4 vss n_g1 dc 0 ac 0
i5 vss n_f1 dc 0 ac 0
i6 vss n_d1 dc 0 ac 0
i7 vss n_f2 dc 0 ac 0
i8 vss n_d2 dc 0 ac 0
i9 vss rfout dc 0 ac 0
.nodeset v(xdut.xbias.n1)=0.55

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vc = $supply*($k + 0.5)/32
  alter vctl dc = $&vc
  op
  write core_op_{$k}.raw v(xdut.vg) v(xdut.vrep) v(xdut.n1) v(xdut.n2) v(xdut.cen) v(vdd) v(vss)
  foreach n 1 2 3 4 5 6 7 8 9
    alter i1 acmag = 0
    alter i2 acmag = 0
    alter i3 acmag = 0
    alter i4 acmag = 0
    alter i5 acmag = 0
    alter i6 acmag = 0
    alter i7 acmag = 0
    alter i8 acmag = 0
    alter i9 acmag = 0
    alter i$n acmag = 1
    ac lin 1 1g 1g
    write core_z_{$k}_{$n}.raw v(rfin) v(xdut.rfa) v(xdut.xatt.pb) v(n_g1) v(n_f1) v(n_d1) v(n_f2) v(n_d2) v(rfout) v(vss)
  end
end
.endc
.end
