model block 1: the tracker curve, VG against VCTL, with the bias and the core as its load
* The whole macro, DC: VCTL swept from vdd to 0 in 180 steps; VG, VREP, VBP and on-chip VSS are
* written (the fit uses VG and VCTL, each against VSS as the model reads them; VREP is printed
* against VG at maximum gain).
* Then EN low for the power-down current, and a VCTL step each way for VG's settling.
* header.spice (models, corner), cells.spice (the core) and blocks.spice (attenuator, level
* sense, tracker, bias, bypass) are written into the run folder by benches/model.py; the rest comes
* from the project.
.include header.spice
.include cells.spice
.include blocks.spice
.include spice/placid_gain.spice
.include benches/include/board.spice

vsup bvdd 0 {vdd}
rsrc p1 0 50
rload rfout vss 50
ven ensrc 0 {vdd}
* VCTL: DC value for the sweep, then a step from vdd to 0 at 1 us and back at 3 us, 5 ns edges
vctl vctlsrc 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.005u 0 3u 0 3.005u {vdd})

.control
set num_threads=1
op
let supply = v(bvdd)
let step = -supply/180
set supply = $&supply
set step = $&step
dc vctl $supply 0 $step
wrdata tracker_dc.txt v(xdut.vg) v(xdut.vrep) v(xdut.vbp) i(vsup) v(vss)
op
wrdata tracker_on.txt v(xdut.vrep) v(xdut.vbp) i(vsup) v(vss)
* power-down: EN low
alter ven dc = 0
op
wrdata tracker_off.txt i(vsup)
alter ven dc = $supply
* settling: VG after VCTL falls (VG rises) at 1 us and after it rises (VG falls) at 3 us
tran 1n 5u 0 1n
wrdata tracker_step.txt v(xdut.vg) v(vctl)
.endc
.end
