placid_gain records: a gain-control step of the Verilog-A model in the board, one 1 GHz tone
* The model (card.spice: .model placid_gain_card placid_gain_va) and the corner (corner.spice: .temp
* and .param vdd) are written into the run folder by tools/records.py, which also reads the records.
* The Verilog-A model stands in for the macro; these are not transistor figures.
.include corner.spice
.include card.spice
.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS
nvga RFIN RFOUT VCTL EN VDD VSS placid_gain_card
.ends placid_gain
.include benches/include/board.spice

* one tone at -40 dBm available from 50 ohm (amp = 2 sqrt(2 50 ohm P)), well under compression at
* both ends; tools/records.py reads the level back from v(src). Its ac 1 serves the small-signal S21
* at each end, against which the envelope's gain is read.
.param pin=-40
.param amp={2*sqrt(2*50*1e-3*pow(10, pin/10))}
vin src 0 dc 0 ac 1 sin(0 {amp} 1g)
rsrc src p1 50
rload rfout vss 50
vsup bvdd 0 {vdd}
ven ensrc 0 {vdd}

* VCTL from its driver through the board's 1 kohm: the supply (maximum gain), down to 0 V at 1 us,
* back up at 3 us, 5 ns edges; the record ends at 5 us, 2 us after each step for VG to settle
* (the tracker's time constants are tens of ns); its dc value sets the AC analyses' control
vctl vctlsrc 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.005u 0 3u 0 3.005u {vdd})

.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
* 10 ps steps, 100 a period of the tone, so the envelope is read to a few thousandths of a dB
tran 10p 5u 0 10p
write gain_step.raw v(rfout) v(vss) v(src) v(vctl)
destroy all
* small-signal S21 at 1 GHz at maximum gain (VCTL = vdd) and minimum gain (VCTL = 0)
ac lin 1 1g 1g
write s21_max.raw v(rfout) v(vss)
destroy all
alter vctl dc = 0
ac lin 1 1g 1g
write s21_min.raw v(rfout) v(vss)
.endc
.end
