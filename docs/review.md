# Review table

Each finding of the design review of the plan (R1 to R12), of its second reading (S1), of the
review of the built first cut (V1 to V7), of the review of the drawn and modelled macro (W1 to W6),
of the review of the minimum-gain end and the input attenuator (X1 to X4) and of its plan change
(Y1 to Y5), of the review of the level sense and wake before they were designed (Z1 to Z7,
with their fixes in doc/design_review.rst), and a fault found after landing (L1), with the bench, figure or test that shows it and its
last result. Unless a row says otherwise, the results are from `signoff run
signoff/placid_gain.toml` (signoff 1.6c) of 2026-12-23 on commit 257c001, run by `.ci/run` on a
fresh clone, verdict SIGNOFF OPEN (every row met; one planted fault no longer caught), with the
drawn core extracted and the input attenuator, level sense, tracker, bias and bypass from their
schematics, the sp, noise and stab figures the worst of four forced-sign cases, worst over tt,
ss_cold, ss_hot and ff_hot unless a corner is named. The crossings are in docs/crossings.md. Rows
R1 to W6 other than R8, R11, W1, W2 and W3 keep the figures of the earlier sign-off run of commit
e457d00, which the level sense moved by 0.04 dB or less in S21, S11 and NF; R8, R11, W1, W2 and
W3 give the run of 257c001.

