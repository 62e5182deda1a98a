placid_gain noise: noise figure at 1 GHz over the control range
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* noiseless source and load resistors: the figure is the two-port's own
vin src 0 dc 0 ac 1
rsrc src p1 50 noisy=0
rload rfout vss 50 noisy=0
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* gain and noise at each control point; contributors at maximum gain
foreach k 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  ac lin 1 1g 1g
  write noise_ac_{$k}.raw v(p1) v(rfout) v(vss)
  noise v(rfout,vss) vin lin 1 1g 1g 1
  setplot noise1
  write noise_{$k}.raw all
  destroy all
end
.endc
.end
