v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm: constant-gm beta multiplier (lvt 1:4, RB), VBP for 75 uA pfet units, VBN for 25 uA nfet units, VREF = 0.7 VDD, EN high = on} -220 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=EN}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VBP}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VBN}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=VREF}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
T {core 1x: 10 fingers 4/2 um, 26 uA, moderate inv.; L=2 keeps gm*RB within 3 % over corners} 260 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN1 L=2 W=40 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {core 4x (K=4): 40 fingers 4/2 um; dVgs across RB sets gm = 1/RB} 660 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN2 L=2 W=160 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 620 130 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 620 100 0 0 {name=l8 lab=VSS}
T {RB 2.38 kOhm, 96/2 um: sets 75 uA per unit at tt; W=2 for matching} 1060 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 100 0 0 {name=RB W=2 L=96 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 1000 130 0 0 {name=l10 lab=VSS}
T {core mirror 40/2 (4 fingers): L=2 for supply rejection, Vsg 1.2 V} 1460 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MP1 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 1380 100 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1420 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1420 100 0 0 {name=l14 lab=VDD}
T {core mirror diode, same as MP1} 1860 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MP2 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 1780 100 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1820 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1820 100 0 0 {name=l18 lab=VDD}
T {3x MN1 (30 fingers): 75 uA into MP3; Vdsat 0.07 V fits VBP 0.18 V at ss_cold} 260 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 350 0 0 {name=MN3 L=2 W=120 nf=30 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 180 350 0 0 {name=l20 lab=n1}
C {lab_pin.sym} 220 380 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l22 lab=VSS}
T {VBP diode: one 5/0.5 unit, the macro's current-source unit} 660 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MP3 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 380 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 580 350 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 620 320 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 350 0 0 {name=l26 lab=VDD}
T {VBN feed: copy of MP1, 25 uA into MN4} 1060 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MP4 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 380 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 980 350 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 1020 320 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1020 350 0 0 {name=l30 lab=VDD}
T {VBN diode: one 5/1 sink unit} 1460 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MN4 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 1380 350 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 1420 380 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1420 350 0 0 {name=l34 lab=VSS}
T {EN inverter, minimum size} 1860 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 350 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 380 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1780 350 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1820 320 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1820 350 0 0 {name=l38 lab=VDD}
T {EN inverter, minimum size} 260 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 180 600 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 220 630 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l42 lab=VSS}
T {EN low: VBP to VDD; turns 185 loads off in 12 ns} 660 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPS1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 580 600 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l46 lab=VDD}
T {EN low: core mirror gate to VDD} 1060 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 980 600 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 1020 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=VDD}
T {EN low: VBN to VSS} 1460 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 1380 600 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 1420 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l54 lab=VSS}
T {EN low: MN1 gate to VSS, core stopped} 1860 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l55 lab=n1}
C {lab_pin.sym} 1780 600 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} 1820 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l58 lab=VSS}
T {start-up sense 1/0.5: pulls X to VDD once pg falls} 260 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=MPU1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 880 0 0 {name=l59 lab=X}
C {lab_pin.sym} 180 850 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 220 820 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 220 850 0 0 {name=l62 lab=VDD}
T {start-up reset: X to VSS while EN is low} 660 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MNU1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l63 lab=X}
C {lab_pin.sym} 580 850 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 620 880 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 620 850 0 0 {name=l66 lab=VSS}
T {start-up enable: open while EN is low} 1060 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 880 0 0 {name=l67 lab=su}
C {lab_pin.sym} 980 850 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 1020 820 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 850 0 0 {name=l70 lab=VDD}
T {start-up injector into MN1 gate while X is low; 1/1 limits the kick to 20 uA} 1460 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 850 0 0 {name=MPU3 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 880 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 1380 850 0 0 {name=l72 lab=X}
C {lab_pin.sym} 1420 820 0 0 {name=l73 lab=su}
C {lab_pin.sym} 1420 850 0 0 {name=l74 lab=VDD}
T {holds X low while VDD ramps from 0 (0.2 pF)} 1860 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 850 0 0 {name=CU model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 820 0 0 {name=l75 lab=X}
C {lab_pin.sym} 1800 880 0 0 {name=l76 lab=VSS}
T {VREF upper: 17.4 kOhm, 162/0.5 um; VREF = 0.7 VDD sets the tracker pair near the top of VCTL; 31 uA at tt} 260 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 1100 0 0 {name=RV1 W=0.5 L=162 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1070 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 200 1130 0 0 {name=l78 lab=VREF}
T {VREF lower: 375 um, 3 um short for the MNV Ron} 660 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 1100 0 0 {name=RV2 W=0.5 L=375 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 600 1130 0 0 {name=l80 lab=rv}
T {EN low: divider off; Ron 0.33 kOhm, trimmed out in RV2} 1060 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MNV L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l81 lab=rv}
C {lab_pin.sym} 980 1100 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1020 1130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 1100 0 0 {name=l84 lab=VSS}
T {VBP bypass to VDD: 2 x 30x30 um, 3.6 pF} 1460 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l85 lab=VBP}
C {lab_pin.sym} 1400 1130 0 0 {name=l86 lab=VDD}
T {VBN bypass to VSS: 2 x 30x30 um, 3.6 pF} 1860 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CBN model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l87 lab=VBN}
C {lab_pin.sym} 1800 1130 0 0 {name=l88 lab=VSS}
