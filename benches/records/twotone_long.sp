placid_gain records: two-tone records of the Verilog-A model over level and over control
* The model (card.spice: .model placid_gain_card placid_gain_va) and the corner (corner.spice: .temp
* and .param vdd) are written into the run folder by tools/records.py, which reads the records and
* holds the same level and control lists. The Verilog-A model stands in for the macro; these are
* not transistor figures.
.include corner.spice
.include card.spice
.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS
nvga RFIN RFOUT VCTL EN VDD VSS placid_gain_card
.ends placid_gain
.include benches/include/board.spice

* tones at 1000 and 1010 MHz from 50 ohm; the control loop sets their amplitudes
* (amp = 2 sqrt(2 50 ohm P), P the available power of each tone)
vt1 src mid dc 0 sin(0 0 1000meg)
vt2 mid 0 dc 0 sin(0 0 1010meg)
rsrc src p1 50
rload rfout vss 50
vsup bvdd 0 {vdd}
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

.control
* level sweep per tone, dBm, at both ends of control: from deep in the third-order regime (IM3 some
* 90 dB under the tones at maximum gain) to past the maximum-gain IIP3 of about -13 dBm
set levels_sweep = ( -60 -56 -52 -48 -44 -40 -36 -32 -28 -24 -20 -16 )
* swept-gain IIP3: the sign-off's pair, 17 dB or more under the IIP3 at every setting
set levels_pair = ( -40 -30 )
.endc

* the model's transient at the default current tolerance, as in the model bench's two-tone deck:
* at abstol 1e-14 A its first step failed at ss_cold and ss_hot with the fitted cubic
.options reltol=1e-5 abstol=1e-12 vntol=1e-8
.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* Amplitudes and VCTL are set with alter, so one operating point serves every record (the board's
* twotone bench met failed starts with alterparam and reset). Each record: 20 ns to settle, then
* 100 ns, one period of the 10 MHz tone spacing.

* level sweeps at maximum gain (k = 8, VCTL = vdd) and minimum gain (k = 0, VCTL = 0)
foreach k 8 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  foreach level $levels_sweep
    let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
    alter @vt1[sin] = [ 0 $&amp 1000meg ]
    alter @vt2[sin] = [ 0 $&amp 1010meg ]
    tran 5p 120n 0 5p
    write sweep_{$k}_{$level}.raw v(rfout) v(vss)
    destroy all
  end
end

* swept-gain IIP3: VCTL = k/8 of the supply, one level pair each
foreach k 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  foreach level $levels_pair
    let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
    alter @vt1[sin] = [ 0 $&amp 1000meg ]
    alter @vt2[sin] = [ 0 $&amp 1010meg ]
    tran 5p 120n 0 5p
    write pair_{$k}_{$level}.raw v(rfout) v(vss)
    destroy all
  end
end
.endc
.end
