placid_gain noise: noise figure at 1 GHz over the control range, with MF1's and MF2's Vds forced to either side of zero
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* noiseless source and load resistors: the figure is the two-port's own
vin src 0 dc 0 ac 1
rsrc src p1 50 noisy=0
rload rfout vss 50 noisy=0
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* MF1's and MF2's Vds forced to either side of zero, four cases at each point
.include include/force_mf.spice

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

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
* no plots left over: each noise run's spectral density is then plot noise1
destroy all

* gain and noise at each control point in each case (named by the side of MF1's and MF2's Vds,
* p above zero)
foreach k 8 7 6 5 4 3 2 1 0
  let vc = $supply*$k/8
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
  * the calibration's plots go too: each case's noise spectral density is then plot noise1
  destroy all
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
        echo force: VCTL = $k/8, case $case needs $i1 A into f1 and $i2 A into f2, over 10 uA: refused
        quit 1
      else
        alter iof1 dc = $i1
        alter iof2 dc = $i2
        op
        let force_i1 = $i1
        let force_i2 = $i2
        write noise_op_{$k}of8_{$case}.raw
        ac lin 1 1g 1g
        write noise_ac_{$k}of8_{$case}.raw v(p1) v(rfout) v(vss)
        noise v(rfout,vss) vin lin 1 1g 1g 1
        setplot noise1
        write noise_{$k}of8_{$case}.raw all
      end
      destroy all
    end
  end
end
.endc
.end
