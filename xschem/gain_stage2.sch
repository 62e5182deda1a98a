v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_stage2: common-source output stage with triode shunt feedback} -400 -420 0 0 0.4 0.4 {}
T {M2: 200 fingers of 2.5 um at 7.5 mA, M1's device and density, so d2 sits at d1's DC level
and MF2 carries no DC current (d1 drives g2 directly); gm2 about 105 mS} 60 60 0 0 0.2 0.2 {}
T {MP2: 100 load units of 5/0.5 um from the same VBP, M1/MP1's unit ratio} 60 -300 0 0 0.2 0.2 {}
T {MF2: 50 fingers of 5 um, sized at ss_cold: off at maximum gain,
tens of ohms with VG at the rail; isolated p-well at VREP} 400 -160 0 0 0.2 0.2 {}
T {RS2: 22 ohm poly bounds Rf2 so that gm2 Rf2 stays above 2 at tt and ff_hot (no gain turnover);
44 strips of 2 x 39.05 um, long so the contact heads stay near 6 % of the value} 400 -40 0 0 0.2 0.2 {}
T {RP2: 420 ohm linear poly across MF2 sets the maximum gain (Rf2 = RS2 + RP2 with MF2 off),
high enough that the output stage, not M1, sets the maximum-gain IIP3; 3 strips of 2 x 50.83 um} 400 240 0 0 0.2 0.2 {}
T {COUT: 8 x 30x30 um MIM, 14.4 pF, DC block to the mixer} 400 120 0 0 0.2 0.2 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=D1}
C {iopin.sym} -380 -340 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=VG}
C {iopin.sym} -380 -300 0 0 {name=p4 lab=VREP}
C {iopin.sym} -380 -280 0 0 {name=p5 lab=VBP}
C {iopin.sym} -380 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.15 W=500 nf=200 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=D2}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=D1}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP2 L=0.5 W=500 nf=100 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l8 lab=VBP}
C {lab_pin.sym} 20 -210 0 1 {name=l9 lab=D2}
C {lab_pin.sym} 20 -240 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=MF2 L=0.15 W=250 nf=50 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 280 -120 0 0 {name=l12 lab=VG}
C {lab_pin.sym} 320 -90 0 1 {name=l13 lab=F2}
C {lab_pin.sym} 320 -120 0 1 {name=l14 lab=VREP}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=RS2 W=2 L=39.05 model=res_generic_po spiceprefix=X mult=44}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=F2}
C {lab_pin.sym} 300 30 0 1 {name=l16 lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=COUT model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 300 190 0 1 {name=l18 lab=RFOUT}
C {sky130_fd_pr/res_generic_po.sym} 500 280 0 0 {name=RP2 W=2 L=50.83 model=res_generic_po spiceprefix=X mult=3}
C {lab_pin.sym} 500 250 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 500 310 0 1 {name=l22 lab=F2}
