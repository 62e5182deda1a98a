placid_gain twotone: IIP3 at both ends of control, one tone's compression at both ends, and the per-level IIP3 at VCTL = k/8
.include ../spice/placid_gain.spice
.include include/board.spice

* input levels in dBm, available from 50 ohm (amp = 2 sqrt(2 50 ohm P)); benches/post/twotone.py
* holds the same lists
.control
* two tones, per tone, at maximum gain (VCTL = vdd) and at minimum gain (VCTL = 0)
set levels_max = ( -40 -30 )
set levels_min = ( -20 -10 )
* one 1 GHz tone at maximum gain; the lowest level gives the small-signal gain; the sweep stops at
* -21 dBm, under the level sense's trip (-19.5 dBm at the lowest), where the pad engages
set levels_p1db = ( -60 -40 -33 -30 -27 -24 -21 )
* one 1 GHz tone at minimum gain up to 0 dBm, where the output must still rise
set levels_p1db_min = ( -40 -30 -25 -20 -17 -14 -12 -10 -8 -6 -4 -2 0 )
* IIP3 over control, VCTL = k/8: the higher level puts -20 dBm per tone (out_level) at the output
* through the point's small-signal gain, the lower one is 10 dB (level_step) under it; the higher
* is capped at -27 dBm per tone (cap_out) wherever the pad is not fully in: two tones peak 6 dB over
* each one, the sense holds the peak, and its lowest trip is -19.5 dBm, so the envelope stays 1.5 dB
* under it, and at -10 dBm (cap_in), the minimum-gain pair's upper level, where it is
* (N1 at 0.85 of the supply or above and N2 at 0.15 or below, against on-chip vss)
set out_level = -20
set level_step = 10
set cap_out = -27
set cap_in = -10
set pad_full = 0.85
set pad_empty = 0.15
.endc

vsup bvdd 0 {vdd}

* tones at 1000 and 1010 MHz from 50 ohm; the control loop sets their amplitudes (and an AC volt
* on the first for the small-signal gain)
vt1 src mid dc 0 ac 1 sin(0 0 1000meg)
vt2 mid 0 dc 0 sin(0 0 1010meg)
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* the output, the attenuator's output and the core's g1, d1 and d2 (extracted names, then the
* schematic's; a name that does not exist is not saved, and the post script takes the one that is)
* and, for the pad's state over control, VCTL and the attenuator's gates N1 and N2
.save v(bvdd) v(rfout) v(vss) v(xdut.rfa) v(xdut.xcore.xs1_g1) v(xdut.xcore.xs1.g1) v(xdut.xcore.d1)
+ v(xdut.xcore.xs2_d2) v(xdut.xcore.xs2.d2) v(vctl) v(xdut.n1) v(xdut.n2)

.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* Every record steps 10 ps at most (100 a cycle): at tt the per-level IIP3 and both IM3 slopes at
* VCTL = k/8 agree with 5 ps steps within 0.01 dB and 0.001 (commit 738214e), in less time.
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
    tran 10p 120n 0 10p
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
  tran 10p 40n 0 10p
  write p1db_{$level}.raw v(rfout) v(vss)
  destroy all
end

* one tone at minimum gain, with the nodes that show each stage's share; 30 ns to settle (the DC
* of g1 and d1 moves with the level), 20 ns record
alter vctl dc = 0
foreach level $levels_p1db_min
  let amp = 2*sqrt(0.1*exp(ln(10)*$level/10))
  alter @vt1[sin] = [ 0 $&amp 1000meg ]
  tran 10p 50n 0 10p
  write p1dbmin_{$level}.raw
  destroy all
end

* IIP3 over control at VCTL = k/8: the gain from one AC point at 1 GHz (unforced: it only sets the
* levels), the pad's state from the operating point, the two levels from both (the op raw keeps
* them), then 20 ns to settle and 100 ns of record at each level
foreach k 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  ac lin 1 1000meg 1000meg
  let m = db(2*(v(rfout) - v(vss)))
  set gain = $&m
  destroy all
  op
  let padn1 = v(xdut.n1) - v(vss)
  let padn2 = v(xdut.n2) - v(vss)
  set cap = $cap_out
  if padn1 >= $pad_full*$supply & padn2 <= $pad_empty*$supply
    set cap = $cap_in
  end
  let high = ($out_level) - ($gain)
  if high > $cap
    let high = $cap
  end
  set high = $&high
  let gain_db = $gain
  let pin_high = $high
  let pin_low = ($high) - ($level_step)
  let out_dbm = $out_level
  let cap_dbm = $cap
  let supply_v = $supply
  write twotone_op_k{$k}.raw v(vctl) v(xdut.n1) v(xdut.n2) v(vss) gain_db pin_high pin_low out_dbm cap_dbm supply_v
  destroy all
  * the higher level (step 0), then the lower
  foreach step 0 1
    let level = ($high) - $step*($level_step)
    let amp = 2*sqrt(0.1*exp(ln(10)*level/10))
    alter @vt1[sin] = [ 0 $&amp 1000meg ]
    alter @vt2[sin] = [ 0 $&amp 1010meg ]
    tran 10p 120n 0 10p
    if $step = 0
      write twotone_k{$k}_high.raw v(rfout) v(vss)
    else
      write twotone_k{$k}_low.raw v(rfout) v(vss)
    end
    destroy all
  end
end
.endc
.end
