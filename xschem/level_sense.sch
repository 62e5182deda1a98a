v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_sense: the input level ahead of the pad against a threshold with hysteresis; engages the pad within tens of ns, releases it about 1 us after the level falls; held tripped while EN is low} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=N1}
C {iopin.sym} -380 -420 0 0 {name=p3 lab=N2}
C {iopin.sym} -380 -400 0 0 {name=p4 lab=CEN}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=EN}
C {iopin.sym} -380 -360 0 0 {name=p6 lab=VBN}
C {iopin.sym} -380 -340 0 0 {name=p7 lab=VBP}
C {iopin.sym} -380 -320 0 0 {name=p8 lab=VREP}
C {iopin.sym} -380 -300 0 0 {name=p9 lab=VDD}
C {iopin.sym} -380 -280 0 0 {name=p10 lab=VSS}
T {CT, RB1: 50 fF tap ahead of the pad; SN, biased at VREP through 100 kohm, carries about
0.65 of RFIN into the preamplifier's gate (about 25 fF with its Miller part) and adds about 17 fF to the pad node} -300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=CT model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} -200 -70 0 1 {name=l2 lab=SN}
C {sky130_fd_pr/res_generic_po.sym} -50 -100 0 0 {name=RB1 W=0.35 L=726 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -50 -130 0 1 {name=l3 lab=VREP}
C {lab_pin.sym} -50 -70 0 1 {name=l4 lab=SN}
T {MP0, RLP: preamplifier, M1's 2.5 um fingers at VREP, so it runs at M1's 15 uA/um and gm x RL tracks
over corners; CC, RB2 couple it to the pair at VREP, so the pair's threshold is 4 to 5 times its own
offset larger than at SN, and the preamplifier's offset does not reach it} 200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MP0 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=SN}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 450 -100 0 0 {name=RLP W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 450 -70 0 1 {name=l10 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 600 -70 0 1 {name=l12 lab=SNP}
C {sky130_fd_pr/res_generic_po.sym} 300 100 0 0 {name=RB2 W=0.35 L=726 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 1 {name=l13 lab=VREP}
C {lab_pin.sym} 300 130 0 1 {name=l14 lab=SNP}
T {RS1 to RS3: thresholds as fractions of VREP, the pair's common mode, past the preamplifier: trip 15.4 %,
release 8.0 % (5.7 dB lower; RFIN falls up to 2.2 dB more with the pad in); MSB opens the string with EN low} 700 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 -100 0 0 {name=RS1 W=0.35 L=56.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 1 {name=l15 lab=VREP}
C {lab_pin.sym} 800 -70 0 1 {name=l16 lab=TR}
C {sky130_fd_pr/res_generic_po.sym} 950 -100 0 0 {name=RS2 W=0.35 L=53.0 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 -130 0 1 {name=l17 lab=TR}
C {lab_pin.sym} 950 -70 0 1 {name=l18 lab=TT}
C {sky130_fd_pr/res_generic_po.sym} 1100 -100 0 0 {name=RS3 W=0.35 L=601.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -130 0 1 {name=l19 lab=TT}
C {lab_pin.sym} 1100 -70 0 1 {name=l20 lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MSB L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=SB}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
T {MTT, MTR: trip tap while released, release tap while tripped; RB3 and CG3 keep G3 quiet,
RB3 equal to RB1 so the gates sit at their taps exactly} 1200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=MTT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l25 lab=TT}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 lab=CEN}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=G3S}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -100 0 0 {name=MTR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -130 0 1 {name=l29 lab=TR}
C {lab_pin.sym} 1430 -100 0 0 {name=l30 lab=TRIP}
C {lab_pin.sym} 1470 -70 0 1 {name=l31 lab=G3S}
C {lab_pin.sym} 1470 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1600 -100 0 0 {name=RB3 W=0.35 L=726 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l33 lab=G3S}
C {lab_pin.sym} 1600 -70 0 1 {name=l34 lab=G3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CG3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l35 lab=G3}
C {lab_pin.sym} 1300 130 0 1 {name=l36 lab=VSS}
T {MPB, MTD: three VBP units into the tails' diode, 225 uA a stage; MTL1 to MTL3 copy it} 1700 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPB1 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1820 -70 0 1 {name=l39 lab=TD}
C {lab_pin.sym} 1820 -100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -100 0 0 {name=MPB2 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1930 -100 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1970 -70 0 1 {name=l43 lab=TD}
C {lab_pin.sym} 1970 -100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MPB3 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 2120 -70 0 1 {name=l47 lab=TD}
C {lab_pin.sym} 2120 -100 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 0 {name=MTD L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l49 lab=TD}
C {lab_pin.sym} 1780 100 0 0 {name=l50 lab=TD}
C {lab_pin.sym} 1820 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 100 0 0 {name=MTL1 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 70 0 1 {name=l53 lab=TL1}
C {lab_pin.sym} 1930 100 0 0 {name=l54 lab=TD}
C {lab_pin.sym} 1970 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1970 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MTL2 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l57 lab=TL2}
C {lab_pin.sym} 2080 100 0 0 {name=l58 lab=TD}
C {lab_pin.sym} 2120 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MTL3 L=0.5 W=15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l61 lab=TL3}
C {lab_pin.sym} 1780 300 0 0 {name=l62 lab=TD}
C {lab_pin.sym} 1820 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l64 lab=VSS}
T {MA1, MA3: input pair, SNP against G3 = VREP less the threshold, so DA reaches the midpoint only when
the amplified tone's peak crosses the threshold; M1's 2.5 um fingers at its 15 uA/um, so gm x RL tracks over corners} -300 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 600 0 0 {name=MA1 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l65 lab=DA}
C {lab_pin.sym} -220 600 0 0 {name=l66 lab=SNP}
C {lab_pin.sym} -180 630 0 1 {name=l67 lab=TL1}
C {lab_pin.sym} -180 600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 600 0 0 {name=MA3 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -30 570 0 1 {name=l69 lab=DR}
C {lab_pin.sym} -70 600 0 0 {name=l70 lab=G3}
C {lab_pin.sym} -30 630 0 1 {name=l71 lab=TL1}
C {lab_pin.sym} -30 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 100 600 0 0 {name=RLA1 W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 100 630 0 1 {name=l74 lab=DA}
C {sky130_fd_pr/res_generic_po.sym} -200 800 0 0 {name=RLA3 W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 770 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} -200 830 0 1 {name=l76 lab=DR}
T {MB1, MB3, MC1, MC3: two more stages of the same, 4 kohm loads (poles near 2.7 GHz);
the third limits, so the comparison is by sign, not by gain} 200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MB1 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=DB}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=DR}
C {lab_pin.sym} 320 630 0 1 {name=l79 lab=TL2}
C {lab_pin.sym} 320 600 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 600 0 0 {name=MB3 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l81 lab=DBR}
C {lab_pin.sym} 430 600 0 0 {name=l82 lab=DA}
C {lab_pin.sym} 470 630 0 1 {name=l83 lab=TL2}
C {lab_pin.sym} 470 600 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 600 600 0 0 {name=RLB1 W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 600 630 0 1 {name=l86 lab=DB}
C {sky130_fd_pr/res_generic_po.sym} 300 800 0 0 {name=RLB3 W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 300 830 0 1 {name=l88 lab=DBR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 800 0 0 {name=MC1 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 770 0 1 {name=l89 lab=DC}
C {lab_pin.sym} 430 800 0 0 {name=l90 lab=DBR}
C {lab_pin.sym} 470 830 0 1 {name=l91 lab=TL3}
C {lab_pin.sym} 470 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MC3 L=0.15 W=7.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l93 lab=DCR}
C {lab_pin.sym} 580 800 0 0 {name=l94 lab=DB}
C {lab_pin.sym} 620 830 0 1 {name=l95 lab=TL3}
C {lab_pin.sym} 620 800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 300 1000 0 0 {name=RLC1 W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 300 1030 0 1 {name=l98 lab=DC}
C {sky130_fd_pr/res_generic_po.sym} 450 1000 0 0 {name=RLC3 W=1 L=83 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 970 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 450 1030 0 1 {name=l100 lab=DCR}
T {RM1, RM3, CCM: the last stage's midpoint, which its tail fixes whatever the input; 50 kohm
each into 200 fF filters the tone} 700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 800 600 0 0 {name=RM1 W=0.35 L=363 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l101 lab=DC}
C {lab_pin.sym} 800 630 0 1 {name=l102 lab=CM}
C {sky130_fd_pr/res_generic_po.sym} 950 600 0 0 {name=RM3 W=0.35 L=363 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 570 0 1 {name=l103 lab=DCR}
C {lab_pin.sym} 950 630 0 1 {name=l104 lab=CM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l105 lab=CM}
C {lab_pin.sym} 1100 630 0 1 {name=l106 lab=VSS}
T {MHP, MK1, CH: peak of DC held on 200 fF, a sub-uA sink lets it fall in about 100 ns;
MHR, MK2, CR: the midpoint through an equal follower; MFS cuts both with EN low, MKC1 and MKC2
start them from VSS at wake-up} 1200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MFS L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 1320 630 0 1 {name=l109 lab=DF}
C {lab_pin.sym} 1320 600 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 600 0 0 {name=MHP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 570 0 1 {name=l111 lab=DF}
C {lab_pin.sym} 1430 600 0 0 {name=l112 lab=DC}
C {lab_pin.sym} 1470 630 0 1 {name=l113 lab=PK}
C {lab_pin.sym} 1470 600 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MHR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l115 lab=DF}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=CM}
C {lab_pin.sym} 1620 630 0 1 {name=l117 lab=PR}
C {lab_pin.sym} 1620 600 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l119 lab=PK}
C {lab_pin.sym} 1300 830 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 800 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 770 0 1 {name=l121 lab=PR}
C {lab_pin.sym} 1450 830 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MK1 L=16 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l123 lab=PK}
C {lab_pin.sym} 1580 800 0 0 {name=l124 lab=VBN}
C {lab_pin.sym} 1620 830 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MK2 L=16 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l127 lab=PR}
C {lab_pin.sym} 1280 1000 0 0 {name=l128 lab=VBN}
C {lab_pin.sym} 1320 1030 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1000 0 0 {name=MKC1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 970 0 1 {name=l131 lab=PK}
C {lab_pin.sym} 1430 1000 0 0 {name=l132 lab=ENB}
C {lab_pin.sym} 1470 1030 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1470 1000 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MKC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l135 lab=PR}
C {lab_pin.sym} 1580 1000 0 0 {name=l136 lab=ENB}
C {lab_pin.sym} 1620 1030 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l138 lab=VSS}
T {MQ1 to MQ4: comparator, lvt PMOS inputs for PK and PR at 0.43 to 0.9 V; MQ5, MQ6 square
its output into ABOVE, high while the held peak stands over the midpoint} 1700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MQT L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l140 lab=VBP}
C {lab_pin.sym} 1820 630 0 1 {name=l141 lab=QT}
C {lab_pin.sym} 1820 600 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 600 0 0 {name=MQ1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 570 0 1 {name=l143 lab=QT}
C {lab_pin.sym} 1930 600 0 0 {name=l144 lab=PK}
C {lab_pin.sym} 1970 630 0 1 {name=l145 lab=CO}
C {lab_pin.sym} 1970 600 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MQ2 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l147 lab=QT}
C {lab_pin.sym} 2080 600 0 0 {name=l148 lab=PR}
C {lab_pin.sym} 2120 630 0 1 {name=l149 lab=QD}
C {lab_pin.sym} 2120 600 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MQ3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l151 lab=QD}
C {lab_pin.sym} 1780 800 0 0 {name=l152 lab=QD}
C {lab_pin.sym} 1820 830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 800 0 0 {name=MQ4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 770 0 1 {name=l155 lab=CO}
C {lab_pin.sym} 1930 800 0 0 {name=l156 lab=QD}
C {lab_pin.sym} 1970 830 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1970 800 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MQ5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l159 lab=ABOVE}
C {lab_pin.sym} 2080 800 0 0 {name=l160 lab=CO}
C {lab_pin.sym} 2120 830 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MQ6 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l164 lab=VBP}
C {lab_pin.sym} 1820 1030 0 1 {name=l165 lab=ABOVE}
C {lab_pin.sym} 1820 1000 0 1 {name=l166 lab=VDD}
T {MTK, MTI, CTM: release timer; ABOVE empties CTM at once, MTI (0.3 uA) refills 580 fF in 0.9 to 2 us,
so a two-tone envelope's nulls 100 ns apart never release the pad; MTE holds it empty (tripped)
with EN low, so the macro wakes with the pad in} -300 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1300 0 0 {name=MTK L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l167 lab=TMR}
C {lab_pin.sym} -220 1300 0 0 {name=l168 lab=ABOVE}
C {lab_pin.sym} -180 1330 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} -180 1300 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -50 1300 0 0 {name=MTI L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 1270 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} -70 1300 0 0 {name=l172 lab=VBP}
C {lab_pin.sym} -30 1330 0 1 {name=l173 lab=TMR}
C {lab_pin.sym} -30 1300 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=CTM model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=l175 lab=TMR}
C {lab_pin.sym} 100 1330 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 1500 0 0 {name=MTE L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1470 0 1 {name=l177 lab=TMR}
C {lab_pin.sym} -220 1500 0 0 {name=l178 lab=ENB}
C {lab_pin.sym} -180 1530 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} -180 1500 0 1 {name=l180 lab=VSS}
T {MI1 to MI4: TRIP = not TMR, CEN = not TRIP; CEN also enables the attenuator's control stage} 200 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l182 lab=TMR}
C {lab_pin.sym} 320 1330 0 1 {name=l183 lab=TRIP}
C {lab_pin.sym} 320 1300 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 1300 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1270 0 1 {name=l185 lab=TRIP}
C {lab_pin.sym} 430 1300 0 0 {name=l186 lab=TMR}
C {lab_pin.sym} 470 1330 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 470 1300 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l190 lab=TRIP}
C {lab_pin.sym} 620 1330 0 1 {name=l191 lab=CEN}
C {lab_pin.sym} 620 1300 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MI4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l193 lab=CEN}
C {lab_pin.sym} 280 1500 0 0 {name=l194 lab=TRIP}
C {lab_pin.sym} 320 1530 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l196 lab=VSS}
T {MO1, MO2: drive the pad's switch gates directly, N1 to VDD and N2 to VSS within a few ns;
small, since every fF on N2 loads MAS's bootstrapped gate} 700 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 780 1300 0 0 {name=l198 lab=CEN}
C {lab_pin.sym} 820 1330 0 1 {name=l199 lab=N1}
C {lab_pin.sym} 820 1300 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 1300 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 1270 0 1 {name=l201 lab=N2}
C {lab_pin.sym} 930 1300 0 0 {name=l202 lab=TRIP}
C {lab_pin.sym} 970 1330 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 970 1300 0 1 {name=l204 lab=VSS}
T {MPE, MNE: EN inverter, minimum size} 1200 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1280 1300 0 0 {name=l206 lab=EN}
C {lab_pin.sym} 1320 1330 0 1 {name=l207 lab=ENB}
C {lab_pin.sym} 1320 1300 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1300 0 0 {name=MNE L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 1270 0 1 {name=l209 lab=ENB}
C {lab_pin.sym} 1430 1300 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 1470 1330 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1470 1300 0 1 {name=l212 lab=VSS}
