placid_gain sp: S-parameters at 33 control points, each with MF1's and MF2's Vds forced to either side of zero, and S21 in 5 mV steps across the pad's edge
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

* the pad's edge, where its 17 dB arrive: a DC sweep of VCTL in 5 mV steps finds where N2 (MAS's
* gate) crosses half its swing, at the first point above it; then S21 at 1 GHz at 41 points 5 mV
* apart on the same grid, from 150 mV below that point to 50 mV above. MAS turning on makes the
* steepest step, within 10 mV of the edge, but MAP turning off spreads the law's steep part 100 to
* 120 mV below it over the corners, so the sweep is 200 mV wide to hold every step steeper than
* 40 dB/V (benches/post/sp.py says when it does not). Unforced: the pad's step dwarfs the tenths
* of a dB by which MF's side of Vds = 0 moves S21.
dc vctl 0 $supply 5m
let n2 = v(xdut.n2) - v(vss)
let half = (vecmax(n2) + vecmin(n2))/2
let below = n2 lt half
let vedge = 5m*mean(below)*length(below)
set vedge = $&vedge
write sp_edge_dc.raw v(vctl) v(xdut.n1) v(xdut.n2) v(vss)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let vc = $vedge - 150m + $i*5m
  set vc = $&vc
  alter vctl dc = $vc
  ac lin 1 1g 1g
  let vctl_set = $vc
  write sp_edge_{$i}.raw v(p1) v(rfout) v(vss) vctl_set
end
alter vctl dc = $supply

* operating points converged far below the microvolts forced (force_mf.spice); at these tolerances
* plain Newton needs more than ngspice's 100 iterations on the pad's steep edge, where gmin stepping
* then failed, so it gets 1000
option reltol=1e-9 vntol=1e-12 abstol=1e-15 itl1=1000

* the netlist's names of f1, f2 and d2: 1 uA into f1 shows 1 uV on rof1 in the schematic only
alter iof1 dc = 1e-6
op
let tie = v(xdut.xcore.xs1_f1) - v(xdut.xcore.xs1.f1)
set named = 0
if abs(tie - 1e-6) < 1e-8
  set named = 1
  set f1 = xdut.xcore.xs1.f1
  set f2 = xdut.xcore.xs2.f2
  set d2 = xdut.xcore.xs2.d2
end
if abs(tie) < 1e-8
  set named = 1
  set f1 = xdut.xcore.xs1_f1
  set f2 = xdut.xcore.xs2_f2
  set d2 = xdut.xcore.xs2_d2
end
if $named = 0
  echo force: rof1 carries neither 0 nor 1 uV at 1 uA into f1: the naming of f1, f2 and d2 is unknown
  quit 1
end
alter iof1 dc = 0

* VCTL = k/32 of the supply, from maximum to minimum gain; at each, four cases named by the side
* of MF1's and MF2's Vds (p above zero)
foreach k 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/32
  alter vctl dc = $&vc
  * calibration: Vds0 with both sources off, then the change (V/A) with 1 nA into f1, into f2
  alter iof1 dc = 0
  alter iof2 dc = 0
  op
  let m = v(xdut.xcore.d1) - v($f1)
  set vds10 = $&m
  let m = v($d2) - v($f2)
  set vds20 = $&m
  alter iof1 dc = 1e-9
  op
  let m = (v(xdut.xcore.d1) - v($f1) - ($vds10))/1e-9
  set m11 = $&m
  let m = (v($d2) - v($f2) - ($vds20))/1e-9
  set m21 = $&m
  alter iof1 dc = 0
  alter iof2 dc = 1e-9
  op
  let m = (v(xdut.xcore.d1) - v($f1) - ($vds10))/1e-9
  set m12 = $&m
  let m = (v($d2) - v($f2) - ($vds20))/1e-9
  set m22 = $&m
  let m = ($m11)*($m22) - ($m12)*($m21)
  set det = $&m
  foreach s1 1 -1
    foreach s2 1 -1
      if $s1 > 0
        set case = p
      else
        set case = n
      end
      if $s2 > 0
        set case = {$case}p
      else
        set case = {$case}n
      end
      * targets: 2 uV on the named side, or 2 uV either way about a device's own offset
      let t1 = $s1*2e-6
      if abs($vds10) >= 4e-6
        let t1 = ($vds10) + $s1*2e-6
      end
      let t2 = $s2*2e-6
      if abs($vds20) >= 4e-6
        let t2 = ($vds20) + $s2*2e-6
      end
      let i1 = (($m22)*(t1 - ($vds10)) - ($m12)*(t2 - ($vds20)))/($det)
      let i2 = (($m11)*(t2 - ($vds20)) - ($m21)*(t1 - ($vds10)))/($det)
      set i1 = $&i1
      set i2 = $&i2
      if abs(i1) > 10e-6 | abs(i2) > 10e-6
        echo force: VCTL = $k/32, case $case needs $i1 A into f1 and $i2 A into f2, over 10 uA: refused
        quit 1
      else
        alter iof1 dc = $i1
        alter iof2 dc = $i2
        op
        let force_i1 = $i1
        let force_i2 = $i2
        * every node of the operating point, and the currents: d2's and f's names differ between the extracted core and its schematic
        write sp_op_{$k}of32_{$case}.raw
        ac lin 65 936meg 1064meg
        write sp_ac_{$k}of32_{$case}.raw v(p1) v(rfout) v(vss)
      end
    end
  end
end
.endc
.end
