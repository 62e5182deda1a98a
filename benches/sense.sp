placid_gain sense: the level sense's trip, release, hold and engage time, two tones, and its current
.include ../spice/placid_gain.spice
.include include/board.spice

* One 1 GHz tone from 50 ohm whose available power steps up from -22 to -15 dBm in 0.5 dB steps
* (50 ns each: the trip, pad out), holds -12 dBm for 50 ns (pad in), steps down from -20 to
* -32 dBm in 1 dB steps (60 ns each: the release, pad in) and then stops; each step falls on a zero
* crossing of the tone. benches/post/sense.py holds the same schedule.
.param dwell_up=50n up0=-22 nup=15 step_up=0.5 kick=-12 dwell_down=60n down0=-20 ndown=13 step_down=1
.param t_up={nup*dwell_up} t_kick={t_up + 50n} t_end={t_kick + ndown*dwell_down}
.func level(t) {t < t_up ? up0 + step_up*floor(t/dwell_up) : (t < t_kick ? kick : down0 - step_down*floor((t - t_kick)/dwell_down))}
.func amp(p) {2*sqrt(0.1*pow(10, p/10))}
vstair gstair 0 dc 1
bstair src s1 v = v(gstair)*(time < t_end ? amp(level(time)) : 0)*sin(6.283185307179586e9*time)
* the hold: -10 dBm for 100 ns, then nothing
vhold ghold 0 dc 0
bhold s1 s2 v = v(ghold)*(time < 100n ? amp(-10) : 0)*sin(6.283185307179586e9*time)
* two tones at 1000 and 1010 MHz, each of amplitude v(gtwo)
vtwo gtwo 0 dc 0
btwo s2 0 v = v(gtwo)*(sin(6.283185307179586e9*time) + sin(6.346017160251382e9*time))
rsrc src p1 50
rload rfout vss 50
vsup bvdd 0 {vdd}
ven ensrc 0 {vdd}
vctl vctlsrc 0 {vdd}

* the pad's gates, the sense's comparator output and timer, and RFIN
.save v(bvdd) v(vss) v(rfin) v(vctl) v(xdut.n1) v(xdut.n2) v(xdut.xls.above) v(xdut.xls.tmr)

.control
set num_threads=1
op
let supply = v(bvdd)
set supply = $&supply

* the sense's current from VDD, released: its three stage tails and their diode, the followers,
* the comparator and its output stage, the timer's source, and the inverters' and drivers' leakage
let isense = @m.xdut.xls.xmtd.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xls.xmtl1.msky130_fd_pr__nfet_01v8_lvt[id]
let isense = isense + @m.xdut.xls.xmtl2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xls.xmtl3.msky130_fd_pr__nfet_01v8_lvt[id]
let isense = isense + abs(@m.xdut.xls.xmfs.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xls.xmqt.msky130_fd_pr__pfet_01v8[id])
let isense = isense + abs(@m.xdut.xls.xmq6.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xls.xmti.msky130_fd_pr__pfet_01v8[id])
let isense = isense + abs(@m.xdut.xls.xmi1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xls.xmi3.msky130_fd_pr__pfet_01v8[id])
let isense = isense + abs(@m.xdut.xls.xmo1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xls.xmpe.msky130_fd_pr__pfet_01v8[id])
let sense_idd_ua = 1e6*isense
print sense_idd_ua

* the pad's edge, as the map bench finds it: where N2 reaches 95 % of its top as VCTL rises
op
let threshold = 0.95*(v(xdut.n2) - v(vss))
set threshold = $&threshold
dc vctl 0.4 1.2 0.005
meas dc pad_edge_v when v(xdut.n2)=$threshold rise=1
let vabove = pad_edge_v + 0.02
set vabove = $&vabove
destroy all

* the staircase (t_end = 1.58 us) at VCTL = VDD and 20 mV above the edge, and its rising part
* (0.75 us) at VDD / 2
foreach k 0 1 2
  if $k = 0
    let vc = $supply
    let stop = 1.58u
  end
  if $k = 1
    let vc = $supply/2
    let stop = 0.75u
  end
  if $k = 2
    let vc = $vabove
    let stop = 1.58u
  end
  alter vctl dc = $&vc
  tran 20p $&stop 0 20p
  write sense_stair_{$k}.raw
  destroy all
end

* the hold at VCTL = VDD: 100 ns of -10 dBm, then 2.9 us without signal, where the step may grow
alter vctl dc = $supply
alter vstair dc = 0
alter vhold dc = 1
tran 20p 3u 0 1n
write sense_hold.raw
destroy all

* two tones at VCTL = VDD, each at -18 dBm (the aimed trip) and at -24 dBm (their peaks at the aimed
* trip), 1 us each
alter vhold dc = 0
foreach level -18 -24
  let a = 2*sqrt(0.1*exp(ln(10)*$level/10))
  alter vtwo dc = $&a
  tran 20p 1u 0 20p
  write sense_two_{$level}.raw
  destroy all
end
.endc
.end
