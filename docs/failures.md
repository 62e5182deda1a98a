# Design failures

Each failure met while designing, with its cause and the fix. Runs are ngspice, on the schematic
unless an entry says the extracted core.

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

   The slope check refuses these, as it must. Minimum gain measured cleanly: slope 2.69 to 3.07,
   IIP3 -4.7 dBm at tt. Fix: the maximum-gain feedback moved off MF (entry 12). With MF off at
   maximum gain, the -40 / -30 dBm pair gives IM3 slopes of 2.78 to 3.30 at every corner.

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

12. **Maximum gain rested on feedback devices in weak inversion** (design review of the first cut,
    V1; twotone bench). Cause: at maximum gain the floor current put MF1 and MF2 at Vgs 0.568 V
    against Vth 0.579 V, where tens of mV of swing at d2 move their conductance by tens of percent:
    input 1 dB compression near -39 dBm at tt, and the kit's Vds abs(Vds) term on top. Fix: a
    res_generic_po resistor across each feedback device, RP1 = a RP2, with MF off at maximum gain
    (the tracker holds VG at VREP) and turning on as the gain falls. Input compression at maximum
    gain is now -23.6 dBm at tt on the extracted core.

13. **Noise figure 0.11 dB from its row at ss_hot** (design review of the first cut, V2). Cause:
    6 mA in M1 and 260 ohm of maximum-gain Rf2 left M1, MP1 and Rf1 with 2.9 of noise factor at
    105 C. Fix: stage 1 at 7.5 mA (M1 now the same device as M2), RP2 420 ohm (entry 14), so Rf1 is
    323 ohm at maximum gain; NF at ss_hot is 4.55 dB on the extracted core.

14. **The IIP3 rise fell short once the maximum-gain feedback was linear** (twotone bench, ss_hot).
    Cause, as first read: with MF off the maximum-gain IIP3 is the output stage's, and the
    minimum-gain IIP3 was taken to be M1's, whose gate sees the whole matched input at every
    setting, with MF at Vds = 0 on top. That reading was wrong at the minimum-gain end. The node
    fundamentals at minimum gain (*Strong signals at minimum gain* in the design notes) show stage 2
    losing 3.3 dB of its small-signal gain at -10 dBm at ss_hot while stage 1 loses 0.9 dB, so
    stage 2, near its null, dominates the minimum-gain distortion. The maximum-gain OIP3 is not one
    figure either: it moves from 5.5 dBm (ss_cold) to 12.0 dBm (ff_hot). The first three attempts
    all moved RP2, at the maximum-gain end, on the extracted core with -40 / -30 dBm pairs:
    - RP2 240 ohm: rise 5.41 (tt), 4.87 (ss_cold), 3.41 (ss_hot), 6.01 dB (ff_hot).
    - RP2 420 ohm: 7.87, 7.18, 4.73 and 7.77 dB; the schematic gave 6.42 dB at ss_hot.
    - RP2 480 and 540 ohm at ss_hot: 4.93 and 5.05 dB, with S11 at maximum gain -10.3 and -9.8 dB.

    Three attempts at the minimum-gain end followed, each a different mechanism, each in a scratch
    copy of the twotone bench's ss_hot run folder on the extracted core (2026-12-23), the first two
    with the input attenuator bypassed by a short and -40 / -30 dBm at both ends; the same copy with
    nothing changed gives 4.65 dB (IIP3 -12.58 and -7.93 dBm):
    - Stage 2 further from its null: RS2 doubled to 44 ohm (22 strips in place of 44) with RS1
      by the law (90 to 102 ohm). Rise 5.69 dB (-13.09 and -7.40 dBm); the minimum gain rises 5.4 dB.
    - More current in stage 2: M2 and MP2 4/3 as wide (667 and 665 um, 10 mA at the same density,
      2.5 mA more, 33.6 mW at tt by hand). The maximum-gain pair's IM3 slope is 3.53, so the slope
      check refuses the pair; from the -40 dBm level alone the IIP3 are -11.69 and -6.77 dBm, a rise
      of 4.92 dB.
    - Less swing in both stages at minimum gain: the input attenuator (*Strong signals at minimum
      gain*), a 17 dB pad engaged at the bottom of the control range. The minimum-gain IIP3 rises by
      about the pad's loss and the row is met at every corner (21.26 dB at ss_hot in the sign-off
      run). This is the design.

    The contributor table at ss_hot is in the design notes (*Distortion by device*).

15. **The tracker floor could not both keep MF off and let VG settle** (tracker design). Cause: a
    floor of 0.1 to 0.2 uA, small enough to keep MF off, left MD's 1/gm near 350 kohm against CVG,
    a 2 us time constant; a 10 uA floor routed through a hold device shifted VREP by up to 5 mV and
    did not trip the comparator at the hot corners. Fix: no floor; MS holds VG at VREP at maximum
    gain, and a small comparator (MBS, MPS) opens it once the pair steers about 1 uA. VG settles
    within 0.3 mV in 0.25 to 0.40 us after EN.

