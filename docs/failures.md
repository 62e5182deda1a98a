# Design failures

Each failure met while designing, with its cause and the fix. Runs are ngspice on the schematic.

1. **d2 sat 53 mV away from d1 with 1 ohm of RE1** (prototype, ss_cold).
   Cause: RE1's IR drop gives M1 a smaller Vgs than M2 at equal density, and at maximum gain that
   error appears across MF2 multiplied by gm2 times the d2 node resistance. In weak inversion MF2's
   conductance then depends on the offset. Fix: no RE1. The IIP3 budget does not need it, and
   the densities of M1 and M2 now match exactly (0.06 mV nominal).

2. **Tracker ceiling stuck 0.15 V below the supply and the pair's tail collapsed** (prototype,
   ss_cold). Cause: 5 kohm of degeneration in each pair source, with VREF at 0.81 V and lvt Vgs near
   0.7 V, left the tail sink below 0 V. Fix: one degeneration resistor between the two sources
   and a separate 25 uA tail on each side, so no DC current crosses it at balance.

3. **Gain fell by 30 dB in one control step.** Cause: with a 1:10 output mirror and a 5 kohm drain
   resistor, only the first 8% of the pair's output range moved VG before it reached the rail.
   Fix: a wide 1:2 mirror (weak inversion, so MPO still pulls within tens of mV of the rail), and
   later 1:1 with RD = 40 kohm. At tt the gain now falls from VCTL = 7/8 to 4/8 of the supply.

4. **IIP3 at maximum gain cannot be measured: IM3 grows 2 dB/dB** (twotone bench, every corner).
   Cause: the kit's nfet_01v8_lvt model is not smooth at Vds = 0. A lone 250 um triode device
   driven through 50 ohm gives a second harmonic that grows 1 dB/dB and IM3 that grows 2 dB/dB,
   at weak and at strong inversion (Vgs 0.45 and 1.2 V; `make triode-check`, run on 2026-12-22 in
   the kit's compatibility mode: second harmonic 0.86 and 1.14 dB/dB, IM3 2.16 and 2.00 dB/dB, where
   an analytic device gives 2 and 3). A DC sweep of the same device through Vds = 0 in 0.25 mV steps
   shows the term behind it: d2I/dVds2 jumps at Vds = 0, from -0.20 S/V just below to -0.51 S/V just
   above at Vgs 1.2 V (223.5 mS at Vds = 0), and from -0.010 to -0.0055 S/V at Vgs 0.45 V (0.3 mS),
   the same at 1 mV steps. I and dI/dVds are continuous there; the second derivative is not, which is
   a term in Vds abs(Vds).
   MF1 and MF2 sit at Vds = 0 by design, and at maximum gain they carry most of the swing.
   Three level pairs were recorded at maximum gain, tt (the first two while a provisional bias stood
   in for bias_cgm):
   - -45 / -35 dBm: IM3 slope 2.09, with 1.8 dB of compression at -35 dBm.
   - -55 / -45 dBm: slope 2.22.
   - -70 / -60 dBm: slope 2.02 at tt, with 2.12, 2.11 and 1.91 at ss_cold, ss_hot and ff_hot.

   The slope check refuses these, as it must. Minimum gain measures cleanly: slope 2.69 to 3.07,
   IIP3 -4.7 dBm at tt. Fix: none yet. The iip3_rise row stands pending as unmeasured.

5. **The bias sat at zero current in a DC operating point** (tracker bench, ff_hot). Cause: the
   beta multiplier has a zero-current DC solution, and the start-up injector acts only in
   transient. The operating point landed in the dead state once RD changed. Fix: the benches'
   board file gives a `.nodeset` on the bias core's diode node, and the sp and tracker post
   scripts refuse an operating point with d1 below 0.3 V.

6. **Two voltage sources in a loop** (startup and func benches). Cause: the board file carried the
   DC supply source while the start-up benches added a ramp on the same node, so the operating
   point was singular. Fix: each bench defines its own supply source.

7. **ngspice control-language traps in the benches.** `$k.raw` reads as a variable named
   `k.raw`, and `if $end eq max` evaluates `max` as a vector. Fix: `{$k}` in file names, and
   numeric loop indices (k = 8 is maximum gain, k = 0 minimum).

8. **S11 read +25 dB.** Cause: the sp post script took dB of S11 and then passed it to a function
   that takes dB again. Fix: pass the complex S11.

9. **The kit check ran the device model in a different mode from the benches.** Cause:
   `make triode-check` ran ngspice in a bare folder, without the kit's `ngbehavior=hsa`, which the
   sign-off runs set; the lone 250 um device then carried 2.4% less current at Vgs 1.2 V,
   Vds 10 mV (2.157 against 2.210 mA). Fix: the check writes the kit's settings into its run folder
   and stops unless ngspice reports the mode. The slopes moved by 0.03 dB/dB at most.

10. **The func bench read maximum gain while VG was still rising** (ss_cold). Cause: the windows
    (1.0 to 1.1 us and 1.3 to 1.4 us) were placed from the settling seen at tt; at ss_cold VG moved
    33.5 mV within the maximum-gain window and 20.7 mV within the minimum-gain one, so the bench
    printed 23.6 dB of gain where the settled macro gives 20.1 dB. Fix: VCTL steps at 2.5 us, the
    windows are 2.39 to 2.49 us and 3.3 to 3.4 us, and the post script refuses a window in which
    the one-period mean of VG moves more than 0.3 mV; it prints VG's settling times.

11. **The supply bypass was damped for one wire** (hand, then the stab bench). Cause: RBP = 7.2 ohm
    was 1.15 sqrt(L / CBP) for the 1 nH VDD wire alone, but the supply current returns through the
    ground wire too, so the loop is 2 nH: the on-chip supply impedance peaked at 12.9 ohm (tt) and
    14.4 ohm (ff_hot) near 770 MHz. The drawn 30 x 4.5 um strip would also have carried 32 % of its
    resistance in contact heads that the model leaves out. Fix: CBP 20 units (36.4 pF) and RBP
    8.6 ohm in four 84 x 60 um strips (heads 1.5 to 4.5 % of RBP); the peak is 9.6 to 10.5 ohm over
    the corners, printed by the stab bench.

The bias generator met three more on its way, each fixed before it landed. The core mirror first
fed VBP directly and had no headroom at ss_cold, so an output branch with no source resistor now
drives VBP. The core was first at L = 0.5 um and tracked gm x R to only 7%, so it is now at 2 um
and tracks to 3%. The VREF divider sat 0.8% high from its switch's resistance, so RV2 was
shortened.
