# Review table

Each finding of the design review of the plan (R1 to R12), of its second reading (S1), of the
review of the built first cut (V1 to V7) and of the review of the drawn and modelled macro (W1 to
W6), with the bench, figure or test that shows it and its last result. Unless a row says otherwise, the results are from `signoff run signoff/placid_gain.toml`
(signoff 1.6c) of 2026-12-23 on commit d995cc2, verdict SIGNOFF OPEN, with the drawn core
extracted and the tracker, bias and bypass from their schematics, worst over tt, ss_cold, ss_hot
and ff_hot unless a corner is named; every transistor figure in it equals that of the run of
27c6eb6, since no circuit changed in between (the Verilog-A model and its bench were added). The crossings are in docs/crossings.md.

| id | finding | shown by | last result |
|---|---|---|---|
| R1 | the output's return through the ground wire closes a loop around the amplifier | stab: k_min, delta_max, ring_db at every corner; the mixer returns to on-chip VSS in every bench | K >= 2.02, abs(Delta) <= 0.9956, ring_db <= -102 dBm: met |
| R2 | stage 2 not at stage 1's current density | sp: vds_mf2_mv at every corner and in the 10 mismatch samples | under 0.001 mV nominal; in the samples 2.1 mV at minimum gain and 13.2 mV at maximum gain, where MF2 is off and the offset sits across poly (S21 >= 23.00 dB, S11 <= -14.71 dB in the same samples): budget met where MF2 conducts, exceeded across poly, cost in the design notes |
| R3 | the ceiling and the gain turnover with a current-set minimum-gain end | tracker: headroom_v; sp: gain_turnover_db and s21 at 9 VCTL points | headroom 0.055 V (ff_hot), turnover under 0.001 dB: met |
| R4 | no overdrive for the feedback devices at ss_cold, 1.62 V | tracker: rf2_min_ohm; sp: gain_range_db at ss_cold | Rf2 24.8 to 41.0 ohm; range 21.1 dB at ss_cold: met |
| R5 | a 0.55 to 0.65 V node window contradicts the gm budget | the schematic's operating point at each corner (design notes, *Operating points*) | nodes at 0.633 to 0.753 V, M1 at 15 uA/um, gm1 106 mS at tt: met |
| R6 | the S21 budget leaves out output conductance | sp: s21_max_db at every corner; match law with gds in the design notes | 21.5 dB (ff_hot) to 23.2 dB (tt): met |
| R7 | maximum gain rests on a weak-inversion copy of Vgs | tracker: vrep_offset_mv; sp: the s21_max_mismatch row | MF is off at maximum gain, so the copy no longer sets it; offset 0.25 mV at maximum gain, 1.56 mV at minimum gain; 23.00 dB worst sample: met |
| R8 | nothing provides the IIP3 rise | twotone: iip3_rise_db at every corner, both IM3 slopes in [2.5, 3.5] | 7.85 (tt), 7.16 (ss_cold), 4.68 (ss_hot), 7.74 dB (ff_hot): unmet at ss_hot, pending with three recorded attempts |
| R9 | the NF budget does not follow from these currents | noise: nf_max_db at ss_hot, contributors in the bench log | 4.56 dB at ss_hot, 3.52 dB at tt: met |
| R10 | the tracker's feed PMOS moves the replica at the ceiling | tracker: vrep_offset_max_mv and vrep_offset_min_mv | 0.24 mV and 1.56 mV: met |
| R11 | start-up left on with EN low | startup: idd_off_ua at every corner | 0.029 uA (ff_hot): met |
| R12 | abs(Delta) near 0.99 at 10 MHz | stab: delta_max | 0.9956 (ff_hot), under 1: met |
| S1 | the extracted-core rows are judged in a configuration that simulates schematics | signoff/placid_gain.toml lists vga_core with its layout and the extracted netlist; the run's cells carry "vga_core, extracted by the project" | every row is simulated on the extracted core: closed |
| V1 | maximum gain rests on feedback devices in weak inversion | twotone: p1db_max_dbm and the IM3 slopes at every corner; make triode-check with its DC sweep | RP1 and RP2 carry the maximum-gain feedback with MF off: input P1dB -23.5 dBm at tt (asked: -33 dBm or better), -26.8 to -20.1 dBm elsewhere; IM3 slopes 2.78 to 3.30 at maximum gain, IIP3 measured at every corner; lone device d2I/dVds2 -0.20 S/V below and -0.51 S/V above Vds = 0 at Vgs 1.2 V (make triode-check, 2026-12-22): met |
| V2 | NF margin at ss_hot, and gate resistance in no simulation | noise: nf_max_db at ss_hot; gate resistance by hand in the design notes | 4.56 dB at ss_hot extracted (asked: 5.3 dB on the schematic, 5.6 dB extracted); Rg of M1 0.47 ohm at tt and 0.62 ohm at ss_hot by hand with 2.75 gate contacts a finger end, 0.04 dB of NF: met |
| V3 | contact resistance of the short feedback resistors | sp: gain_range_db at ss_hot; contact share by hand in the design notes | every feedback resistor drawn as 2 um strips 38 to 51 um long, contacts 6.0 % (tt) to 8.7 % (high, cold) of each, in one share for all; range 20.2 dB at ss_hot: met |
| V4 | output-to-input coupling closes a positive loop | stab: k_min on the extracted core; `make coupling` | 0.000 fF drawn between g1 and d2; K >= 2.02 at every corner: met |
| V5 | the func bench read maximum gain before VG had settled | func: vg_spread_max_mv and vg_spread_min_mv (refused above 0.3 mV), vg_settle_us, vg_step_settle_us | spread 0.0001 mV at most; VG settles 0.18 to 0.32 us after EN (1.21 us at ss_cold before): met |
| V6 | the supply bypass was damped for one wire, not the 2 nH loop | stab: zsupply_peak_ohm at every corner | CBP 36.4 pF, RBP 8.6 ohm: 9.98 to 10.93 ohm (12.9 ohm at tt before): met |
| V7 | the gain-control law is steep and uses only the upper half of VCTL | sp: control_slope_db_per_v and control_span_v at every corner | 28.0 dB/V and 0.702 V at tt (asked: 30 dB/V or less, 0.6 V or more), 31.4 to 39.1 dB/V and 0.659 to 0.687 V elsewhere: met at tt |
| W1 | EN low did not power the macro down at VCTL = 0 (95.6 uA) | startup: idd_off_vctl0_ua, idd_off_vctlvdd_ua and idd_off_ua (the project's row idd_off, 1 uA or less) at every corner; fault tracker_en_switch | W1RESULT |
| W2 | at minimum gain a stronger input gave a weaker output | twotone: one tone at minimum gain from -40 to 0 dBm, out_rise_min_db (the project's row min_gain_output_rises, above 0) and p1db_min_dbm (row p1db_min, -10 dBm or better) at every corner; node fundamentals and DC of rfa, g1, d1, d2 in the bench log; design notes, *Strong signals at minimum gain* | W2RESULT |
| W3 | the IIP3 rise was attacked at the maximum-gain end with one knob | twotone: iip3_rise_db at every corner; `make iip3-contributors CORNER=ss_hot` (contributor table in the design notes, *Distortion by device*); three attempts at the minimum-gain end in the design failures, entry 14 | W3RESULT |
| W4 | small-signal figures hung on the sign of a microvolt across MF | sp, noise, stab: every row figure the worst of four forced cases (1 nA into f1, 50 nA into f2, each of both signs), sign_split_s21_db and sign_split_s11_db; sp samples the law at 33 points; `make triode-check`: the terms that jump | W4RESULT |
| W5 | the drawn coupling figure covered one pair of nets | for the drawing of the whole macro (the next step): S12 at both ends and the coupling sums are not printed yet | open, with the drawing of the whole macro |
| W6 | stated area and run names | for the drawing of the whole macro (the next step): the macro's area is not stated yet (0.045 mm2 is the core alone, as the datasheet says); one run is named in the README, the design notes, the datasheet and this table | run names: RUNNAMES; area: open, with the drawing of the whole macro |
