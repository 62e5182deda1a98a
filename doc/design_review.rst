Design review
=============

The plan was reviewed before any circuit existed, by reading it against the requirement and
working concrete cases through it by hand and with short calculations. A second reading of the
plan and the specification added S1. Each case that held for the plan is below, with the fix now
in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tt, maximum gain, mixer load returned to the board through the ground wire: K below 1 from 3 to 6.3 GHz
     - high
     - the mixer's 50 ohm and 300 fF return to on-chip VSS; port 2 is across RFOUT and on-chip VSS
     - stab bench: k_min, delta_max, ring_db
   * - R2
     - stage 2 at another current density than stage 1 pushes DC current through MF2 and moves d2
     - high
     - M1 and M2 at exactly 15 uA/um from one VBP, unit fingers, no degeneration in M1
     - sp bench: vds_mf2_mv, nominal and mismatch
   * - R3
     - VG cannot reach the 0.1 V ceiling with a current-set end; with VG at the rail the gain turns over at ff_hot
     - high
     - PMOS output device pulls VG to the rail; RS2 = 22 ohm bounds Rf2 so gm2 Rf2 stays near 3
     - tracker bench: headroom_v; sp bench: gain_turnover_db
   * - R4
     - feedback devices in the substrate have no overdrive at ss_cold, 1.62 V
     - high
     - MF1, MF2 and MD with their bodies at VREP; MF sized at ss_cold
     - tracker bench: rf2_min_ohm; sp bench: gain_range_db at ss_cold
   * - R5
     - a 0.55 to 0.65 V node window needs a 2.4 mm M1 for the gm budget
     - medium
     - nodes at Vgs(M1), 0.63 to 0.73 V over corners, M1 at 15 uA/um
     - sp bench at tt with the operating point read
   * - R6
     - S21 budget without output conductance falls under 10 dB at 105 C
     - high
     - match law re-derived with gds; gain budget with gds
     - sp bench: s21_max_db at ss_hot and ss_cold
   * - R7
     - a small replica has a Vgs offset that costs several dB of maximum gain
     - medium
     - replica of 10 M1 fingers with its own load; MD at 3.75 um2; offset printed
     - tracker bench: vrep_offset_mv; s21_max_mismatch row
   * - R8
     - input matched at both ends, so M1's IM3 does not fall with gain and the rise is small
     - high
     - IIP3 budgeted by contributor; M1 carries only the minimum-gain end
     - twotone bench: iip3_rise_db (unmeasured, listed as pending)
   * - R9
     - NF of 3.5 dB does not follow from these currents
     - medium
     - NF budget 4.5 dB at tt, 5.3 dB at ss_hot; PMOS loads at 0.45 V overdrive; contributors listed
     - noise bench: nf_max_db and contributors
   * - R10
     - the tracker's feed device drops into triode at the ceiling and moves VREP
     - medium
     - MD fed by its own floor source; its current at the ceiling limited by RD
     - tracker bench: vrep_offset at both ends
   * - R11
     - start-up on with EN low fights the EN switches
     - low
     - start-up disabled by EN
     - startup bench: idd_off_ua
   * - R12
     - abs(Delta) reaches 0.99 at 10 MHz through the DC blocks
     - low
     - old 0.9 target dropped; abs(Delta) below 1 holds
     - stab bench: delta_max
   * - S1
     - the extracted-core rows (S21, gain range, S11, noise figure) are judged in a configuration of kind models that simulates schematics, so a release could pass with layout capacitance missing a binding row
     - high
     - the drawn core vga_core is listed in the macro's configuration with its layout and its extracted netlist, so every row there is simulated on the extracted core; the core alone has its own configuration of kind analog (DRC, LVS, S21 at maximum gain)
     - signoff/vga_core.toml; every bench of signoff/placid_gain.toml

