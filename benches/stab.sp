placid_gain stab: stability and supply impedance with MF's Vds forced either way, and a no-input VCTL step
.include ../spice/placid_gain.spice
.include include/board.spice

vsup bvdd 0 {vdd}

* both ports 50 ohm; each driven in turn
vin src 0 dc 0 ac 1
rsrc src p1 50
vout p2src vss dc 0 ac 0
rload rfout p2src 50
ven ensrc 0 {vdd}

* AC test current into on-chip vdd, returned from on-chip vss, for the supply impedance
isup vss vdd dc 0 ac 0
vctl vctlsrc 0 pwl(0 {vdd} 20n {vdd} 22n 0)

* MF1's and MF2's Vds forced to either side of zero, four cases at each end (not in the step)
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

* forward and reverse AC at maximum gain (k = 8) and minimum gain (k = 0), in each case (named by
* the side of MF1's and MF2's Vds, p above zero)
foreach k 8 0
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
        write stab_op_{$k}of8_{$case}.raw
        alter vin acmag = 1
        alter vout acmag = 0
        ac dec 25 10meg 10g
        write stab_fwd_{$k}of8_{$case}.raw v(p1) v(rfout) v(vss)
        alter vin acmag = 0
        alter vout acmag = 1
        ac dec 25 10meg 10g
        write stab_rev_{$k}of8_{$case}.raw v(p1) v(rfout) v(vss)
        * supply impedance on chip, 1 A injected, 100 MHz to 5 GHz
        alter vout acmag = 0
        alter isup acmag = 1
        ac dec 100 100meg 5g
        write stab_zsup_{$k}of8_{$case}.raw v(vdd) v(vss)
        alter isup acmag = 0
      end
      destroy all
    end
  end
end

* no input: VCTL steps from the supply to 0 V at 20 ns; the output must stay quiet (ngspice's
* default tolerances again, as before the forcing)
option reltol=1e-3 vntol=1e-6 abstol=1e-12
alter iof1 dc = 0
alter iof2 dc = 0
alter vin acmag = 0
alter vout acmag = 0
tran 20p 220n 0 20p
write stab_step.raw v(rfout) v(vss) v(xdut.vg)
.endc
.end
