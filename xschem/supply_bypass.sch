v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply_bypass: damped decoupling VDD-VSS, RBP in series with CBP} -220 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VSS}
T {RBP 8.6 Ohm, 4 strips of 84/60 um: 1.16 x sqrt(2nH/36pF), the lowest peak on the 2 nH supply loop (9.8 Ohm); 60 um strips keep the contact heads to 3 to 5 % of RBP} 260 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 100 0 0 {name=RBP W=84 L=60 model=res_generic_po spiceprefix=X mult=4}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=m}
T {CBP 20 x 30x30 um = 36.4 pF: sqrt(L/C) 7.4 Ohm on the 2 nH loop (VDD and ground wires); 14 units left a 12 Ohm peak at best} 660 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l3 lab=m}
C {lab_pin.sym} 600 130 0 0 {name=l4 lab=VSS}
