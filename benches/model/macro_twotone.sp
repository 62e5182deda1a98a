model comparison: the transistors' IIP3 at both ends of control
* The macro in the twotone bench's board: tones at 1000 and 1010 MHz from 50 ohm, at -40 and
* -30 dBm per tone (available power) at maximum gain (VCTL = vdd) and at -20 and -10 dBm at minimum
* gain (VCTL = 0), the twotone bench's levels: there the attenuator takes 17 dB off the input and
* IM3 at -40 dBm would stand near the simulator's floor. 20 ns to settle, 100 ns record.
* benches/model.py holds the same levels.
.include header.spice
.include cells.spice
.include blocks.spice
.include spice/placid_gain.spice
.include benches/include/board.spice

vsup bvdd 0 {vdd}
vt1 src mid dc 0 sin(0 0 1000meg)
vt2 mid 0 dc 0 sin(0 0 1010meg)
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

.options reltol=1e-5 abstol=1e-14 vntol=1e-9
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
    * 10 ps steps, as the twotone bench's: there the per-level IIP3 at k = 0 and 8 moved under 0.01 dB from 5 ps at tt,
    * and the ends' IIP3 rise under 0.03 dB at every corner (sign-off runs of 738214e and 257c001)
    tran 10p 120n 0 10p
    write twotone_{$k}_{$level}.raw v(rfout) v(vss)
    destroy all
  end
end
.endc
.end
