v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_stage1: common-source input stage with triode shunt feedback} -400 -420 0 0 0.4 0.4 {}
T {CIN: 8 x 30x30 um MIM, 14.4 pF, 11 ohm at 1 GHz; bottom plate on the pad side} -400 -200 0 0 0.2 0.2 {}
T {M1: 200 fingers of 2.5 um at 7.5 mA, 15 uA/um: gm1 about 105 mS for noise, fT near 30 GHz;
equal to M2 and the replica's finger so d1, d2 and VREP sit at one Vgs;
2.5 um fingers contacted at both ends keep the gate resistance under 1 ohm} 60 60 0 0 0.2 0.2 {}
T {MP1: 100 load units of 5/0.5 um at 75 uA each (7.5 mA); abs(Vov) about 0.45 V for low noise} 60 -300 0 0 0.2 0.2 {}
T {MF1: 90 fingers of 5 um = W_MF2 / a with a = 5/9, so its channel is a times MF2's;
isolated p-well at VREP, gate on the shared VG; off at maximum gain} 400 -160 0 0 0.2 0.2 {}
T {RS1: 90.0 ohm = R0 (1 + a) + a RS2 (the match law offset); 11 strips of 2 x 39.94 um,
long so the contact heads stay near 6 % of the value, as in every feedback resistor} 400 -40 0 0 0.2 0.2 {}
T {RP1: 233.3 ohm = a RP2, linear poly across MF1 that carries the maximum-gain feedback;
5 strips of 2 x 47.06 um} 400 200 0 0 0.2 0.2 {}
C {iopin.sym} -380 -360 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -380 -340 0 0 {name=p2 lab=D1}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=VG}
C {iopin.sym} -380 -300 0 0 {name=p4 lab=VREP}
C {iopin.sym} -380 -280 0 0 {name=p5 lab=VBP}
C {iopin.sym} -380 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l1 lab=G1}
C {lab_pin.sym} -300 -70 0 0 {name=l2 lab=RFIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=500 nf=200 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MP1 L=0.5 W=500 nf=100 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l8 lab=VBP}
C {lab_pin.sym} 20 -210 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 20 -240 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=MF1 L=0.15 W=450 nf=90 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 280 -120 0 0 {name=l12 lab=VG}
C {lab_pin.sym} 320 -90 0 1 {name=l13 lab=F1}
C {lab_pin.sym} 320 -120 0 1 {name=l14 lab=VREP}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=RS1 W=2 L=39.94 model=res_generic_po spiceprefix=X mult=11}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=F1}
C {lab_pin.sym} 300 30 0 1 {name=l16 lab=G1}
C {sky130_fd_pr/res_generic_po.sym} 300 240 0 0 {name=RP1 W=2 L=47.06 model=res_generic_po spiceprefix=X mult=5}
C {lab_pin.sym} 300 210 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 300 270 0 1 {name=l18 lab=F1}
