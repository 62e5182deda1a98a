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

* forward and reverse AC at maximum gain (k = 8) and minimum gain (k = 0), in each case (named by
* the side of MF1's and MF2's Vds, p above zero: current drawn out of the source net)
foreach k 8 0
  let vc = $supply*$k/8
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
      destroy all
    end
  end
end

* no input: VCTL steps from the supply to 0 V at 20 ns; the output must stay quiet
alter iof1 dc = 0
alter iof2 dc = 0
alter vin acmag = 0
alter vout acmag = 0
tran 20p 220n 0 20p
write stab_step.raw v(rfout) v(vss) v(xdut.vg)
.endc
.end
