# Review table

Each finding of the design review of the plan (R1 to R12), of its second reading (S1) and of the
review of the built first cut (V1, V5, V6 and V7 so far), with the bench, figure or test that
shows it and its last result. The R and S results are from `signoff run signoff/placid_gain.toml`
of 2026-12-22 (verdict SIGNOFF OPEN); the V results are from `signoff sim` of each bench at the
four corners on the same day, after the supply bypass was resized. All are on the schematic with
estimated wire loads, worst over tt, ss_cold, ss_hot and ff_hot unless a corner is named.

| id | finding | shown by | last result |
|---|---|---|---|
| R1 | the output's return through the ground wire closes a loop around the amplifier | stab: k_min, delta_max, ring_db at every corner; the mixer returns to on-chip VSS in every bench | K >= 2.16, abs(Delta) <= 0.9958, ring_db <= -169 dBm: met |
| R2 | stage 2 not at stage 1's current density | sp: vds_mf2_mv at every corner and in the 10 mismatch samples | 0.06 mV nominal; 11.5 mV worst of the samples, over the 5 mV budget (S21 >= 17.4 dB and S11 <= -17.3 dB in the same samples): budget open |
| R3 | the ceiling and the gain turnover with a current-set minimum-gain end | tracker: headroom_v; sp: gain_turnover_db and s21 at 9 VCTL points | headroom 0.073 V (ff_hot), turnover 0.001 dB: met |
| R4 | no overdrive for the feedback devices at ss_cold, 1.62 V | tracker: rf2_min_ohm; sp: gain_range_db at ss_cold | Rf2 25.4 to 42.0 ohm; range 20.3 dB at ss_cold: met |
| R5 | a 0.55 to 0.65 V node window contradicts the gm budget | sp at tt with the operating point read (design notes, *Operating points*) | nodes at 0.683 V, M1 at 15.0 uA/um, gm1 87 mS: met |
| R6 | the S21 budget leaves out output conductance | sp: s21_max_db at ss_hot and ss_cold; match law with gds in the design notes | 17.0 dB (ss_hot), 20.9 dB (ss_cold): met |
| R7 | maximum gain rests on a weak-inversion copy of Vgs | tracker: vrep_offset_mv; sp: the s21_max_mismatch row | 0.18 mV at maximum gain, 2.42 mV at minimum gain; 17.4 dB worst sample: met |
| R8 | nothing provides the IIP3 rise | twotone: iip3_rise_db at every corner, both levels | not measured: IM3 grows 2 dB/dB at maximum gain (model not smooth at Vds = 0); pending |
| R9 | the NF budget does not follow from these currents | noise: nf_max_db at ss_hot, contributors in the bench log | 5.89 dB at ss_hot (6 dB row met, 5.3 dB budget missed), 4.49 dB at tt |
| R10 | the tracker's feed PMOS moves the replica at the ceiling | tracker: vrep_offset_max_mv and vrep_offset_min_mv | 0.18 mV and 2.42 mV: met |
| R11 | start-up left on with EN low | startup: idd_off_ua at every corner | 0.029 uA (ff_hot): met |
| R12 | abs(Delta) near 0.99 at 10 MHz | stab: delta_max | 0.9958 (ff_hot), under 1: met |
| S1 | the extracted-core rows are judged in a configuration that simulates schematics | `vga_core` row of signoff/pending | not built yet: listed |
| V1 | maximum gain rests on feedback devices in weak inversion | twotone: p1db_max_dbm and the IM3 slopes at every corner; make triode-check with its DC sweep | single-tone input P1dB -34.1 dBm (tt), -39.8 (ss_cold), -32.4 (ss_hot), -29.3 (ff_hot) against -33 dBm asked at tt: open; IM3 1.91 to 2.12 dB/dB at maximum gain, no IIP3; lone device d2I/dVds2 -0.20 S/V below and -0.51 S/V above Vds = 0 at Vgs 1.2 V |
| V5 | the func bench read maximum gain before VG had settled | func: vg_spread_max_mv and vg_spread_min_mv (refused above 0.3 mV), vg_settle_us, vg_step_settle_us | windows after settling, spread 0.0002 mV at most; VG settles 1.21 us after EN at ss_cold, 0.41 to 0.96 us elsewhere: reading met, shorter settling at enable open |
| V6 | the supply bypass was damped for one wire, not the 2 nH loop | stab: zsupply_peak_ohm at every corner | CBP 36.4 pF, RBP 8.6 ohm: 9.6 to 10.5 ohm (12.9 ohm at tt before), K unchanged: met |
| V7 | the gain-control law is steep and uses only the upper half of VCTL | sp: control_slope_db_per_v and control_span_v at every corner | 46.7 dB/V and 0.54 V at tt (asked: 30 dB/V or less, 0.6 V or more), 37.6 to 46.3 dB/V and 0.44 to 0.60 V elsewhere: open |
