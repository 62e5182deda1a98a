model comparison: the transistors' S21 and S11 at 1 GHz over 17 control points
* The macro (core from cells.spice; attenuator, level sense, tracker, bias and bypass from
* blocks.spice) in the sp bench's board: VCTL = k/16 of the supply, k = 16 to 0.
.include header.spice
.include cells.spice
.include blocks.spice
.include spice/placid_gain.spice
.include benches/include/board.spice

vsup bvdd 0 {vdd}
vin src 0 dc 0 ac 1
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply
foreach k 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/16
  alter vctl dc = $&vc
  op
  ac lin 1 1g 1g
  wrdata sp_{$k}.txt v(p1) v(rfout) v(vss)
end
.endc
.end
