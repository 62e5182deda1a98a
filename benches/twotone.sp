placid_gain twotone: IIP3 at both ends of control, and one tone's compression at both ends
.include ../spice/placid_gain.spice
.include include/board.spice

* input levels in dBm, available from 50 ohm (amp = 2 sqrt(2 50 ohm P)); benches/post/twotone.py
* holds the same lists
.control
* two tones, per tone, at maximum gain (VCTL = vdd) and at minimum gain (VCTL = 0)
set levels_max = ( -40 -30 )
set levels_min = ( -20 -10 )
* one 1 GHz tone at maximum gain; the lowest level gives the small-signal gain
set levels_p1db = ( -60 -40 -33 -30 -27 -24 -21 -18 )
* one 1 GHz tone at minimum gain up to 0 dBm, where the output must still rise
set levels_p1db_min = ( -40 -30 -25 -20 -17 -14 -12 -10 -8 -6 -4 -2 0 )
.endc

vsup bvdd 0 {vdd}

* tones at 1000 and 1010 MHz from 50 ohm; the control loop sets their amplitudes
vt1 src mid dc 0 sin(0 0 1000meg)
vt2 mid 0 dc 0 sin(0 0 1010meg)
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* the output, the attenuator's output and the core's g1, d1 and d2 (extracted names, then the
* schematic's; a name that does not exist is not saved, and the post script takes the one that is)
.save v(bvdd) v(rfout) v(vss) v(xdut.rfa) v(xdut.xcore.xs1_g1) v(xdut.xcore.xs1.g1) v(xdut.xcore.d1)
+ v(xdut.xcore.xs2_d2) v(xdut.xcore.xs2.d2)

.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* Set the amplitudes with alter, not alterparam and reset: a reset recomputes the operating
* point before each record, and at some levels the transient then failed to start.

* maximum gain (k = 8) and minimum gain (k = 0), two levels each; 20 ns to settle, 100 ns record
foreach k 8 0
  if $k > 4
    set levels = ( $levels_max )
  else
    set levels = ( $levels_min )
  end
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  foreach level $levels
    let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
    alter @vt1[sin] = [ 0 $&amp 1000meg ]
    alter @vt2[sin] = [ 0 $&amp 1010meg ]
    tran 5p 120n 0 5p
    write twotone_{$k}_{$level}.raw v(rfout) v(vss)
    destroy all
  end
end

* one tone at maximum gain over the compression levels; 20 ns to settle, 20 ns record
alter vctl dc = $supply
alter @vt2[sin] = [ 0 0 1010meg ]
foreach level $levels_p1db
  let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
  alter @vt1[sin] = [ 0 $&amp 1000meg ]
  tran 5p 40n 0 5p
  write p1db_{$level}.raw v(rfout) v(vss)
  destroy all
end

* one tone at minimum gain, with the nodes that show each stage's share; 30 ns to settle (the DC
* of g1 and d1 moves with the level), 20 ns record
alter vctl dc = 0
foreach level $levels_p1db_min
  let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
  alter @vt1[sin] = [ 0 $&amp 1000meg ]
  tran 5p 50n 0 5p
  write p1dbmin_{$level}.raw
  destroy all
end
.endc
.end
