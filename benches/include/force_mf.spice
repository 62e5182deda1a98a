* bench-side forcing of MF1's and MF2's Vds (outside the product)
* Currents into MF1's and MF2's source nets f1 and f2 set the side of zero on which each
* device's Vds sits, nominally zero, where the kit's admittances are not continuous. Each
* stage's forcing reaches the other device through stage 2's DC gain, with weights that move
* with the control point and the corner (at maximum gain, 1 nA into f1 moves MF1's Vds by about
* 0.24 uV and MF2's by about 2 uV; 1 nA into f2 moves MF2's by about 0.1 uV and MF1's hardly at
* all), so a deck calibrates the currents at each control point instead of fixing them: an
* operating point with both sources at zero (Vds0 of both), one with 1 nA into f1 alone and one
* with 1 nA into f2 alone give the 2 x 2 sensitivity of the two Vds to the two currents, and
* its inverse gives the currents that put each device 2 uV from zero on the side that the case
* names, Vds0 included. A device already 4 uV or more from zero with both sources off has an
* offset of its own (mismatch, up to 13 mV at MF2): its cases are taken 2 uV either way about
* that offset, still 2 uV or more from zero on its side, and the forcing does not cross it.
* A current above 10 uA is refused: the deck stops with a message. Each case's operating point
* carries the currents used, force_i1 and force_i2 (amperes).
* The operating points converge to reltol 1e-9: at ngspice's default of 1e-3 Newton stops with
* errors of tenths of a microvolt in Vds and up to hundreds at d2, and the forced Vds are noise.
* The extracted core names the nets xs1_f1, xs2_f2 and xs2_d2, its schematic xs1.f1, xs2.f2 and
* xs2.d2: each source drives the extracted name and 1 ohm ties the schematic's to it, a
* dangling node in either netlist (noiseless, as it carries no signal). In the schematic the
* source's own node then sits 1 ohm times the current above f, which tells a deck the naming.
iof1 0 xdut.xcore.xs1_f1 dc 0
rof1 xdut.xcore.xs1_f1 xdut.xcore.xs1.f1 1 noisy=0
iof2 0 xdut.xcore.xs2_f2 dc 0
rof2 xdut.xcore.xs2_f2 xdut.xcore.xs2.f2 1 noisy=0