16. **The control law had a flat stretch and then a cliff, and its start moved 0.4 V with
    temperature** (sp bench). Cause: with MD's gate on VG and RD in its drain, RD only lifted VG
    once MD left saturation; and the pair's release point carried its tail current times RDEG
    plus a Vgs difference that grows with temperature, so at ss_hot and ff_hot VG was already
    released at VCTL = VDD. Fix: MD diode-connected at its drain with RD between MD and VG, VREF
    at 0.7 VDD, and MA at a lower current density than MB. With RP2 at 420 ohm the top of the law
    steepened to 30.2 dB/V at tt; RDEG went from 90 to 99 kohm, and the steepest slope is 28.0 dB/V.
    MK, gated by VCTL, holds the ceiling; at 5/2 um it left 0.099 to 0.105 V at ff_hot, so it is
    10/2 um.

17. **The feedback resistors carried 2 um of poly between body and contacts** (layout). Cause: the
    kit's res_generic_po generator keeps 1.985 um from a strip's body to its contact row, poly that
    neither the extraction nor LVS sees: up to 37 ohm per strip end, 8 to 13 % of a 39 um strip.
    Fix: the drawing passes res_to_endcont 0.3 um, which both DRC decks accept.

18. **d1 shorted to d2 when the core was drawn at the new sizes** (LVS). Cause: RS2 grew to 44
    strips and pushed RP2 past the d2 route, so RP2's m1 bar to that route crossed RS2's bottom
    contact bar (d1). Fix: the d2 route sits right of RS2 and RP2 whatever their widths.

19. **Drawing slips met on the way, each caught by DRC or LVS.** Strips drawn 2 um wide where 2.5
    was meant, from Tcl's integer division (LVS); via1 without its m1 overlap on the generator's
    0.23 um columns, 4,760 via.5a errors (Magic DRC); notches at the MF dummies' tie bars
    (met1.1); via2 hanging off the MF strap ends once the PMOS band grew (via2.4a). Each was mended
    in the drawing script.

20. **The sp bench was voided on the extracted core** (sign-off). Cause: the probe xdut.xs2.d2
    does not exist there; the extraction names the net xs2_d2. Fix: the benches probe d2 by either
    name and refuse a run in which not exactly one of the two exists.

21. **The extracted core made the transient benches take 20 minutes a corner** (twotone bench,
    ff_hot). Cause: Magic's netlist holds every finger and strip as a device, 826 in all. Fix:
    tools/merge_fingers.py joins each device's fingers into one multi-finger device (summed W,
    junction areas and perimeters, nf) and each resistor's strips into one instance (m and mult),
    keeping every capacitor: 27 devices, and the twotone bench takes about a minute. At tt the
    merged netlist gives S21 0.04 dB and S11 0.02 dB from Magic's own.

22. **Some two-tone records failed to start, "timestep too small" at the supply wire** (twotone
    bench on the extracted core). Cause: each level was set with alterparam and reset, which
    recomputed the operating point before every record. Fix: the amplitudes are set with alter on
    the sources, and one operating point serves every record.

23. **Design decks outside the sign-off gave other operating points** (tracker and gain-stage
    sizing). Cause: the sign-off runs ngspice with the kit's compatibility mode (ngbehavior=hsa)
    in its .spiceinit; bare decks without it put d1 14 mV away and S21 0.23 dB off. Fix: the design
    decks set the same mode, and every size found before that was checked again in the sign-off
    benches. One comparison in entry 14 (degeneration of both stages) comes from before the fix and
    is marked there as a trend only.

24. **The model's first block simulation left its gain 0.6 dB low at maximum gain** (model bench,
    tt). Cause: the core was simulated alone, with VG, VREP, VBP and VDD from ideal sources, so the
    loads' coupling through the supply and the bias nodes (0.3 mS between d1 and d2, 1.1 mS more at
    each drain) was missing from the fitted network. Fix: block 2 measures the core in place in
    the macro, with its tracker, bias and bypass, and VCTL sets VG; the real part of the d1-d2
    branch became a model parameter (gd12). S21 then agreed within 0.29 dB at maximum gain.

25. **The model's feedback-branch capacitances came out erratic** (model bench, tt). Cause: the
    impedance matrix was written with wrdata, nine digits, and its inverse loses the small
    capacitive parts beside 0.1 to 0.3 S branches. Fix: the block writes binary raw files (full
    double precision). The capacitance of RP || MF at 1 GHz still wanders by tens of fF where MF
    turns on; it is carried as a quadratic in VG - VREP that is exact at maximum gain, where it
    matters, and the bench prints the largest miss (capacitance_fit_max_ff).

26. **Every transient of the model stopped at its first step, "timestep too small"** (model
    bench, two-tone deck). Cause: the model wrote its transcapacitances as cm1 * ddt(v1), with v1
    a variable copy of V(g1), and VG's settling as tau(V) * ddt(V); OpenVAF compiled both, and
    ngspice 45 could not converge with them at reltol below 1e-3. Fix: every capacitance is a charge,
    ddt(c * V(...)), and VG's node is a fixed 1 nF charged through a conductance of 1 nF / tau.

27. **A supply pin in the model's network made the middle of the control range worse** (model
    bench, tt; not kept). With VDD as an eighth port of block 2 (fed through a 1 H choke) the ends
    of the control range agreed within 0.17 dB, but the middle missed by 0.77 dB (against 0.49 dB
    without it) and the model's two-tone transient failed to start again; the cause was not found
    in the time given to it. Fix: reverted to the seven-node network. What is left at maximum gain
    (0.29 dB at tt) is taken to be the board's ground wire, shared by the input loop and the
    supply loop, which a model with no AC supply pin cannot hold: embedded by hand (numpy) with an
    ideal ground and no wires, the measured network and the model's own network give S21 within
    0.01 dB of each other at maximum gain; the model was not simulated in ngspice on such a board.

