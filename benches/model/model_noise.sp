model comparison: the Verilog-A model's noise figure at 1 GHz at five control points
* The model (card.spice) in the noise bench's board, noiseless source and load: VCTL = k/4.
.include corner.spice
.include card.spice
.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS
nvga RFIN RFOUT VCTL EN VDD VSS placid_gain_card
.ends placid_gain
.include benches/include/board.spice

vsup bvdd 0 {vdd}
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
foreach k 4 3 2 1 0
  let vc = $supply*$k/4
  alter vctl dc = $&vc
  noise v(rfout,vss) vin lin 1 1g 1g 1
  setplot noise1
  write noise_{$k}.raw inoise_spectrum onoise_spectrum
  destroy all
end
.endc
.end