| id | finding | shown by | last result |
|---|---|---|---|
| R1 | the output's return through the ground wire closes a loop around the amplifier | stab: k_min, delta_max, ring_db at every corner; the mixer returns to on-chip VSS in every bench | K >= 1.87, abs(Delta) <= 0.9858, ring_db <= -98.7 dBm: met |
| R2 | stage 2 not at stage 1's current density | sp: vds_mf2_mv at every corner and in the 10 mismatch samples | under 0.001 mV nominal; in the samples 13.6 mV, at maximum gain, where MF2 is off and the offset sits across poly (S21 >= 22.45 dB, S11 <= -12.91 dB in the same samples): budget exceeded across poly, cost in the design notes |
| R3 | the ceiling and the gain turnover with a current-set minimum-gain end | tracker: headroom_v; sp: gain_turnover_db and s21 at 9 VCTL points | headroom 0.059 V (ff_hot), turnover 0.003 dB or less but 0.133 dB at ss_cold in one forced case next to the tracker's release: met |
| R4 | no overdrive for the feedback devices at ss_cold, 1.62 V | tracker: rf2_min_ohm; sp: gain_range_db at ss_cold | Rf2 24.9 to 41.1 ohm; range 38.0 dB at ss_cold: met |
| R5 | a 0.55 to 0.65 V node window contradicts the gm budget | the schematic's operating point at each corner (design notes, *Operating points*) | nodes at 0.633 to 0.753 V, M1 at 15 uA/um, gm1 106 mS at tt: met |
| R6 | the S21 budget leaves out output conductance | sp: s21_max_db at every corner; match law with gds in the design notes | 20.8 dB (ff_hot) to 22.7 dB (ss_cold): met |
| R7 | maximum gain rests on a weak-inversion copy of Vgs | tracker: vrep_offset_mv; sp: the s21_max_mismatch row | MF is off at maximum gain, so the copy no longer sets it; offset 0.25 mV at maximum gain, 1.55 mV at minimum gain; 22.45 dB worst sample: met |
| R8 | nothing provides the IIP3 rise | twotone: iip3_rise_db at every corner, both IM3 slopes in [2.5, 3.5] | 22.07 (tt), 22.91 (ss_cold), 19.88 (ss_hot), 21.69 dB (ff_hot): met, with the input attenuator (W3); 1.1 to 2.4 dB under the run of e457d00, the level sense's own distortion at minimum gain (with its tap lifted 24.46 dB at tt, tools/iip3_contributors.py on this run) |
| R9 | the NF budget does not follow from these currents | noise: nf_max_db at ss_hot, contributors in the bench log | 5.11 dB at ss_hot, 3.89 dB at tt, of which the attenuator's bypass takes 0.32 to 0.53 dB: met |
| R10 | the tracker's feed PMOS moves the replica at the ceiling | tracker: vrep_offset_max_mv and vrep_offset_min_mv | 0.25 mV and 1.55 mV: met |
| R11 | start-up left on with EN low | startup: idd_off_ua at every corner | 0.36 uA (ff_hot), at both ends of control (W1): met |
| R12 | abs(Delta) near 0.99 at 10 MHz | stab: delta_max | 0.9858 (ff_hot), under 1: met |
| S1 | the extracted-core rows are judged in a configuration that simulates schematics | signoff/placid_gain.toml lists vga_core with its layout and the extracted netlist; the run's cells carry "vga_core, extracted by the project" | every row is simulated on the extracted core: closed |
| V1 | maximum gain rests on feedback devices in weak inversion | twotone: p1db_max_dbm and the IM3 slopes at every corner; make triode-check with its DC sweep | RP1 and RP2 carry the maximum-gain feedback with MF off: input P1dB -23.2 dBm at tt (asked: -33 dBm or better), -26.5 to -19.7 dBm elsewhere; IM3 slopes 2.80 to 3.26 at maximum gain, IIP3 measured at every corner; lone device d2I/dVds2 -0.20 S/V below and -0.51 S/V above Vds = 0 at Vgs 1.2 V (make triode-check): met |
| V2 | NF margin at ss_hot, and gate resistance in no simulation | noise: nf_max_db at ss_hot; gate resistance by hand in the design notes | 5.11 dB at ss_hot extracted (asked: 5.3 dB on the schematic, 5.6 dB extracted), 0.53 dB of it the attenuator's bypass; Rg of M1 0.47 ohm at tt and 0.62 ohm at ss_hot by hand, 0.04 dB of NF: met |
| V3 | contact resistance of the short feedback resistors | sp: gain_range_db at ss_hot; contact share by hand in the design notes | every feedback resistor drawn as 2 um strips 38 to 51 um long, contacts 6.0 % (tt) to 8.7 % (high, cold) of each, in one share for all; range 36.1 dB at ss_hot: met |
| V4 | output-to-input coupling closes a positive loop | stab: k_min on the extracted core; `make coupling` | 0.000 fF drawn between g1 and d2; K >= 1.87 at every corner: met |
| V5 | the func bench read maximum gain before VG had settled | func: vg_spread_max_mv and vg_spread_min_mv (refused above 0.3 mV), vg_settle_us, vg_step_settle_us | spread 0.0001 mV at most; VG settles 0.18 to 0.32 us after EN: met |
| V6 | the supply bypass was damped for one wire, not the 2 nH loop | stab: zsupply_peak_ohm at every corner | CBP 36.4 pF, RBP 8.6 ohm: 9.94 to 10.91 ohm (12.9 ohm at tt before): met |
| V7 | the gain-control law is steep and uses only the upper half of VCTL | sp: control_slope_db_per_v and control_span_v at every corner | over MF's range 31.4 dB/V at tt (30.0 to 47.0 dB/V elsewhere); the input attenuator's step sets the steepest slope, 208.7 dB/V at tt and 130 to 193 dB/V elsewhere; span 0.661 V at tt (asked: 30 dB/V or less, 0.6 V or more): slope missed at tt in the attenuator's step, span met |
| W1 | EN low did not power the macro down at VCTL = 0 (95.6 uA) | startup: idd_off_vctl0_ua, idd_off_vctlvdd_ua and idd_off_ua (the project's row idd_off, 1 uA or less) at every corner; fault tracker_en_switch | 0.36 uA or less at every corner, at VCTL = 0 and at VCTL = VDD (95.6 uA at VCTL = 0 at tt before); the fault tracker_en_switch is no longer caught since MCG holds VG at VDD with EN low (signoff/pending), and tracker_ms_switch, on the switch that now guards power-down, raises it to 35 to 145 uA and is caught: met, one fault open |
| W2 | at minimum gain a stronger input gave a weaker output | twotone: one tone at minimum gain from -40 to 0 dBm, out_rise_min_db (the project's row min_gain_output_rises, above 0) and p1db_min_dbm (row p1db_min, -10 dBm or better) at every corner; node fundamentals and DC of rfa, g1, d1, d2 in the bench log; design notes, *Strong signals at minimum gain* | the output rises over the whole sweep at every corner (smallest step 1.43 dB, ss_cold); P1dB at minimum gain -1.92 dBm at ss_cold, above 0 dBm elsewhere (asked: -10 dBm or better); d1's DC moves under 5 mV at 0 dBm: met |
| W3 | the IIP3 rise was attacked at the maximum-gain end with one knob | twotone: iip3_rise_db at every corner; `make iip3-contributors CORNER=ss_hot` (contributor table in the design notes, *Distortion by device*); three attempts at the minimum-gain end in the design failures, entry 14 | rise 19.88 dB at ss_hot (4.68 dB before the attenuator), 21.69 to 22.91 dB elsewhere; contributor table at ss_hot before and with the attenuator (M2, then M1 and MF2); three recorded attempts (RS2 doubled 5.69 dB, stage 2 at 4/3 current 4.92 dB from one level, the attenuator): met |
| W4 | small-signal figures hung on the sign of a microvolt across MF | sp, noise, stab: every row figure the worst of four forced cases (bench-side currents into f1 and f2, calibrated at each control point for 2 uV on each named side), sign_split_s21_db and sign_split_s11_db; sp samples the law at 33 points; `make triode-check`: the terms that jump | Cgs and Cgd swap at Vds = 0 (31 % at Vgs = 0, 7.3 % at 0.9 V), with every term taken against the drain or source; gds, Cdb, Csb continuous. The largest spread between the forced cases: S21 0.66 to 1.02 dB, S11 1.54 to 2.16 dB; every row is the worst case: met |
| W5 | the drawn coupling figure covered one pair of nets | for the drawing of the whole macro (the next step): S12 at both ends and the coupling sums are not printed yet | open, with the drawing of the whole macro |
| W6 | stated area and run names | for the drawing of the whole macro (the next step): the macro's area is not stated yet (0.045 mm2 is the core alone, as the datasheet says); one run is named in the README, the design notes, the datasheet and this table | run names: the sign-off run of e457d00 in the README, the design notes, the datasheet and this table; area: open, with the drawing of the whole macro |
| X1 | above the pad's edge a strong input overloads the core, stage 2's null makes the output fall as the input rises, and a level loop would settle on an overloaded core | map: one 1 GHz tone, -40 to 0 dBm, at VCTL = k/4 and just above the edge, every corner, with the settling check (rows map_out_sag, at most 1 dB, and map_vctl_rise, at least 0 dB); sense: trip and release; `make map-full` (k/8 and around the edge, 2 dB steps; docs/records/map_CORNER.md); before the sense, *Design failures*, entry 46 | rows map_out_sag 0 dB and map_vctl_rise +0.147 (tt), +0.421 (ss_cold), +0.269 (ss_hot), +0.072 dB (ff_hot), every level settled; at 0 dBm in the output climbs from -18.2 dBm at VCTL = 0 to +0.9 dBm at VDD at tt (+0.1 dBm at VDD, -27.9 dBm at 0.76 V before); the pad engages at -20 to -15 dBm in at every VCTL above the edge; before the sense the same bench read a sag of 18.4 dB (tt) and a fall of 10.2 dB with VCTL (entry 46): met on the CI bench; the full map (2 dB steps, k/8 and four points around the edge, every corner) finds the output falling 9.4 to 9.9 dB with VCTL at -18 dBm (ss_cold, ss_hot, ff_hot) and sagging 2.19 (tt) and 2.76 dB (ss_hot) just below the edge, both in signoff/pending (entry 66) |
| X2 | at wake-up with VCTL = 0 the core passes through maximum gain behind the engaged pad | wake: EN rising at VCTL = 0 and VDD with a -10 dBm tone, largest 10 ns window against the settled output (row wake_overshoot, at most 1 dB) and settling time, every corner; fault vg_power_down_vss | 0.011 dB or less at both ends at every corner (20 dB over before; run of 1c49498); settled 0.16 (ff_hot) to 0.40 us (ss_cold) after EN at VCTL = 0, 0.31 us at tt at VCTL = VDD; the fault (VG held at VSS) gives 21.7 dB at tt and is caught (18.2 to 21.7 dB at the four corners in the run of 738214e): met |
| X3 | IIP3 falls between the ends, and the kit's model is not analytic at Vds = 0 | twotone: per-level IIP3 at VCTL = k/8 at every corner, at -20 dBm per tone out (input capped at -27 dBm per tone with the pad out, -10 dBm with it in), with both IM3 slopes; datasheet Figure 7 beside the model's swept record and their difference; `make triode-check` (lone device's IM3 slope at Vds = 0 and 0.1 V) | printed at every corner with both slopes; lowest at k = 6: -22.5 (tt), -25.4 (ss_cold), -21.4 (ss_hot), -18.3 dBm (ff_hot), 8 to 10 dB under the maximum-gain figure; IM3 slopes 2.0 to 2.5 with the pad out (3.2 at ss_cold's maximum gain, where the cubic dominates), 2.5 to 2.8 with it fully in, and under 1.5 where the point sits on the pad's edge (k = 3 at tt and ss_hot, k = 2 at ff_hot) or at maximum gain at ss_hot and ff_hot (k = 8; k = 7 at ff_hot), where -20 dBm a tone at the output nears the output's limit; the model's swept record stands several dB above the transistors between the ends, printed beside them in Figure 7 of the datasheet; lone device 2.12 dB/dB at Vds = 0 against 3.09 at 0.1 V (make triode-check, commit e44b7c3): shown, no row |
| X4 | the pad's 17 dB arrive in one step of about 30 mV | sp: steepest S21 slope at 5 mV steps across the pad's edge, every corner; the datasheet states it and what a level loop must do | steepest S21 slope at 5 mV steps 472.2 dB/V at tt (0.7375 V), 593.2 at ss_cold, 497.0 at ss_hot, 482.2 at ff_hot; the datasheet states it and tells a level loop to treat the step as a range change; the level sense engages the pad by level at any VCTL: stated, not spread |
| Y1 | a trip near -15 dBm sits above the level where the output stops rising at ss_cold | sense: trip at VDD, mid-range and above the edge, every corner (rows sense_trip_high, at most -16 dBm, and sense_trip_low, at least -20 dBm); map: map_out_sag at every corner | trip -19.5 to -17.0 dBm over the corners and points (aim -18 within 2 dB); sag within a pad state 0 dB at every corner, ss_cold included: met |
| Y2 | RFIN's voltage per unit of available power moves with VCTL and the pad's state | sense: trip with the pad out and release with it in, in available power, at VDD, mid-range (trip) and above the edge, every corner; row sense_hysteresis (at least 5 dB); the crossings in docs/crossings.md | trip at VDD 1 to 2 dB under the trip at mid-range and the edge (-19.5 / -18 / -18 dBm at tt); release -28 (tt), -29 (ss_cold), -30 (ss_hot), -26 dBm (ff_hot); hysteresis 7.0 (ff_hot) to 11.0 dB (ss_hot); at the crossings trip -20 to -15.5 dBm, half a dB over the aim's edge at ss_cold_lowrc, hysteresis 6.5 dB or more: met at the corners, one crossing 0.5 dB outside the aim (listed) |
| Y3 | holding VG high with EN low breaks power-down as the tracker stood | startup: idd_off at both ends of control and the EN-low levels of VG, GS, VREP, VREF, N1, N2 and LIVE, every corner; the design notes, *Power-up*; fault tracker_ms_switch (MS past its series switch MSE) | with EN low VG 1.80 V, GS 1.80 V, VREP 0.11 V, VREF 1.80 V at tt (VG at VDD at every corner); idd_off 0.36 uA or less (ff_hot) at both ends (45.9 uA in the reviewer's scratch pull-up); the fault gives 76.2 uA at tt and is caught: met. The older fault tracker_en_switch (MKE left out) is no longer caught, since MCG holds VG at VDD with EN low (signoff/pending) |
| Y4 | a fast detector with level hysteresis follows a two-tone envelope, and the control stages are too slow to engage within 100 ns | sense: two tones 10 MHz apart at -18 and -24 dBm each for 1 us (row sense_two_tones, at most 1 transition); engage time (row sense_engage, at most 100 ns); the sense drives N1 and N2 directly | one transition at every corner; engaged within 35.6 to 54.4 ns of the tripping level's start (4.4 to 10.5 ns from -10 dBm); hold 1.01 (ff_hot) to 2.00 us (ss_hot): met |
| Y5 | a full map with trip and release sweeps cannot run in CI | CI holds the map bench (six VCTL points, seven levels) and the sense bench (staircases and one hold run); `make map-full` writes docs/records/map_CORNER.md and .csv; CI's time on 8 cores | CI 23.8 minutes on 8 cores (`.ci/run`, fresh clone of 257c001) and 28.9 minutes on the next (2a3cc67), over the 20 minutes asked (35 minutes before its fix, *Design failures*, entry 65); the full maps in docs/records/map_CORNER.md at all four corners, complete and settled: CI time missed, maps recorded |
| Z1 | EN low with N1 at VDD and N2 at VSS runs 200 kohm of the control stages' loads from VDD to VSS | startup: idd_off at both ends of control, every corner | each load has its own supply switch (MEN1, MEN2), MC1's source opens with EN low (MCE): idd_off 0.36 uA or less (7.23 uA at tt in the reviewer's run): met |
| Z2 | wake at VCTL = VDD with a -10 dBm tone: the control releases the pad before the sense is alive | wake at VCTL = VDD, every corner | the sense is held tripped while EN is low and releases only after its hold; wake_overshoot 0.011 dB or less at VCTL = VDD at every corner (run of 1c49498): met |
| Z3 | wake at VCTL = 0: MS pulls VG down from VDD before the bias is live | wake at VCTL = 0, every corner; fault tracker_ms_switch | MS and MD reach VG through MSE and MDE, closed by LIVE; 0.001 dB or less at VCTL = 0 at every corner (run of 1c49498): met |
| Z4 | a threshold that is a fraction of VDD behind a preamplifier whose gain does not follow VDD spreads the trip over 7.3 dB | sense: trip at VDD, mid-range and the edge, every corner; the crossings | the threshold is the first pair's input offset, a fraction of VREP; trip -19.5 to -17.0 dBm over the corners, -20 to -15.5 dBm over the crossings: met at the corners, one crossing 0.5 dB outside the aim |
| Z5 | 7 dB of hysteresis in RFIN's amplitude gives 4.79 dB in available power at ff_hot | sense: sense_hysteresis at VDD and the edge, every corner | thresholds at 15.4 % and 8.0 % of VREP; 7.0 dB at ff_hot, 8.5 to 11.0 dB elsewhere: met |
| Z6 | a common-source preamplifier's Miller capacitance costs 0.12 to 0.16 dB of S11 | `make sense-cost` (sp and noise with and without the sense) | S21 and NF move under 0.01 dB, S11 0.01 to 0.03 dB to the better side at tt and ss_hot (commit e9ef241): met |
| Z7 | a release found by probes of the hold time takes hours in CI | the sense bench's run time; CI's time | the release read on a falling staircase with the pad held in, the hold from one run; the sense bench takes 3.3 to 3.7 minutes a corner on one core (run of 738214e) |
| L1 | at -40 C, 1.98 V the bias-live detector held VG at VDD | live: live_s21_max, live_high over the supply and temperature ranges, every corner; live_margin_mismatch | S21 20.36 dB or more; LIVEB at most 0.024 VDD (run 1c49498): met |