28. **The first fits refused good data** (model bench). Cause: the bound check took a parameter
    that may rest at zero (the release width, MF's mobility term) as lying at its bound, after
    those bounds had been widened to minus 1e9, which made every value look like a bound. Fix: such
    parameters are named, and only they may rest at their lower bound.

29. **EN low left 95.6 uA flowing at VCTL = 0** (design review of the drawn macro, W1; startup
    bench). Cause: MK, whose gate is VCTL, pulled VG up with nothing gated by EN, and MS's gate GS
    floated high, so VG leaked through MS into VREP and the replica. The startup bench held VCTL at
    VDD with EN low, where MK is off, and read 0.029 uA. Fix: MKE in series with MK's source, on
    only while EN is high; MCG clamps VG to VSS and MCS pulls GS to VDD while EN is low; the bench
    reads the EN-low current at both ends of control. 0.029 uA or less at every corner (sign-off
    run).

30. **The first GS clamp drew 156.7 uA with EN low** (startup bench, tt). Cause: GS was clamped to
    VSS by an NMOS; with the bias off VREF rises to VDD, so MB and MBS turn fully on and open a path
    VDD, MPD, MB, SB, MBS, GS, clamp, which MPO mirrors into VG. Fix: GS is pulled to VDD instead
    (MCS), so MS ties VREP to the clamped VG and no static path is left.

31. **A 10/0.15 um MKE leaked 0.1 uA at ff_hot** (startup bench, EN low, VCTL = 0). Cause: the
    short switch's leakage through the fully-on MK into MCG (0.134 uA against 0.029 uA at
    VCTL = VDD). Fix: MKE is 30/0.5 um, which costs the tracker's ceiling 1 to 4 mV.

32. **The power-down row was left unmeasured at tt and ss_cold** (sign-off). Cause: 0.00025 uA and
    7e-5 uA looked to signoff like figures that lack their unit's prefix. Fix: the startup bench
    lists idd_off_ua in `as_printed`.

33. **Two signs of one 1 nA forcing could not put MF1 and MF2 on the same side of Vds = 0** (sp
    bench, tt). Cause: MF1's forced Vds (0.23 uV at maximum gain) is carried to MF2 by stage 2's DC
    gain as 1.8 uV of the other sign, more than MF2's own share, so MF2 always landed opposite MF1
    above VCTL of about 18/32 of the supply. The two-sign runs found the worst S11 and missed the
    worst S21 by 0.1 to 0.3 dB. Fix: four cases, each device's side forced on its own (1 nA into
    f1, 50 nA into f2, each of both signs); the forced Vds stays within 2.7 to 8.9 uV and the post
    scripts check every case's side at every point.

34. **The kit's own operating-point capacitances hid the jump at Vds = 0** (make triode-check).
    Cause: BSIM4 exchanges source and drain for Vds < 0 and reports cgs, cgd and the rest in that
    frame, so its printed values are the same at both signs. Fix: the check measures the terminal
    admittance matrix at 100 kHz, which shows Cgs and Cgd swapping (31 % at Vgs = 0).

35. **The noise deck stopped on "no such plot named noise1"** (noise bench, first run with the
    forced cases). Cause: the plot left by the opening operating point took the name. Fix:
    `destroy all` before the loop.

36. **At minimum gain a stronger input gave a weaker output** (design review of the drawn macro,
    W2). Cause: at minimum gain both M1 and M2 see about the input's swing and run out of class-A
    current, M1's rectification lowers d1's DC onto M2's gate, and stage 2's gain, the difference
    of gm2 and the feed-forward through Rf2, passes through its null as M2's large-signal gm falls.
    Attempts, in scratch decks with a sign-off run's corner header, extracted core and board (2026-12-23), one tone
    at VCTL = 0: RS2 doubled (half the strips) with RS1 by the law (the minimum gain 6.5 dB
    higher, the output still peaking at -10 to -7 dBm in at tt and falling beyond); stage 2 at 4/3 of its current (output peak
    at -7 dBm in, -28.6 dB of gain at 0 dBm at tt); both together (peak at -7 dBm, -10.1 dB at
    0 dBm). Fix: the input attenuator (entry 37).

37. **A 10 dB pad was not enough at ss_cold, and a wide bypass switch cost the match** (input
    attenuator design, scratch copies as above). Cause: with an ideal 10 dB L-pad the output at
    ss_cold still fell from -15.24 dBm at -3 dBm in to -16.06 dBm at 0 dBm; and a 600 um bypass
    switch put enough capacitance and series resistance at the pad to take S11 at maximum gain from
    -15.5 to -11.1 dB at tt. Fix: 17 dB of pad (RA 43.8 ohm, RB 5.5 ohm and MAP), which leaves the
    output rising past +3 dBm at ss_cold, and a 225 um lvt bypass (S11 -13.5 dB at tt; 150 and 300 um
    moved S11 at ss_hot by under 0.1 dB, so the NF set the choice).

38. **The minimum-gain IM3 fell under the simulator's floor once the pad was in** (twotone bench,
    ss_hot). Cause: with 17 dB less swing, IM3 at -40 / -30 dBm per tone came out at slopes of 0.4
    dB/dB, numerical floor rather than distortion. Fix: the minimum-gain pair is -20 / -10 dBm per
    tone, where the IM3 slopes are 2.76 to 3.01 at every corner.

