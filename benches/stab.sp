placid_gain stab: two-port stability from 10 MHz to 10 GHz, a no-input VCTL step, and the supply impedance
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

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* forward and reverse AC at maximum gain (k = 8) and minimum gain (k = 0)
foreach k 8 0
  let vc = $supply*$k/8
  alter vctl dc = $&vc
  alter vin acmag = 1
  alter vout acmag = 0
  ac dec 25 10meg 10g
  write stab_fwd_{$k}.raw v(p1) v(rfout) v(vss)
  alter vin acmag = 0
  alter vout acmag = 1
  ac dec 25 10meg 10g
  write stab_rev_{$k}.raw v(p1) v(rfout) v(vss)
  * supply impedance on chip, 1 A injected, 100 MHz to 5 GHz
  alter vout acmag = 0
  alter isup acmag = 1
  ac dec 100 100meg 5g
  write stab_zsup_{$k}.raw v(vdd) v(vss)
  alter isup acmag = 0
  destroy all
end

* no input: VCTL steps from the supply to 0 V at 20 ns; the output must stay quiet
alter vin acmag = 0
alter vout acmag = 0
tran 20p 220n 0 20p
write stab_step.raw v(rfout) v(vss) v(xdut.vg)
.endc
.end
