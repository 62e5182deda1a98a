* placid_gain top level

.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS

* blocks
xatt RFIN RFA VCTL EN CEN N1 N2 VDD VSS input_attenuator
xls RFIN N1 N2 CEN EN VBN VBP VREP VDD VSS level_sense
xcore RFA RFOUT VG VREP VBP VDD VSS vga_core
xtrk VCTL EN VREF VG VREP VBP VBN VDD VSS gate_tracker
xbias EN VBP VBN VREF VDD VSS bias_cgm
xbyp VDD VSS supply_bypass

* estimated wire loads between blocks
* (RFOUT and d1 are drawn in vga_core, whose extraction carries their loads; RFA is the
* attenuator's route to the core's input pin; the level sense sits beside the pad's switches)
cw_rfa RFA VSS 30f
cw_vg VG VSS 40f
cw_vrep VREP VSS 40f
cw_vbp VBP VSS 50f
cw_vbn VBN VSS 20f
cw_vref VREF VSS 20f
cw_vctl VCTL VSS 10f
cw_en EN VSS 10f
cw_n1 N1 VSS 5f
cw_n2 N2 VSS 5f
cw_cen CEN VSS 5f

.ends placid_gain
