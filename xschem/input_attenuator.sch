v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_attenuator: 17 dB L-pad between the pad RFIN and the core, engaged at the bottom of the control range or by the level sense (N1, N2, CEN); bypassed above it} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=RFA}
C {iopin.sym} -380 -420 0 0 {name=p3 lab=VCTL}
C {iopin.sym} -380 -400 0 0 {name=p4 lab=EN}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=CEN}
C {iopin.sym} -380 -360 0 0 {name=p6 lab=N1}
C {iopin.sym} -380 -340 0 0 {name=p7 lab=N2}
C {iopin.sym} -380 -320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p9 lab=VSS}
T {RA: series arm, 43.8 ohm (22 strips of 2 x 40 um, heads 6 % as in the core): with RB and MAP, 17 dB and 50 ohm at the pad} -300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -200 -150 0 0 {name=RA W=2 L=40 mult=22 model=res_generic_po spiceprefix=X}
C {lab_pin.sym} -200 -180 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} -200 -120 0 1 {name=l2 lab=RFA}
T {MAS: bypass of RA above the bottom of the range, gate at VDD; 225 um lvt: about 4 ohm in series at ss_hot, 0.6 dB of NF;
wider adds pad capacitance faster than it takes resistance off} -300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 40 0 0 {name=MAS L=0.15 W=225 nf=45 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l3 lab=RFIN}
C {lab_pin.sym} -220 40 0 0 {name=l4 lab=N2}
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=RFA}
C {lab_pin.sym} -180 40 0 1 {name=l6 lab=VSS}
T {MAP, RB: shunt arm, 5.5 ohm of poly (44 strips of 4 x 20 um) and MAP's 1.5 to 2 ohm; lvt for a low Ron at ss_cold} 100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=MAP L=0.15 W=300 nf=60 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l7 lab=RFA}
C {lab_pin.sym} 180 -150 0 0 {name=l8 lab=N1}
C {lab_pin.sym} 220 -120 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 220 -150 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 200 40 0 0 {name=RB W=4 L=20 mult=44 model=res_generic_po spiceprefix=X}
C {lab_pin.sym} 200 10 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 200 70 0 1 {name=l12 lab=VSS}
T {MC1, RC1, RL1: N1 falls from VDD as VCTL rises past Vth; RC1 12 kohm softens the step but leaves N1 at 0.19 V
at VCTL = VDD, under MAP's threshold at ff_hot (27.5 kohm left 0.39 V, and MAP conducting there)} 500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -150 0 0 {name=RL1 W=0.35 L=726 mult=1 model=res_generic_po spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l13 lab=VDDE1}
C {lab_pin.sym} 600 -120 0 1 {name=l14 lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MC1 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=VCTL}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 600 130 0 0 {name=RC1 W=0.35 L=87 mult=1 model=res_generic_po spiceprefix=X}
C {lab_pin.sym} 600 100 0 1 {name=l19 lab=S1B}
C {lab_pin.sym} 600 160 0 1 {name=l20 lab=VSS}
T {MCE: MC1's source switch, on while CEN is high; the level sense takes CEN low while it holds the pad in,
and with EN low, so MC1 neither fights its pull-up on N1 nor draws through RC1} 500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 350 0 0 {name=MCE L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l47 lab=S1}
C {lab_pin.sym} 580 350 0 0 {name=l48 lab=CEN}
C {lab_pin.sym} 620 380 0 1 {name=l49 lab=S1B}
C {lab_pin.sym} 620 350 0 1 {name=l50 lab=VSS}
T {MC2, RL2: N2 is N1 inverted, so MAS opens as MAP closes; 100 kohm loads keep each branch at 18 uA or less} 900 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 -150 0 0 {name=RL2 W=0.35 L=726 mult=1 model=res_generic_po spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 1 {name=l21 lab=VDDE2}
C {lab_pin.sym} 1000 -120 0 1 {name=l22 lab=N2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MC2 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=N2}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=N1}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l26 lab=VSS}
T {MPI, MNI: EN inverter; MEN1, MEN2: each load's own supply, off while EN is low (L 0.5 for low leakage), so N1
held at VDD and N2 at VSS draw nothing through RL1 and RL2; MZ1, MZ2: N1 to VDD and N2 to VSS while EN is low,
so the macro wakes with the pad engaged} 1300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 1420 -120 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} 1420 -150 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=ENB}
C {lab_pin.sym} 1380 0 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1420 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MEN1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1680 -150 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 1720 -120 0 1 {name=l37 lab=VDDE1}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=MEN2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1880 -150 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 1920 -120 0 1 {name=l53 lab=VDDE2}
C {lab_pin.sym} 1920 -150 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1720 -150 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MZ1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 1720 30 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 1720 0 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MZ2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l43 lab=N2}
C {lab_pin.sym} 1880 0 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 1920 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l46 lab=VSS}
