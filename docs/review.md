# Review table

Each finding of the design review of the plan (R1 to R12), of its second reading (S1), of the
review of the built first cut (V1 to V7) and of the review of the drawn and modelled macro (W1 to
W6), with the bench, figure or test that shows it and its last result. Unless a row says
otherwise, the results are from `signoff run signoff/placid_gain.toml` (signoff 1.6c) of
2026-12-23 on commit e457d00, verdict SIGNOFF PASS, with the drawn core extracted and the input
attenuator, tracker, bias and bypass from their schematics, the sp, noise and stab figures the
worst of four forced-sign cases, worst over tt, ss_cold, ss_hot and ff_hot unless a corner is
named. The crossings are in docs/crossings.md.

| id | finding | shown by | last result |
|---|---|---|---|
| R1 | the output's return through the ground wire closes a loop around the amplifier | stab: k_min, delta_max, ring_db at every corner; the mixer returns to on-chip VSS in every bench | K >= 1.87, abs(Delta) <= 0.9858, ring_db <= -98.7 dBm: met |
| R2 | stage 2 not at stage 1's current density | sp: vds_mf2_mv at every corner and in the 10 mismatch samples | under 0.001 mV nominal; in the samples 13.6 mV, at maximum gain, where MF2 is off and the offset sits across poly (S21 >= 22.45 dB, S11 <= -12.91 dB in the same samples): budget exceeded across poly, cost in the design notes |
| R3 | the ceiling and the gain turnover with a current-set minimum-gain end | tracker: headroom_v; sp: gain_turnover_db and s21 at 9 VCTL points | headroom 0.059 V (ff_hot), turnover 0.003 dB or less but 0.133 dB at ss_cold in one forced case next to the tracker's release: met |
| R4 | no overdrive for the feedback devices at ss_cold, 1.62 V | tracker: rf2_min_ohm; sp: gain_range_db at ss_cold | Rf2 24.9 to 41.1 ohm; range 38.0 dB at ss_cold: met |
| R5 | a 0.55 to 0.65 V node window contradicts the gm budget | the schematic's operating point at each corner (design notes, *Operating points*) | nodes at 0.633 to 0.753 V, M1 at 15 uA/um, gm1 106 mS at tt: met |
| R6 | the S21 budget leaves out output conductance | sp: s21_max_db at every corner; match law with gds in the design notes | 20.8 dB (ff_hot) to 22.7 dB (ss_cold): met |
| R7 | maximum gain rests on a weak-inversion copy of Vgs | tracker: vrep_offset_mv; sp: the s21_max_mismatch row | MF is off at maximum gain, so the copy no longer sets it; offset 0.25 mV at maximum gain, 1.55 mV at minimum gain; 22.45 dB worst sample: met |
| R8 | nothing provides the IIP3 rise | twotone: iip3_rise_db at every corner, both IM3 slopes in [2.5, 3.5] | 24.49 (tt), 24.47 (ss_cold), 21.26 (ss_hot), 22.75 dB (ff_hot): met, with the input attenuator (W3) |
| R9 | the NF budget does not follow from these currents | noise: nf_max_db at ss_hot, contributors in the bench log | 5.11 dB at ss_hot, 3.89 dB at tt, of which the attenuator's bypass takes 0.32 to 0.53 dB: met |
| R10 | the tracker's feed PMOS moves the replica at the ceiling | tracker: vrep_offset_max_mv and vrep_offset_min_mv | 0.25 mV and 1.55 mV: met |
| R11 | start-up left on with EN low | startup: idd_off_ua at every corner | 0.029 uA (ff_hot), at both ends of control (W1): met |
| R12 | abs(Delta) near 0.99 at 10 MHz | stab: delta_max | 0.9858 (ff_hot), under 1: met |
| S1 | the extracted-core rows are judged in a configuration that simulates schematics | signoff/placid_gain.toml lists vga_core with its layout and the extracted netlist; the run's cells carry "vga_core, extracted by the project" | every row is simulated on the extracted core: closed |
| V1 | maximum gain rests on feedback devices in weak inversion | twotone: p1db_max_dbm and the IM3 slopes at every corner; make triode-check with its DC sweep | RP1 and RP2 carry the maximum-gain feedback with MF off: input P1dB -23.2 dBm at tt (asked: -33 dBm or better), -26.5 to -19.7 dBm elsewhere; IM3 slopes 2.80 to 3.26 at maximum gain, IIP3 measured at every corner; lone device d2I/dVds2 -0.20 S/V below and -0.51 S/V above Vds = 0 at Vgs 1.2 V (make triode-check): met |
| V2 | NF margin at ss_hot, and gate resistance in no simulation | noise: nf_max_db at ss_hot; gate resistance by hand in the design notes | 5.11 dB at ss_hot extracted (asked: 5.3 dB on the schematic, 5.6 dB extracted), 0.53 dB of it the attenuator's bypass; Rg of M1 0.47 ohm at tt and 0.62 ohm at ss_hot by hand, 0.04 dB of NF: met |
| V3 | contact resistance of the short feedback resistors | sp: gain_range_db at ss_hot; contact share by hand in the design notes | every feedback resistor drawn as 2 um strips 38 to 51 um long, contacts 6.0 % (tt) to 8.7 % (high, cold) of each, in one share for all; range 36.1 dB at ss_hot: met |
| V4 | output-to-input coupling closes a positive loop | stab: k_min on the extracted core; `make coupling` | 0.000 fF drawn between g1 and d2; K >= 1.87 at every corner: met |
| V5 | the func bench read maximum gain before VG had settled | func: vg_spread_max_mv and vg_spread_min_mv (refused above 0.3 mV), vg_settle_us, vg_step_settle_us | spread 0.0001 mV at most; VG settles 0.18 to 0.32 us after EN: met |
| V6 | the supply bypass was damped for one wire, not the 2 nH loop | stab: zsupply_peak_ohm at every corner | CBP 36.4 pF, RBP 8.6 ohm: 9.94 to 10.91 ohm (12.9 ohm at tt before): met |
| V7 | the gain-control law is steep and uses only the upper half of VCTL | sp: control_slope_db_per_v and control_span_v at every corner | over MF's range 31.4 dB/V at tt (30.0 to 47.0 dB/V elsewhere); the input attenuator's step sets the steepest slope, 208.7 dB/V at tt and 130 to 193 dB/V elsewhere; span 0.661 V at tt (asked: 30 dB/V or less, 0.6 V or more): slope missed at tt in the attenuator's step, span met |
| W1 | EN low did not power the macro down at VCTL = 0 (95.6 uA) | startup: idd_off_vctl0_ua, idd_off_vctlvdd_ua and idd_off_ua (the project's row idd_off, 1 uA or less) at every corner; fault tracker_en_switch | 0.029 uA or less at every corner, at VCTL = 0 and at VCTL = VDD (95.6 uA at VCTL = 0 at tt before); the fault raises it to 48 to 147 uA and is caught: met |
| W2 | at minimum gain a stronger input gave a weaker output | twotone: one tone at minimum gain from -40 to 0 dBm, out_rise_min_db (the project's row min_gain_output_rises, above 0) and p1db_min_dbm (row p1db_min, -10 dBm or better) at every corner; node fundamentals and DC of rfa, g1, d1, d2 in the bench log; design notes, *Strong signals at minimum gain* | the output rises over the whole sweep at every corner (smallest step 1.42 dB, ss_cold); P1dB at minimum gain -1.83 dBm at ss_cold, above 0 dBm elsewhere (asked: -10 dBm or better); d1's DC moves under 5 mV at 0 dBm: met |
| W3 | the IIP3 rise was attacked at the maximum-gain end with one knob | twotone: iip3_rise_db at every corner; `make iip3-contributors CORNER=ss_hot` (contributor table in the design notes, *Distortion by device*); three attempts at the minimum-gain end in the design failures, entry 14 | rise 21.26 dB at ss_hot (4.68 dB before), 22.75 to 24.49 dB elsewhere; contributor table at ss_hot before and with the attenuator (M2, then M1 and MF2); three recorded attempts (RS2 doubled 5.69 dB, stage 2 at 4/3 current 4.92 dB from one level, the attenuator): met |
| W4 | small-signal figures hung on the sign of a microvolt across MF | sp, noise, stab: every row figure the worst of four forced cases (bench-side currents into f1 and f2, calibrated at each control point for 2 uV on each named side), sign_split_s21_db and sign_split_s11_db; sp samples the law at 33 points; `make triode-check`: the terms that jump | Cgs and Cgd swap at Vds = 0 (31 % at Vgs = 0, 7.3 % at 0.9 V), with every term taken against the drain or source; gds, Cdb, Csb continuous. The largest spread between the forced cases: S21 0.66 to 1.02 dB, S11 1.54 to 2.16 dB; every row is the worst case: met |
| W5 | the drawn coupling figure covered one pair of nets | for the drawing of the whole macro (the next step): S12 at both ends and the coupling sums are not printed yet | open, with the drawing of the whole macro |
| W6 | stated area and run names | for the drawing of the whole macro (the next step): the macro's area is not stated yet (0.045 mm2 is the core alone, as the datasheet says); one run is named in the README, the design notes, the datasheet and this table | run names: the sign-off run of e457d00 in the README, the design notes, the datasheet and this table; area: open, with the drawing of the whole macro |