39. **S11 at maximum gain at ss_hot is within 1 dB of its row** (sp bench, the worst of the four
    forced cases). Cause: the core's input at ss_hot is 61 to 73 ohm with -33 to -40 ohm of
    reactance at 1 GHz (M1's gate capacitance behind CIN), which the forced cases expose (-9.19 dB
    before the pad against -10.99 dB unforced); the pad's bypass adds a few ohms and about 0.3 dB.
    Tried in scratch copies of the sp bench's run folders (2026-12-23): RS1 10 % and 17 % lower (+0.3
    and +0.5 dB at ss_hot), RP1 11 % lower (+0.6 dB, but off the law's ratio RP1 = a RP2), both
    together (+1.0 dB at ss_hot, +1.9 dB at tt, +1.4 dB at ff_hot, 0.3 to 0.45 dB less S21; at
    ss_cold the bench's forced-side check refused the run, MF2's Vds on the wrong side at 28/32),
    CIN 12 units in place of 8 (+0.2 dB), the bypass 150 to 300 um (under 0.1 dB). None was taken:
    the -8 dB row holds, and a retune of the drawn core's law for a decibel at one corner is left to
    a step that redraws the core. The -10 dB stretch row is missed at ss_hot.

40. **The model bench stopped at its first block once the input attenuator was in the macro**
    (model bench, tt): "unknown subckt ... input_attenuator". Cause: the bench writes the decks'
    schematic blocks from a fixed list, which did not hold the attenuator. Fix: the list holds it.
    Block 2 would then have measured the attenuator as part of the core: its matrix began at
    RFIN, so the series arm stood in the core's DC block and the shunt arm in its input node. Fix:
    block 2 measures the core from RFA with RFIN and PB as ports of their own, and block 3
    measures the attenuator.

41. **The attenuator's law missed its S21 by up to 0.8 dB on its switching edge** (model bench,
    ff_hot; 0.3 dB at ss_cold). Causes, each seen in block 3's operating points: the shunt
    switch's law, fitted in the log of MAP's conductance, gave weak inversion (tens of uS) as much
    weight as the on state and missed the arm by 3 mS in mid-range (0.49 dB at tt); the two
    control stages' loads hang from VDDE, which MEN lowers by 25 to 30 mV while MC2 conducts, so
    N1 stepped by 10 mV just where N2 turns; at ff_hot N1's floor (0.43 V) leaves MC2 conducting,
    N2 never reached its own top and the fit ran that top to its bound. Fixes: MAP's error taken
    against its conductance plus 5 mS; VDDE recorded and given its law, solved with N1 and N2 as a
    node of the model; N2 falls from VDDE; N1's floor through a p-norm corner. The composed law
    then misses the attenuator's S21 by 0.11 to 0.25 dB over 256 points.

42. **The model read VCTL and VG against its VSS pin, its blocks against the board's ground**
    (model bench, ss_cold: 1.27 dB at VCTL = 0.911 V). On-chip VSS sits 3.3 (ss_cold) to 7.2 mV
    (ff_hot) above the board's ground, from the supply current in the ground wire. The
    attenuator's edge, 2.2 dB of S21 in 6 mV, sat on that compared point; at tt the tracker's
    release sits 1.6 mV from the compared point 1.575 V, where the model read 0.24 dB below its
    own maximum gain while the transistors stayed flat (the largest miss of the model before the
    attenuator, 0.49 to 0.51 dB). Fix: every block voltage is written with on-chip VSS and taken
    against it.

43. **The fixed forcing currents could not set MF1's and MF2's sides at a crossing** (sp bench,
    ss_cold_hv, and a scratch change of RS1 and RP1 at ss_cold). Cause: each device's forcing
    reaches the other through the stages' DC gains, with weights that move with the control point
    and the corner; at ss_cold_hv, VCTL = 27/32, MF2's 50 nA moved MF1's Vds to -28.9 uV in a case
    that names MF1 above zero, and the post script refused the run, as it must. The deeper cause was the solver: at ngspice's
    default tolerances Newton stops with errors of tenths of a microvolt in Vds (hundreds at d2),
    so at ss_cold_hv MF2's Vds jumped from -7.4 to -238 uV between 0.5 and 1 nA into f2; at
    reltol 1e-8 or tighter it is linear, -0.105 uV/nA. Fix: the forcing operating points run at
    reltol 1e-9, and each control point is calibrated: three operating points give the offsets
    and the 2 x 2 sensitivity of both devices' Vds to both currents, whose inverse sets each case
    at 2 uV on its named sides (a device already 4 uV or more off zero, as in the mismatch samples,
    is taken 2 uV either side of its own offset); a current over 10 uA stops the deck. The sp, noise
    and stab figures moved by under 0.02 dB at the locked corners (0.08 dB at one point of the
    ss_cold law), and ss_cold_hv now runs.

44. **The attenuator's shunt switch conducted at maximum gain at ff_hot** (sp bench; found in the
    operating points). Cause: 27.5 kohm of degeneration in the first control stage left N1 at
    0.39 V (0.43 V at ff_hot) with VCTL at VDD, above MAP's threshold at 105 C, so the pad took
    0.75 dB of S21 at maximum gain at ff_hot against 0.3 dB at tt. Fix: RC1 12 kohm; N1 sits at
    0.19 V and S21 at maximum gain at ff_hot rose from 20.27 to 20.84 dB (sp bench, worst case).
    A smaller RC1 (5 kohm) gained nothing more and made the pad's step steeper.

