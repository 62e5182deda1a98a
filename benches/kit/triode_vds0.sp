placid_gain kit check: a lone MF2-sized triode device at Vds = 0, two tones across it, a DC sweep through it
* and its small-signal terms either side of zero; a lone 5 / 0.15 um device's IM3 at Vds = 0 and 0.1 V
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

* a third, with MF2's junction areas as extracted, each terminal on its own source: its operating
* point and admittance matrix 1 uV below and above Vds = 0
vad da 0 dc 0 ac 0
vag ga 0 dc 0 ac 0
vas sa 0 dc 0 ac 0
vab ba 0 dc 0 ac 0
xma da ga sa ba sky130_fd_pr__nfet_01v8_lvt L=0.15 W=250 nf=50 ad=77.5 pd=531 as=41.25 ps=266.5

* a fourth, 5 / 0.15 um (one finger, the kit symbol's junction areas): source at 0.5 V, gate 0.45 V
* above it, body at 0 V; a DC of tvds and two tones of tamp volts each straight across drain and
* source (zero while the other devices run)
.param tamp=0 tvds=0
vs5 s5 0 0.5
vg5 g5 s5 0.45
vd5 d5 t5 dc {tvds}
vt51 t5 t5m sin(0 {tamp} 1000meg)
vt52 t5m s5 sin(0 {tamp} 1010meg)
xm5 d5 g5 s5 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* the lone 5 / 0.15 um device: two tones of 2, 8 and 32 mV each at Vds = 0 and at 0.1 V
foreach tvds 0 0.1
  foreach tamp 2m 8m 32m
    alterparam tvds = $tvds
    alterparam tamp = $tamp
    reset
    tran 5p 120n 0 5p
    write lone_{$tvds}_{$tamp}.raw i(vd5)
    destroy all
  end
end
alterparam tamp = 0
alterparam tvds = 0
reset

* the BSIM4 instance's own terms, then the admittance matrix at 100 kHz, one terminal driven at a
* time (there the body resistors' share, omega^2 C^2 R, is under 1 pS)
foreach agate 0 0.9
  foreach avds -1u 1u
    alter vag dc = $agate
    alter vad dc = $avds
    op
    foreach term vds gds gm cgs cgd cdb csb cdd css cds csd cbd cbs
      let op_{$term} = @m.xma.msky130_fd_pr__nfet_01v8_lvt[$term]
    end
    write triode_op_{$agate}_{$avds}.raw op_vds op_gds op_gm op_cgs op_cgd op_cdb op_csb op_cdd op_css op_cds op_csd op_cbd op_cbs
    foreach source vad vag vas vab
      alter $source acmag = 1
      ac lin 1 100k 100k
      write triode_y_{$agate}_{$avds}_{$source}.raw i(vad) i(vag) i(vas) i(vab)
      alter $source acmag = 0
    end
    destroy all
  end
end
.endc
.end
