placid_gain sp: S-parameters at 33 control points, each with MF1's and MF2's Vds forced to either side of zero
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* port 1: 50-ohm source; port 2: the mixer's 50 ohm
vin src 0 dc 0 ac 1
rsrc src p1 50
rload rfout vss 50
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* MF1's and MF2's Vds forced to either side of zero, four cases at each point
.include include/force_mf.spice

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* VCTL = k/32 of the supply, from maximum to minimum gain; at each, four cases named by the side
* of MF1's and MF2's Vds (p above zero: current drawn out of the source net)
foreach k 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/32
  alter vctl dc = $&vc
  foreach s1 -1 1
    foreach s2 -1 1
      let i1 = $s1*1e-9
      let i2 = $s2*50e-9
      alter iof1 dc = $&i1
      alter iof2 dc = $&i2
      if i1 < 0
        set case = p
      else
        set case = n
      end
      if i2 < 0
        set case = {$case}p
      else
        set case = {$case}n
      end
      op
      * every node of the operating point: d2's and f's names differ between the extracted core and its schematic
      write sp_op_{$k}of32_{$case}.raw
      ac lin 65 936meg 1064meg
      write sp_ac_{$k}of32_{$case}.raw v(p1) v(rfout) v(vss)
    end
  end
end
.endc
.end
