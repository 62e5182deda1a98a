model block 3: the input attenuator's small-signal network at 1 GHz, in place in the macro
* The macro as in block 2 (core, attenuator, level sense, tracker, bias, bypass on the board's
* supply and ground wires; its RF ports floating through 1 Gohm). VCTL takes 256 values,
* (k + 1/2)/256 of the supply, fine enough to put several points on the attenuator's switching
* edge, which is a few tens of millivolts of VCTL wide. At each, the operating point gives the gate
* nodes N1 (of the shunt switch MAP) and N2 (of the bypass switch MAS), the loads' supplies VDDE1
* (RL1's, behind MEN1) and VDDE2 (RL2's, behind MEN2), the level sense's CEN with on-chip VDD (the
* sense must read untripped) and on-chip VSS, which sits a few millivolts above the board's ground
* and against which the model reads every voltage, and a 1 A AC current from on-chip VSS into one
* node at a time gives one column of the impedance matrix over RFIN, RFA and PB (the node between
* MAP and RB), against VSS. Its inverse holds the series arm (RFIN to RFA), MAP (RFA to PB), RB (PB
* to VSS) and the shunt at RFIN (the pad's pin and the level sense's tap); the shunt at RFA also
* holds the core's input, which block 2 measures.
.include header.spice
.include cells.spice
.include blocks.spice
.include spice/placid_gain.spice
.include benches/include/supply.spice

vsup bvdd 0 {vdd}
rctl vctlsrc vctl 1k
ren ensrc en 100
vctl vctlsrc 0 {vdd}
ven ensrc 0 {vdd}
xdut rfin rfout vctl en vdd vss placid_gain
* the ports float through the DC blocks and the attenuator; 1 Gohm gives them a DC level
rdr rfin vss 1g
rdo rfout vss 1g
i1 vss rfin dc 0 ac 0
i2 vss xdut.rfa dc 0 ac 0
i3 vss xdut.xatt.pb dc 0 ac 0
.nodeset v(xdut.xbias.n1)=0.55

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply
* k = 16 a + b
foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vc = $supply*(16*$a + $b + 0.5)/256
    alter vctl dc = $&vc
    op
    write pad_op_{$a}_{$b}.raw v(vctl) v(xdut.n1) v(xdut.n2) v(xdut.xatt.vdde1) v(xdut.xatt.vdde2) v(xdut.cen) v(vdd) v(vss)
    foreach n 1 2 3
      alter i1 acmag = 0
      alter i2 acmag = 0
      alter i3 acmag = 0
      alter i$n acmag = 1
      ac lin 1 1g 1g
      write pad_z_{$a}_{$b}_{$n}.raw v(rfin) v(xdut.rfa) v(xdut.xatt.pb) v(vss)
    end
  end
end
.endc
.end
