* bench-side forcing of MF1's and MF2's Vds (outside the product)
* Currents into MF1's and MF2's source nets f1 and f2 set the side of zero on which each
* device's Vds sits, nominally zero, where the kit's admittances are not continuous. 1 nA at f1
* moves MF1's Vds by 0.23 uV at maximum gain, which stage 2 carries to MF2 as 1.8 uV, so f2
* takes 50 nA for MF2's own side to win (2.7 to 6.2 uV there at tt). The deck sets iof1 and
* iof2 to +-1 nA and +-50 nA in turn. The extracted core names the nets xs1_f1 and xs2_f2, its
* schematic xs1.f1 and xs2.f2: each source drives one name and 1 ohm ties the other to it, a
* dangling node in either netlist (noiseless, as it carries no signal)
iof1 0 xdut.xcore.xs1_f1 dc 0
rof1 xdut.xcore.xs1_f1 xdut.xcore.xs1.f1 1 noisy=0
iof2 0 xdut.xcore.xs2_f2 dc 0
rof2 xdut.xcore.xs2_f2 xdut.xcore.xs2.f2 1 noisy=0
