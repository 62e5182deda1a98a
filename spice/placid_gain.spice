* placid_gain top level

.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS

* blocks
xs1 RFIN D1 VG VREP VBP VDD VSS gain_stage1
xs2 D1 RFOUT VG VREP VBP VDD VSS gain_stage2
xtrk VCTL VREF VG VREP VBP VBN VDD VSS gate_tracker
xbias EN VBP VBN VREF VDD VSS bias_cgm
xbyp VDD VSS supply_bypass

* estimated wire loads between blocks
* RFIN and RFOUT carry the DC blocks' bottom plates too (7200 um2 of met3 each, about 0.2 pF)
cw_rfin RFIN VSS 220f
cw_rfout RFOUT VSS 220f
cw_d1 D1 VSS 30f
* stage 2's output to stage 1's input across the core, until the core is drawn
cw_g1d2 xs1.G1 xs2.D2 25f
cw_vg VG VSS 40f
cw_vrep VREP VSS 40f
cw_vbp VBP VSS 50f
cw_vbn VBN VSS 20f
cw_vref VREF VSS 20f
cw_vctl VCTL VSS 10f
cw_en EN VSS 10f

.ends placid_gain