45. **The model's two-tone check stopped at its first step at ss_cold** (model bench, once RC1 was
    12 kohm). Cause: with the fitted cubic of ss_cold (c3max 573 V^-2) ngspice could not take the
    model's first transient step at abstol 1e-14 A ("timestep too small", node vss); gear
    integration, gmin and a shorter step did not help, reltol 1e-4 or the default current
    tolerance did. Fix: the model's two-tone deck runs at abstol 1e-12 A and vntol 1e-8 V; its IM3
    (-64 to -89 dBm there) stands far above what that moves, and the model's IIP3 came out
    -16.94 / 7.09 dBm against the transistors' -17.4 / 7.17 dBm.

46. **Above the pad's edge a strong input still overloaded the core** (map bench, before the level
    sense; `signoff sim signoff/placid_gain.toml map` at the four corners on commit 68b138b, extracted
    core). One 1 GHz tone stepped from -40 to 0 dBm at VCTL = k/4 and 20 mV above the pad's edge: the
    largest sag of the output within one pad state was 18.43 dB at tt (0.768 V, -10 to 0 dBm),
    13.12 dB at ss_cold, 12.47 dB at ss_hot and 5.34 dB at ff_hot, and the smallest rise of the
    output as VCTL steps up was -10.23 dB at tt (0 dBm, 0.45 to 0.768 V), -5.05 dB at ss_cold and
    -6.07 dB at ss_hot (+0.52 dB at ff_hot). At 0 dBm in at tt the output was -18.12 dBm at VCTL = 0,
    -28.09 dBm just above the edge, -21.90 dBm at 0.9 V, -8.50 dBm at 1.35 V and +0.09 dBm at VDD.
    Cause: the pad engages by VCTL only, so everywhere above its edge both stages see the whole
    input and stage 2 passes through its null (entry 36). A loop lowering VCTL from maximum gain
    settles on the overloaded core and never reaches the pad. Fix: the pad is also engaged by the
    input's level (the level sense).

47. **The sweep across the pad's edge held only part of the step** (sp bench, 5 mV steps, tt,
    2026-12-23). Cause: 120 mV centred on the edge, where N2 crosses half its swing, holds the
    steepest step (MAS turning on) but not MAP turning off, which keeps the law steeper than
    40 dB/V 100 to 120 mV below the edge over the corners (tt: 154 dB/V at the sweep's first
    step), so the count of steep steps was cut. Fix: 41 points from 150 mV below the edge to
    50 mV above, and the post script prints the count as a lower bound when the sweep's first or
    last step is steep.

48. **At -15 dBm out per tone the per-level IIP3 between the ends read a compressed fundamental**
    (twotone bench, IIP3 over control, tt, scratch copy of the deck, 2026-12-23). Cause: near
    VCTL = 1.1 V stage 2 sits close to its null, and at -28.6 dBm per tone in (k = 5) the output
    fell 1.4 dB short of -15 dBm, its fundamental growing 0.89 dB/dB. Fix: the stated output is
    -20 dBm per tone; there the output falls 0.5 to 1.1 dB short at k = 4 to 6 at tt and ss_cold,
    and the lower level's IM3 at maximum gain, -102 dBm at both, still grows at 2.1 and 3.2 dB/dB,
    clear of the simulator's floor that entry 38 met.

49. **The first level sense never saw a threshold** (scratch prototype, four corners, one pair). A
    single differential pair (gain about 2 a side at 112 uA, 4 kohm loads) compared SN with VREP less
    a threshold of 22 mV; its peak follower, biased at four times the midpoint follower's current to
    make up for peak detection, sat 35 to 52 mV above the midpoint with no signal, because the pair's
    DC offset (gain times threshold, 34 mV) was smaller than that make-up. With the make-up halved the
    trip at VCTL = VDD spread from -26.4 dBm (tt) to none at ss_hot. Cause: with gain near 2 the
    follower's own peak-detection error (34 to 53 mV, rising with temperature) is as large as the
    threshold's image. Fix: three stages at M1's density (a gain of about 6 a side by the second, the
    third limiting), so the last stage reaches its midpoint when the tone's peak crosses the
    threshold; the trip then sat at -19.5 to -17.5 dBm over the corners and the three VCTL points.

50. **At ff_hot the sense latched tripped with no signal** (scratch, operating point at VCTL = VDD).
    Cause: in the tripped state the release threshold (1.17 % of VREP) and the midpoint follower's
    make-up left the held peak 5.6 mV under the midpoint at zero signal, inside the comparator's own
    offset, so the operating point held the pad in for good and, in transient, the pad never
    released after a tone. Fix: one follower current for both (no make-up), since the limiting third
    stage makes peak detection a sign decision; the zero-signal margin in the tripped state is now
    tens of mV at every corner.

51. **The comparator could not empty or release the timer at ff_hot** (scratch, up and down
    staircase, ff_hot). Cause: an inverter after the comparator's output CO, whose high level is only
    the tail's node (about 1.3 V at 1.98 V), left ABOVE at 0.15 to 0.24 V, so MTK leaked the timer's
    0.3 uA away and TMR stalled at 0.8 to 0.9 V, under the inverter's threshold: the pad stayed in
    2.5 us after the tone had stopped. Fix: an NMOS common-source stage (MQ5) with a VBP current
    source (MQ6) in place of the inverter, so ABOVE swings from VSS to VDD; the hold is now 1.0 to
    2.0 us over the corners.

