placid_gain sp: S-parameters at 9 control points
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* port 1: 50-ohm source; port 2: the mixer's 50 ohm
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

* VCTL = k/8 of the supply, from maximum to minimum gain
foreach k 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  op
  * every node of the operating point: d2's name differs between the extracted core and its schematic
  write sp_op_{$k}.raw
  ac lin 65 936meg 1064meg
  write sp_ac_{$k}.raw v(p1) v(rfout) v(vss)
end
.endc
.end
