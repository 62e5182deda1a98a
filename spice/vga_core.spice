* vga_core: both gain stages with their feedback devices and DC blocks, drawn as one cell

.subckt vga_core RFIN RFOUT VG VREP VBP VDD VSS
xs1 RFIN D1 VG VREP VBP VDD VSS gain_stage1
xs2 D1 RFOUT VG VREP VBP VDD VSS gain_stage2
.ends vga_core
