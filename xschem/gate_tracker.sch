v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_tracker: VG held at VREP (MF off) at maximum gain; VCTL below the release ramps VG = VREP + Vgs(MD) + I x RD; MK and MPO take VG to VDD at VCTL = 0; until the bias is live (EN low too) VG rests at VDD, where MF conducts, so the macro wakes at minimum gain} -400 -800 0 0 0.3 0.3 {}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=VCTL}
C {iopin.sym} -380 -460 0 0 {name=p2 lab=EN}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=VREF}
C {iopin.sym} -380 -420 0 0 {name=p4 lab=VG}
C {iopin.sym} -380 -400 0 0 {name=p5 lab=VREP}
C {iopin.sym} -380 -380 0 0 {name=p6 lab=VBP}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=VBN}
C {iopin.sym} -380 -340 0 0 {name=p8 lab=VDD}
C {iopin.sym} -380 -320 0 0 {name=p9 lab=VSS}
T {MR: replica of M1, 20 of its 2.5 um fingers (1/10 of M1; W L = 7.5 um2 for a small Vgs offset)} -300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=MR L=0.15 W=50 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=VREP}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=VREP}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
T {MPR: 10 load units (1/10 of MP1), so the replica runs at M1's 15 uA/um and VREP equals d1;
nothing else feeds VREP at maximum gain} -300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=MPR L=0.5 W=50 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -220 -240 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -180 -210 0 1 {name=l7 lab=VREP}
C {lab_pin.sym} -180 -240 0 1 {name=l8 lab=VDD}
T {MD: MF's finger, length and well (5 um, L 0.15, body at VREP), diode-connected, so VG - VREP
starts at Vgs(MD) when VG is released and the law tracks MF's threshold; W_MF2 / W_MD = 10} 100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MD L=0.15 W=25 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=MDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=MDD}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=MDS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VREP}
T {RD: 40 kohm carries the steered current, so VG = VREP + Vgs(MD) + I x RD; with VG at the rail
it bounds MD's current (20 uA at ff_hot), and VREP's shift, to 1.4 mV} 100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 340 -120 0 0 {name=RD W=0.35 L=290.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -150 0 1 {name=l13 lab=VG}
C {lab_pin.sym} 340 -90 0 1 {name=l14 lab=MDD}
T {MS: holds VG at VREP at maximum gain (MF1, MF2 off, RP1 and RP2 alone set the gain);
under 1 kohm (10/0.5) against CVG settles VG within 0.3 mV 0.15 to 0.3 us after EN; isolated p-well at VREP} 100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 380 0 0 {name=MS L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l15 lab=MSD}
C {lab_pin.sym} 180 380 0 0 {name=l16 lab=GS}
C {lab_pin.sym} 220 410 0 1 {name=l17 lab=VREP}
C {lab_pin.sym} 220 380 0 1 {name=l18 lab=VREP}
T {MBS, MPS: release comparator; MBS takes half of MB's current, MPS sources 0.4 to 0.8 uA:
GS falls and MS opens once the pair steers about 1 uA, so VG is released where the ramp starts} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MBS L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=GS}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VREF}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=SB}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPS L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 1020 -270 0 1 {name=l25 lab=GS}
C {lab_pin.sym} 1020 -300 0 1 {name=l26 lab=VDD}
T {MA, MB: pair with RDEG (99 kohm) between the sources: about 10 uA/V of steering, which moves VG
at about 0.36 V/V through the range where the gain falls; VREF = 0.7 VDD keeps the release
0.15 to 0.4 V below VDD at every corner; MA (20/0.5) at a lower density than MB (1/0.5), so
the pair's offset falls with temperature and offsets the rise of the tail currents times RDEG} 500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MA L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=VCTL}
C {lab_pin.sym} 620 30 0 1 {name=l29 lab=SA}
C {lab_pin.sym} 620 0 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MB L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=PD}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 820 30 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 820 0 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 700 80 0 0 {name=RDEG W=0.35 L=715 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 50 0 1 {name=l35 lab=SA}
C {lab_pin.sym} 700 110 0 1 {name=l36 lab=SB}
T {MTA: 9.4 uA at tt (5/4 from VBN): ends the ramp where MA turns off, about 0.6 V} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MTA L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l37 lab=SA}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 620 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l40 lab=VSS}
T {MTB: 3.6 uA at tt (5/11): its current through RDEG sets the release point above VREF} 800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MTB L=11 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l41 lab=SB}
C {lab_pin.sym} 780 160 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 820 190 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l44 lab=VSS}
T {MPD, MPO: 1:1 mirror, wide for weak inversion at a few uA, into VG} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPD L=0.5 W=50 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 820 -270 0 1 {name=l47 lab=PD}
C {lab_pin.sym} 820 -300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPO L=0.5 W=50 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 620 -270 0 1 {name=l51 lab=VG}
C {lab_pin.sym} 620 -300 0 1 {name=l52 lab=VDD}
T {MK: gate on VCTL, on below VCTL = VDD - |Vtp|: steepens the last dB and takes VG to within
60 mV of VDD at VCTL = 0 at every corner (10/2 sets its Ron against MD's load at ff_hot)} 1100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MK L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l53 lab=KS}
C {lab_pin.sym} 1180 -300 0 0 {name=l54 lab=VCTL}
C {lab_pin.sym} 1220 -270 0 1 {name=l55 lab=VG}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 lab=VDD}
T {CVG, CVREP: 3 x 30x30 um MIM each, 5.4 pF: AC ground for the feedback gates and wells} -300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 260 0 0 {name=CVG model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} -300 230 0 1 {name=l57 lab=VG}
C {lab_pin.sym} -300 290 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 260 0 0 {name=CVREP model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} -100 230 0 1 {name=l59 lab=VREP}
C {lab_pin.sym} -100 290 0 1 {name=l60 lab=VSS}
T {MKE: MK's source switch, on while EN is high; 30/0.5 costs the ceiling 1 to 4 mV;
L 0.5 because a 0.15 um switch leaks 0.1 uA at ff_hot through MK into MCG with EN low} 1100 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MKE L=0.5 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 -560 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1220 -530 0 1 {name=l63 lab=KS}
C {lab_pin.sym} 1220 -560 0 1 {name=l64 lab=VDD}
T {MPE, MNE: EN inverter, minimum size} 2100 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2180 -560 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 2220 -530 0 1 {name=l67 lab=ENB}
C {lab_pin.sym} 2220 -560 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l69 lab=ENB}
C {lab_pin.sym} 2180 -400 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 2220 -370 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 -400 0 1 {name=l72 lab=VSS}
T {MCG: VG to VDD until the bias is live (with EN low too), where MF1 and MF2 conduct: the macro wakes at
minimum gain; 1/0.5 is slow enough that VG settles from the tracker once it is released} 2100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MCG L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l74 lab=LIVE}
C {lab_pin.sym} 2220 -70 0 1 {name=l75 lab=VG}
C {lab_pin.sym} 2220 -100 0 1 {name=l76 lab=VDD}
T {MCS: GS to VDD while EN is low, a defined state behind the open MSE. GS is not pulled to VSS:
VREF sits at VDD with the bias off, so MB and MBS would draw 0.16 mA from VDD through MPD} 2100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MCS L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 2220 230 0 1 {name=l79 lab=GS}
C {lab_pin.sym} 2220 200 0 1 {name=l80 lab=VDD}
T {MSE, MDE: switches in series with MS and with MD's source, on once the bias is live: with VG at VDD
MS would tie it to VREP and MD would draw about 20 uA from VG into the replica; 10/0.15 lvt in MS's well,
under 200 ohm, so MD's few uA move VG by under 1 mV} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MSE L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l81 lab=VG}
C {lab_pin.sym} 180 600 0 0 {name=l82 lab=LIVE}
C {lab_pin.sym} 220 630 0 1 {name=l83 lab=MSD}
C {lab_pin.sym} 220 600 0 1 {name=l84 lab=VREP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MDE L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l85 lab=MDS}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=LIVE}
C {lab_pin.sym} 420 630 0 1 {name=l87 lab=VREP}
C {lab_pin.sym} 420 600 0 1 {name=l88 lab=VREP}
T {MLN, MLP, MLD, MLR, CLB, MLI1, MLI2: LIVE rises once MLN, a half copy of the release comparator's tail MTA
(2.5/4 from VBN, 3.2 to 5.6 uA running), outweighs MLP, three copies of MPS (1.5/8 from VBP, 0.9 to 1.7 uA):
a ratio of bias currents, 2.8 to 3.9 over supply, temperature and corners, so LIVE follows the bias, not VDD
or T. VBN lags VBP as the bias starts and the long tails come on last; CLB (0.2 pF, to VDD so that LIVEB
rides up with a supply ramp) then makes MLN's net current slew LIVEB for a further 50 to 70 ns, so LIVE rises
after the comparator (MTA and MTB against one MPS, 11 to 1) has pulled GS down and MS cannot drag VG toward
VREP. MLR (1/0.15, gate EN) resets LIVEB to VDD within 10 ns of EN falling, so a short EN-low pulse cannot
leave MSE closed while MCS lifts GS. MLD (0.42/8, gate on VBN) holds LIVEB at VDD while VBN is low with EN
high (a bias that has not started) and gives way to under 0.33 uA once VBN is up} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MLN L=4 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l89 lab=LIVEB}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 820 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MLP L=8 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 1020 630 0 1 {name=l95 lab=LIVEB}
C {lab_pin.sym} 1020 600 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MLI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=LIVEB}
C {lab_pin.sym} 1220 630 0 1 {name=l99 lab=LIVE}
C {lab_pin.sym} 1220 600 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MLI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l101 lab=LIVE}
C {lab_pin.sym} 1380 600 0 0 {name=l102 lab=LIVEB}
C {lab_pin.sym} 1420 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MLD L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1020 930 0 1 {name=l107 lab=LIVEB}
C {lab_pin.sym} 1020 900 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CLB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l109 lab=LIVEB}
C {lab_pin.sym} 1200 930 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MLR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 1420 930 0 1 {name=l113 lab=LIVEB}
C {lab_pin.sym} 1420 900 0 1 {name=l114 lab=VDD}
