v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_tracker: VG = VREP + Vgs(MD), MD steered by VCTL, ceiling near VDD} -400 -520 0 0 0.4 0.4 {}
T {MR: replica of M1, 20 of its 2.5 um fingers (W L = 7.5 um2 for a small Vgs offset)} -300 80 0 0 0.2 0.2 {}
T {MPR: 9.5 load units; with MFL's half unit the replica carries 10 units at maximum gain,
so its density equals M1's} -300 -320 0 0 0.2 0.2 {}
T {MD: MF's finger, length and well; W L = 3.75 um2; MF2/MD = 10, MF1/MD = 20.8} 100 80 0 0 0.2 0.2 {}
T {MFL: half a load unit, about 37 uA: the floor current that sets maximum gain} 100 -320 0 0 0.2 0.2 {}
T {RD: 40 kohm carries only MPO's current, so MD is diode-connected at the floor current;
with VG at the rail it keeps MD's current, and VREP's shift, small} 100 -200 0 0 0.2 0.2 {}
T {MA, MB: pair with two 25 uA tails and RDEG between the sources,
so the steering spreads over about 0.8 V of VCTL} 500 80 0 0 0.2 0.2 {}
T {MPD, MPO: 1:1 mirror, wide for weak inversion, so MPO pulls VG
within tens of mV of VDD against MD's limited current} 500 -420 0 0 0.2 0.2 {}
T {CVG, CVREP: 3 x 30x30 um MIM each, 5.4 pF: AC ground for the feedback gates and wells} -300 180 0 0 0.2 0.2 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=VCTL}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=VREF}
C {iopin.sym} -380 -420 0 0 {name=p3 lab=VG}
C {iopin.sym} -380 -400 0 0 {name=p4 lab=VREP}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=VBP}
C {iopin.sym} -380 -360 0 0 {name=p6 lab=VBN}
C {iopin.sym} -380 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 -320 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=MR L=0.15 W=50 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=VREP}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=VREP}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=MPR L=0.5 W=47.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -220 -240 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -180 -210 0 1 {name=l7 lab=VREP}
C {lab_pin.sym} -180 -240 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MD L=0.15 W=25 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=MDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VREP}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VREP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MFL L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -260 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 220 -230 0 1 {name=l15 lab=MDD}
C {lab_pin.sym} 220 -260 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/res_generic_po.sym} 340 -120 0 0 {name=RD W=0.35 L=290.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -150 0 1 {name=l17 lab=VG}
C {lab_pin.sym} 340 -90 0 1 {name=l18 lab=MDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MA L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=VCTL}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=SA}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MB L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=PD}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=VREF}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=SB}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 700 80 0 0 {name=RDEG W=0.35 L=116.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 50 0 1 {name=l27 lab=SA}
C {lab_pin.sym} 700 110 0 1 {name=l28 lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MTA L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l29 lab=SA}
C {lab_pin.sym} 580 160 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 620 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MTB L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 780 160 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 820 190 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPD L=0.5 W=50 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 820 -270 0 1 {name=l39 lab=PD}
C {lab_pin.sym} 820 -300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPO L=0.5 W=50 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=VG}
C {lab_pin.sym} 620 -300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 260 0 0 {name=CVG model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} -300 230 0 1 {name=l45 lab=VG}
C {lab_pin.sym} -300 290 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 260 0 0 {name=CVREP model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} -100 230 0 1 {name=l47 lab=VREP}
C {lab_pin.sym} -100 290 0 1 {name=l48 lab=VSS}
