placid_gain twotone: IIP3 at both ends of control, and the input 1 dB compression at maximum gain
.include ../spice/placid_gain.spice
.include include/board.spice

* input levels in dBm, available from 50 ohm (amp = 2 sqrt(2 50 ohm P)); benches/post/twotone.py
* holds the same lists
.control
* two tones, per tone, at maximum gain (VCTL = vdd) and at minimum gain (VCTL = 0)
set levels_max = ( -40 -30 )
set levels_min = ( -40 -30 )
* one 1 GHz tone at maximum gain; the lowest level gives the small-signal gain
set levels_p1db = ( -60 -40 -33 -30 -27 -24 -21 -18 )
.endc

vsup bvdd 0 {vdd}

* tones at 1000 and 1010 MHz from 50 ohm; the control loop sets their amplitudes
vt1 src mid dc 0 sin(0 0 1000meg)
vt2 mid 0 dc 0 sin(0 0 1010meg)
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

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
.endc
.end
