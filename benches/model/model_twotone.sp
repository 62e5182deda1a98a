model comparison: the Verilog-A model's IIP3 at both ends of control
* The model (card.spice) in the twotone bench's board: tones at 1000 and 1010 MHz from 50 ohm, at
* -40 and -30 dBm per tone (available power) at maximum gain (VCTL = vdd) and at -20 and -10 dBm at
* minimum gain (VCTL = 0), as for the transistors; 20 ns to settle, 100 ns record.
* benches/model.py holds the same levels.
.include corner.spice
.include card.spice
.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS
nvga RFIN RFOUT VCTL EN VDD VSS placid_gain_card
.ends placid_gain
.include benches/include/board.spice

vsup bvdd 0 {vdd}
vt1 src mid dc 0 sin(0 0 1000meg)
vt2 mid 0 dc 0 sin(0 0 1010meg)
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* The model's transient at the default current tolerance: with abstol 1e-14 A its first step failed
* at ss_cold ('timestep too small' at vss) once the fitted cubic was large; its IM3 lies 25 dB or
* more above what 10 nV of tolerance can move
.options reltol=1e-5 abstol=1e-12 vntol=1e-8
.control
set num_threads=1
* per-tone levels in dBm at maximum gain and at minimum gain
set levels_max = ( -40 -30 )
set levels_min = ( -20 -10 )
op
let supply = v(bvdd)
set supply = $&supply
foreach k 1 0
  if $k > 0
    set levels = ( $levels_max )
  else
    set levels = ( $levels_min )
  end
  let vc = $supply*$k
  alter vctl dc = $&vc
  foreach level $levels
    let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
    alter @vt1[sin] = [ 0 $&amp 1000meg ]
    alter @vt2[sin] = [ 0 $&amp 1010meg ]
    tran 10p 120n 0 10p
    write twotone_{$k}_{$level}.raw v(rfout) v(vss)
    destroy all
  end
end
.endc
.end