A review of the built first cut, on its netlists, operating points and sign-off raw files, added V1
to V7. Its fixes changed the architecture (a linear resistor across each feedback device, MF off at
maximum gain, and a tracker that holds VG at VREP there), so the same table carries them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - tt, maximum gain: MF1 and MF2 in weak inversion carry the feedback; input compression near -39 dBm and IM3 growing 2 dB/dB
     - high
     - RP1 = a RP2 across the feedback devices; MF off at maximum gain
     - twotone bench: p1db_max_dbm, IM3 slopes; make triode-check
   * - V2
     - ss_hot: NF 0.11 dB from its row, and 2 ohm of gate resistance takes it to 6.00 dB
     - high
     - stage 1 at 7.5 mA, 2.5 um fingers contacted at both ends, RP2 420 ohm; gate resistance by hand in the design notes
     - noise bench: nf_max_db at ss_hot
   * - V3
     - ss_hot: 10 to 15 ohm of poly contacts on RS1 and RS2 take the gain range from 16.9 to 13.8 dB
     - medium
     - every feedback resistor in 2 um strips 38 to 51 um long, contacts a small and equal share
     - sp bench: gain_range_db at ss_hot; contact share in the design notes
   * - V4
     - ss_cold: 50 fF from d2 to g1 gives K of 0.79 at 3 GHz
     - high
     - g1 and d2 drawn apart with a VSS shield; 25 fF estimate in the schematic until drawn
     - stab bench: k_min on the extracted core; make coupling
   * - V5
     - ss_cold: the func bench reads maximum gain while VG is 14 to 48 mV low
     - medium
     - reading windows after settling, refused when VG moves; VG held at VREP from enable
     - func bench: vg_spread, vg_settle_us
   * - V6
     - the bypass damped for one 1 nH wire leaves a 13.2 ohm supply peak on the 2 nH loop
     - low
     - CBP 36.4 pF, RBP 8.6 ohm in long strips
     - stab bench: zsupply_peak_ohm
   * - V7
     - tt: about 47 dB/V at the steepest, all the law in the upper half of VCTL
     - low
     - tracker with a release comparator, MD diode-connected at its drain, VREF at 0.7 VDD
     - sp bench: control_slope_db_per_v, control_span_v


The drawn and modelled macro was reviewed again on its netlists, operating points and the sign-off
run's raw files, with scratch copies of the sign-off decks at one corner each (W1 to W6). The fix
of W2 adds a block, the input attenuator, which changes the architecture; that block has not had a
review of its own by reviewers outside its design yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - tt, EN low at VCTL = 0: 95.6 uA through MK, VG and MS into the replica
     - medium
     - MK's source switched by EN (MKE); VG clamped to VSS and GS pulled to VDD while EN is low
     - startup bench: idd_off_ua at both ends of control; fault tracker_en_switch
   * - W2
     - tt, minimum gain, one tone: the gain falls 11.8 dB at -5 dBm in; ss_cold 26.5 dB
     - high
     - a 17 dB input attenuator engaged at the bottom of the control range, so both stages see less swing
     - twotone bench: out_rise_min_db, p1db_min_dbm
   * - W3
     - ss_hot: the IIP3 rise 4.68 dB, attacked at the maximum-gain end only
     - high
     - the minimum-gain end: contributor table, three attempts, the attenuator
     - twotone bench: iip3_rise_db; make iip3-contributors
   * - W4
     - tt: S11 at maximum gain -15.28 or -15.81 dB by the sign of a microvolt across MF
     - medium
     - every sp, noise and stab figure the worst of four calibrated forced-sign cases; 33-point law
     - sp, noise and stab benches; make triode-check
   * - W5
     - the drawn coupling figure sums g1 to d2 only
     - low
     - S12 and the coupling sums, with the drawing of the whole macro
     - open, with the drawing of the whole macro
   * - W6
     - 0.045 mm2 is the core alone; two runs named in the documents
     - low
     - the macro's area with its drawing; one run named everywhere
     - the README, design notes, datasheet and review table name one run


