v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply_bypass: damped decoupling VDD-VSS, RBP in series with CBP} -220 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VSS}
T {RBP 7.2 Ohm, 30/4.5 um: 1.15 x sqrt(1nH/25pF), lowest peak (8.6 Ohm)} 260 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 100 0 0 {name=RBP W=30 L=4.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=m}
T {CBP 14 x 30x30 um = 25.5 pF: resonates with the 1 nH wire at 1.0 GHz} 660 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=14 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l3 lab=m}
C {lab_pin.sym} 600 130 0 0 {name=l4 lab=VSS}
