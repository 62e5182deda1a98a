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
* no plots left over: each noise run's spectral density is then plot noise1
destroy all

* gain and noise at each control point in each case (named by the side of MF1's and MF2's Vds,
* p above zero: current drawn out of the source net)
foreach k 8 7 6 5 4 3 2 1 0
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
      write noise_op_{$k}of8_{$case}.raw
      ac lin 1 1g 1g
      write noise_ac_{$k}of8_{$case}.raw v(p1) v(rfout) v(vss)
      noise v(rfout,vss) vin lin 1 1g 1g 1
      setplot noise1
      write noise_{$k}of8_{$case}.raw all
      destroy all
    end
  end
end
.endc
.end
