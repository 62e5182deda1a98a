placid_gain kit check: a lone MF2-sized triode device at Vds = 0, two tones across it and a DC sweep through it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* two tones of amp volts each from 50 ohm onto the drain; source and body at 0 V
.param amp=1m gate=0.45
vg g 0 {gate}
vt1 a m sin(0 {amp} 1000meg)
vt2 m 0 sin(0 {amp} 1010meg)
rs a d 50
xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=250 nf=50

* a second device of the same size with its drain on a stiff source, for the DC sweep
vds dc 0 dc 0
xmdc dc g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=250 nf=50

.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
foreach gate 0.45 1.2
  foreach amp 1m 3.162m 10m
    alterparam gate = $gate
    alterparam amp = $amp
    reset
    tran 5p 120n 0 5p
    write triode_{$gate}_{$amp}.raw v(d)
    destroy all
  end
  * drain from -50 to +50 mV in 0.25 mV steps, no tones
  alterparam amp = 0
  reset
  dc vds -50m 50m 0.25m
  write triode_dc_{$gate}.raw i(vds)
  destroy all
end
.endc
.end