The review of the drawn macro (X1 to X4) and of the plan's change for it (Y1 to Y5) asked for a level
sense, a wake at minimum gain and large-signal rows over the whole control range. The proposed
change, before any of it was designed, was reviewed by a reviewer outside its design, who worked
failing cases through it by hand and with scratch runs of copies of the attenuator and tracker (one
corner header and cells file of the sign-off run each, the core extracted). Z1 to Z7 are its
findings, with the fix now in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - EN low with N1 pulled to VDD and N2 held at VSS: RL1 and RL2 share VDDE, so 200 kohm of poly runs from VDD to VSS (run: 7.23 uA at tt, 9.15 uA at ff_hot, against 1 uA)
     - high
     - each load has its own supply switch (MEN1 for RL1, MEN2 for RL2); MC1's source goes through MCE, off while EN is low
     - startup bench: idd_off at both ends of control
   * - Z2
     - wake at VCTL = VDD with -10 dBm: MC1 releases the pad within 15 ns while the sense's bias arrives 145 ns (tt) to 225 ns (ss_cold) later, so the output is 5 to 7 dB over its settled level
     - high
     - the sense is held tripped while EN is low (its timer capacitor held empty), so the pad wakes engaged and is released only after the sense has been live and quiet for its hold; CEN cuts MC1 while the sense holds the pad
     - wake case at both ends of control, every corner; func bench windows after the hold
   * - Z3
     - wake at VCTL = 0: the GS clamp lets go at EN, VBP leads VBN, MPS lifts GS and MS pulls VG from 1.77 to 1.46 V (tt): +3.7 dB over the settled output
     - high
     - MS and MD reach VG only through MSE and MDE, which close when LIVE rises (a VBN sink beating a weak pull-up); until then MCG holds VG at VDD
     - wake case at VCTL = 0, every corner
   * - Z4
     - a threshold that is a fraction of VDD behind a preamplifier whose gain does not follow VDD: the trip spreads over 7.3 dB in available power (hand, from runs of the gain), before any rectifier error
     - medium
     - the threshold is an input offset of the first pair (a fraction of VREP, the pair's common mode), so the last stage reaches its midpoint when the tone's peak crosses it whatever the later gain; a preamplifier and three stages at M1's density, so gm x RL tracks
     - sense bench: trip at VDD, VDD / 2 and above the edge, every corner and crossing
   * - Z5
     - hysteresis of 7 dB in RFIN amplitude gives 4.79 dB in available power at ff_hot, where RFIN falls 2.21 dB with the pad in
     - low
     - release threshold at 8.0 % against the trip threshold at 15.4 % of VREP, both past the preamplifier (5.7 dB in amplitude at the first pair; the pad's own drop of RFIN adds to it in available power)
     - sense bench: sense_hysteresis_db at VDD and above the edge
   * - Z6
     - a common-source preamplifier's Miller capacitance puts 40 to 90 fF on the sense node, so the tap would cost 0.12 to 0.16 dB of S11
     - low
     - a preamplifier of M1's fingers at VREP with a 4 kohm load (gain 4 to 5), SN at about 0.65 of RFIN through a 50 fF tap; the cost measured with and without the sense
     - sp and noise benches with the sense in place, against a copy without it
   * - Z7
     - a release found by probes of the hold time (3 us each) takes hours in CI
     - medium
     - the release is read from the comparator's output on a falling staircase with the pad held in, the hold from one run whose step grows once the tone stops; the full map and ramps are make targets
     - CI time; the sense bench's run time

The bias-live detector's mend (a ratio of two bias currents, delayed by a capacitor) was reviewed by
runs outside its design before it landed: wake at mid control, EN falling, short EN-low pulses,
supply ramps with EN tied to VDD, a bias that has not started, and mismatch at 1.98 V and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - CLB to VSS kept LIVE high through 3 to 20 ns EN-low pulses (18 to 21 dB over), raised it early on ramps
     - high
     - MLR resets LIVEB on EN low; CLB to VDD
     - wake bench's EN pulse, row en_pulse_overshoot

