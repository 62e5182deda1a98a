* placid_gain top level

.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS

* blocks
xatt RFIN RFA VCTL EN VDD VSS input_attenuator
xcore RFA RFOUT VG VREP VBP VDD VSS vga_core
xtrk VCTL EN VREF VG VREP VBP VBN VDD VSS gate_tracker
xbias EN VBP VBN VREF VDD VSS bias_cgm
xbyp VDD VSS supply_bypass

* estimated wire loads between blocks
* (RFOUT and d1 are drawn in vga_core, whose extraction carries their loads; RFA is the
* attenuator's route to the core's input pin)
cw_rfa RFA VSS 30f
cw_vg VG VSS 40f
cw_vrep VREP VSS 40f
cw_vbp VBP VSS 50f
cw_vbn VBN VSS 20f
cw_vref VREF VSS 20f
cw_vctl VCTL VSS 10f
cw_en EN VSS 10f

.ends placid_gain
