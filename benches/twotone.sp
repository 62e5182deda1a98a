placid_gain twotone: IIP3 at both ends of control, two levels each
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* two tones at 1000 and 1010 MHz, each of available power pin from 50 ohm
.param pin=-40
.param amp={2*sqrt(2*50*1e-3*pow(10, pin/10))}
vt1 src mid dc 0 sin(0 {amp} 1000meg)
vt2 mid 0 dc 0 sin(0 {amp} 1010meg)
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

* maximum gain (k = 8) and minimum gain (k = 0), two levels each; 20 ns to settle, 100 ns record
foreach k 8 0
  if $k > 4
    set levels = ( -70 -60 )
  else
    set levels = ( -40 -30 )
  end
  foreach level $levels
    alterparam pin = $level
    reset
    let vc = $supply*$k/8
    alter vctl dc = $&vc
    tran 5p 120n 0 5p
    write twotone_{$k}_{$level}.raw v(rfout) v(vss)
    destroy all
  end
end
.endc
.end