52. **The sense's follower switch leaked 0.4 uA with EN low at ff_hot** (scratch, 20 us with EN low).
    Cause: MFS, a 4/0.15 um PMOS, between VDD and the followers, whose sources are clamped to VSS
    while EN is low; at ff_hot a 0.15 um channel leaks tenths of a uA (0.56 uA for the macro). Fix:
    8/0.5 um, as for MKE in the tracker.

53. **The sense seemed to cost 1.4 dB of S11 at ss_hot** (scratch AC at VCTL = VDD, unforced). The cost
    went away with the sense's VREP pin fed from an ideal copy of VREP, and stayed with its tap and its
    drivers removed: the string and the bias resistor draw a few uA from VREP, which moves the
    operating point by microvolts and so the sign of MF's Vds (Both sides of Vds = 0). Cause: an
    unforced comparison, one side's luck. Fix: the cost is taken from the sp and noise benches' worst
    of four forced cases, with and without the sense (make sense-cost).

54. **Two tones capped at -24 dBm each, and the maximum-gain compression sweep to -18 dBm, tripped the
    sense** (by hand, from the sense bench's trip). Cause: the sense holds the envelope's peak, and two
    equal tones peak 6 dB over each one, so -24 dBm tones read as -18 dBm, over the lowest trip
    (-19.5 dBm); one tone at -18 dBm is over it too. Fix: the twotone bench caps each tone at -27 dBm
    where the pad is out and ends the maximum-gain compression sweep at -21 dBm; above that the pad
    engages by design.

55. **The sp bench's operating points failed on the pad's edge** (sp and noise benches at tt, VCTL =
    9/32 to 11/32 of the supply, with the level sense and the changed attenuator). At reltol 1e-9 and
    abstol 1e-15 plain Newton gave up after ngspice's 100 iterations there, dynamic and true gmin
    stepping and source stepping then failed, and the transient operating point stopped with
    "timestep too small"; a scratch copy without the sense failed the same way at 9/32, so the
    sense is not the cause, the steep control stages at those tolerances are. Fix: itl1 = 1000 in the
    sp, noise and stab benches' tight operating points; plain Newton then converges at every point.

56. **The func bench read maximum gain with the pad still in at ss_hot** (func bench, `signoff
    sim` at each corner on the sources of commit 7937eb2 with N1 and N2 written, 2026-12-23).
    Cause: since the level sense holds the pad in from EN and releases it only when its timer
    runs out, the pad came out (N2 through half the supply) 1.87 us after EN at tt, 2.34 us at
    ss_cold and 1.37 us at ff_hot, but not before 2.5 us at ss_hot (2.77 us in a longer scratch
    run), so the window at 2.39 to 2.49 us read 3.66 dB of gain there and a range of 18.45 dB,
    which still passed function_range; at ss_cold the window began as the pad let go. Fix: the
    windows at 3.39 to 3.49 us and 4.3 to 4.4 us with VCTL stepped at 3.5 us, and each window
    refused unless N1 and N2 are settled and the pad is out at maximum gain and in at minimum
    gain; ss_hot now reads 21.66 dB and 36.46 dB.

57. **The wake bench refused a wake through maximum gain at ss_cold in place of measuring it**
    (wake bench with 1 us records, the planted fault of VG's power-down level at VSS on a patched
    copy of commit 0f108a7, 2026-12-23). Cause: with VG held at VSS until LIVE, the tracker lifts
    it only from 0.5 us and VG was still 1.5 V at 0.7 us, so the settled check (VG within 1 mV over the
    last 300 ns) failed and the run gave no figure, which is no catch. Fix: 1.5 us records; the
    fault then reads 18.95 dB at ss_cold, and the healthy wake, settled by 0.6 us there, reads its
    figures within 0.001 dB and 1 ns of the 1 us records.

58. **The model bench and the model no longer matched the attenuator once the level sense was in
    the macro** (model bench; found on reading the bench against the netlists of 7937eb2, before
    its first run there). Causes: the bench wrote its schematic blocks from a list without the
    level sense, which the top level now instantiates; block 3 read VDDE, which is gone, and the
    one-switch law VDDE = vdde0 - kmen ((VDDE - N1) + (VDDE - N2)) summed both loads' currents,
    where RL1 and RL2 now hang from VDDE1 and VDDE2 behind MEN1 and MEN2; and the model put N1 at
    VSS and left VG on its curve with EN low, where MZ1 and the level sense now hold N1 at VDD and
    MCG holds VG at VDD. Fixes: the level sense among the blocks, its CEN checked high at every
    point of blocks 2 and 3; VDDE1 and VDDE2 read and one law VDDEk = vdde0 - kmen (VDDEk - Nk)
    fitted over both loads' points (it misses either by 0.16 to 0.30 mV over the corners), stage 1
    on VDDE1, stage 2 on VDDE2, two supply nodes in the model; EN low takes N1 and VG to VDD.
    model_agreement then reads 0.31 to 0.65 dB at the four corners (*placid-gain design notes*,
    *The Verilog-A model*).

59. **With every device linearised, the minimum-gain IM3 fell only 18.7 dB** (IM3 contributors at
    tt on the twotone bench's run of 2026-12-23, commit f7cc0f4): -117.5 dBm at -20 dBm a tone,
    growing 0.17 dB/dB, where the check asks for 40 dB. Cause: the level sense taps RFIN through
    40 fF and trips at both minimum-gain levels (two tones of -20 dBm peak 6 dB above each), so
    it is a ninth nonlinear part on the signal path; in a scratch copy of the same case with its
    tap lifted to VSS, IM3 fell to -140.7 dBm, 41.9 dB down. Fix: the tool's case LS lifts the
    tap from RFIN to VSS (a trip is not a small-signal change, so it is not linearised), and the
    case "all" holds the eight devices linearised and the tap lifted. Rerun at tt on the same
    twotone run: IM3 with all taken out falls 41.8 dB at minimum gain and 76.4 dB at maximum gain
    (-147.4 dBm against -115.7 dBm with the tap in); the tap lifted alone moves the minimum-gain
    IIP3 from 10.65 to 11.25 dBm.

60. **The sp bench did not complete at ss_cold on the circuit of 7937eb2** (`signoff sim
    signoff/placid_gain.toml sp --corner ss_cold --samples 0`, 2026-12-23, commit f7cc0f4, whose
    circuit is that of 7937eb2). 20 of the 132 forced operating points (reltol 1e-9) failed, gmin
    and source stepping included ("timestep too small"), at VCTL = k/32 for k from 0 to 25, and
    the bench's rows gave no value. Cause: ngspice's limit of 100 Newton iterations at those
    tolerances (entry 55, met at tt on the same circuit). Fix: itl1 = 1000 (commit 1046eb8); the
    same run then completes with every point (S21 at maximum gain 22.70 dB, S11 -11.67 dB,
    s11_control -10.47 dB; `signoff sim` on commit aef71d7).

61. **One mismatch sample held the pad in for good** (sense bench, ten fixed-seed mismatch samples at
    tt through a scratch configuration, circuit of commit 7937eb2, 2026-12-23). Cause: the first
    pair compared SN itself with thresholds of 23 mV (trip) and 8 mV (release); its own offset, some
    mV for a 7.5/0.15 um lvt pair, spread the trip over -22 to -17.5 dBm and in one sample cancelled
    the release threshold, so the comparator fired at zero input and the timer never ran out. Fix:
    a preamplifier (MP0, M1's fingers at VREP, 4 kohm, gain 4 to 5) AC-coupled into the first pair,
    with the thresholds past it at 15.4 % and 8.0 % of VREP; the same ten samples trip at -20.0 to
    -18.5 dBm at VDD and every one releases (circuit of commit e9ef241).

62. **The preamplifier widened the trip's spread at the crossings** (sense bench at the seven
    crossings, circuit of commit e9ef241): -20 dBm at ff_hot_highrc to -15.5 dBm at ss_cold_lowrc,
    against -19.5 to -16.5 dBm before it; the locked corners stay within -19.5 to -17 dBm. Cause:
    the preamplifier's gain and the tap's ratio now enter the trip, and they move with the
    resistors and capacitors against the devices. Tried: an 80 fF tap (less of SN's MOS
    capacitance in the ratio) moved the whole spread up 0.5 dB and narrowed it by nothing, so the
    50 fF tap stays. Not fixed: the aim's upper edge (-16 dBm) is missed by 0.5 dB at one crossing,
    listed in *Crossings*.

63. **The core's sign-off could not simulate the macro** (`.ci/run` on a fresh clone of commit
    17baae4, 2026-12-23: `signoff run signoff/vga_core.toml` ended SIGNOFF FAIL, s21_max_core with
    no value, "unknown subckt ... level_sense"). Cause: the top netlist instantiates the level sense,
    but the core's configuration included only the other four blocks' netlists; the macro's
    configuration lists the sense as a cell, so every bench of it ran. Fix: the core's
    configuration includes build/netlist/level_sense.spice; the same run then ends SIGNOFF PASS
    (s21_max_core at four corners, `signoff run signoff/vga_core.toml` in the working tree).

64. **A planted fault no longer caught** (sign-off run of commit 738214e, 2026-12-23: faults 4 of
    5, tracker_en_switch gave no failing item of idd_off; 0.358 uA at ff_hot with the fault, 0.356
    without). Cause: the fault leaves MK's EN switch MKE out, which mattered while EN low clamped
    VG to VSS, so that MK drove VG against the clamp (48 to 147 uA). The wake at minimum gain made
    MCG hold VG at VDD with EN low, so MK now has no voltage across it and the slip costs nothing
    that a row reads. Not fixed in the design: making the design sensitive to it again would
    weaken it. The fault stays in, listed in signoff/pending, and a fault on the part that now
    guards power-down, MS wired past its series switch MSE (tracker_ms_switch), is caught by
    idd_off (76.2 uA at tt, `signoff run --only faults` on a scratch configuration of the same
    faults).

65. **CI took 35 minutes on 8 cores** (`.ci/run` on a fresh clone of commit 738214e). Cause: the
    map, sense and wake benches and the per-level IIP3 at k/8 added about 80 CPU minutes to the
    sign-off, and each fault's run took its bench's four corners in turn on one core (the sense
    fault 14 minutes, the model fault 14.5). Fix: the long faults are judged at tt through
    `signoff sim` of their bench; the map bench steps 20 ps (its outputs within 0.09 dB of 10 ps at
    tt) and the twotone and model benches' two-tone records 10 ps (IIP3 within 0.01 dB of 5 ps at
    tt); `make test` runs beside the core's drawing and sign-off.
    After the fix CI took 23.8 minutes (fresh clone of commit 257c001: the benches 12.8 minutes,
    the faults 7.1) and 28.9 minutes on the next fresh clone (2a3cc67, the same work: benches 15.4,
    faults 9.8): still over, listed under *What is open* in the README.

