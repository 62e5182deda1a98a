placid_gain power: supply power from a transient at both ends of control
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

rsrc p1 0 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* supply current over 100 ns at maximum gain (k = 8) and minimum gain (k = 0)
foreach k 8 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  tran 0.1n 100n
  write power_{$k}.raw i(vsup) v(bvdd)
  destroy all
end
.endc
.end