66. **The full map finds two sags that the CI map bench steps over** (`make map-full` at the four
    corners, tools/map_full.py on the sign-off run of 257c001, records of commit 84e2124,
    2026-12-23). First, at -18 dBm in the output falls about 9.4 to 9.9 dB as VCTL rises at
    ss_cold, ss_hot and ff_hot: the sense's trip sits 1 to 2 dB lower in available power at high
    VCTL, where the input match is best (design review Y2), so an input inside that band is out at
    mid VCTL and in above it. Second, just below the pad's edge, where VCTL has engaged the pad in
    part, the sense completes the engagement at -18 dBm and the output sags 2.19 dB (tt, 0.675 V)
    and 2.76 dB (ss_hot, 0.6075 V) within the pad-in state. The CI bench reads -20 and -15 dBm
    and VCTL = k/4 and just above the edge, so neither shows in its rows. Not fixed; both stand in
    signoff/pending with these figures. Mechanisms not yet tried: a trip that follows RFIN's
    voltage per unit of available power over VCTL (a threshold scaled by the tracker's VG), and
    taking the pad fully in or out by VCTL with no partial range (a sharper edge, against X4).

67. **At -40 C and 1.98 V the macro stayed at minimum gain** (found after the level sense landed;
    the live bench on commit 8ada982: S21 at maximum gain -1.11 dB at tt, -0.13 dB at ss, -2.55 dB
    at ff, all at -40 C and 1.98 V, and LIVE under 0.9 of the supply in 12 of 20 mismatch samples at
    tt, 27 C, 1.98 V). Cause: the tracker's bias-live detector set LIVE by MLN (0.5/4 on VBN) against MLP
    (0.42/20, gate at VSS). MLP's pull-up grows with the supply and the long nfet's sink falls at
    cold, so with the bias running MLP won, LIVE stayed low and MCG held VG at VDD. The locked
    corners never pair -40 C with 1.98 V, and the crossings had been run before the detector
    existed. Fix (commit f161ca2): MLN (2.5/4 on VBN, half the comparator's tail MTA) against MLP
    (1.5/8 on VBP, three copies of MPS), a ratio of bias currents of 2.8 to 3.9 over supply,
    temperature and corners; MLD (0.42/8, gate on VBN) holds LIVEB high while VBN is low; CLB
    (0.2 pF) delays LIVE by 50 to 70 ns. The live bench now runs in CI at every crossing of 1.62,
    1.8, 1.98 V and -40, 27, 105 C at each corner, and over 20 mismatch samples at 1.98 V.
    A first mend was not kept: a 5/1 copy of the VBN diode against a 115 kohm poly pull-up held
    LIVE at every crossing but raised it at 21 to 43 % of the bias's current, before the release
    comparator had pulled GS down, so MSE let MS drag VG toward VREP as the macro woke at VCTL = 0:
    wake_overshoot 19.98 dB at ff_hot and 3.78 dB at tt (`signoff sim` of the wake bench on the
    working tree, 2026-12-24). The replica without CLB still let VG dip 0.23 V at ff_hot
    (scratch transient of the wake, no tone); CLB removed the dip. A review of f161ca2 by runs
    outside its design then broke CLB, which went to VSS: a short EN-low pulse left LIVE high for
    86 ns (ff_hot) to 261 ns (ss_cold), since only MLD recharged CLB, so MSE stayed closed while
    MCS lifted GS and MS pulled VG toward VREP, and the restarting bias found it there (18 to
    21 dB over the settled output at VCTL = 0 for pulses of 3 to 20 ns); and on a 10 us supply
    ramp with EN tied to VDD, CLB held LIVEB at VSS, so LIVE rose with the supply before the bias
    ran (9.6 dB over at ff_hot, 13.6 dB at ss_cold with a -10 dBm tone, against 0.98 and 8.05 dB
    before). Fix (commit 1c49498): MLR (1/0.15, gate EN) resets LIVEB when EN falls (LIVE low 1.3
    to 8.6 ns after EN; pulses of 3 to 200 ns read 0 dB at ff_hot and ss_cold) and CLB returns to
    VDD (the 10 us ramp reads 0.98 dB at ff_hot again). The wake bench now drops EN for 6 ns on the
    running macro, under the row en_pulse_overshoot.

68. **CI's test command failed on a fresh clone of commit 68bcce6** (`.ci/run`, 2026-12-24, after
    215 s: 457 passed, 36 errors). Cause: the wake post now reads a third record, the EN-low pulse,
    and the datasheet test builds its hand-made run through the real post scripts, with two wake
    records only; its module fixture failed, and every test that uses it with it. The post's own
    tests had been run, the whole `make test` had not. Fix (commit 91bacad): the fake run writes
    the pulse record too; `make test` passes (493).

The bias generator met three more on its way, each fixed before it landed. The core mirror first
fed VBP directly and had no headroom at ss_cold, so an output branch with no source resistor now
drives VBP. The core was first at L = 0.5 um and tracked gm x R to only 7%, so it is now at 2 um
and tracks to 3%. The VREF divider sat 0.8% high from its switch's resistance, so RV2 was
shortened.
