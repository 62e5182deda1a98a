# Crossings

The locked corners pair slow devices with the low supply and high resistors, and fast devices
with the high supply and low resistors. The specification's ranges allow the other pairings too,
so each block's shortest bench was run once, outside CI, at each of them. The corners are in
crossings/crossings.toml, which includes signoff/placid_gain.toml and adds only corners, so the
same benches, cells and locked rows are judged there:

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 105 C | low |
| ff_cold_hv | ff | 1.98 V | -40 C | low |
| ss_cold_lowrc | ss | 1.62 V | -40 C | low |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low |
| ff_hot_highrc | ff | 1.98 V | 105 C | high |
| ff_cold_highrc | ff | 1.98 V | -40 C | high |

Each figure below comes from `signoff sim crossings/crossings.toml BENCH --corner CORNER`, run on
2026-12-23 on commit 81a7c11, with the drawn core extracted and the other blocks from their
schematics. The benches are sp for the gain stages (with its ten mismatch samples), tracker for the
gate-drive tracker, startup for the bias and stab for the supply bypass.

| corner | S21 max (dB) | range (dB) | S11 worst (dB) | VG headroom (V) | VREP offset (mV) | reference (uA) | spread (%) | EN-low current (uA) | K min | abs(Delta) max | supply peak (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 24.47 | 24.15 | -14.37 | 0.0242 | 1.24 | 58.8 | 0.0 | 0.000 | 1.90 | 0.9918 | 10.11 |
| ff_hot_lv | 20.80 | 22.20 | -13.72 | 0.0456 | 0.98 | 95.9 | 0.0 | 0.020 | 3.58 | 0.9954 | 10.80 |
| ff_cold_hv | 22.34 | 24.44 | -14.40 | 0.0413 | 1.36 | 84.5 | 0.0 | 0.000 | 3.54 | 0.9962 | 11.28 |
| ss_cold_lowrc | 23.21 | 21.27 | -14.88 | 0.0196 | 0.78 | 66.9 | 0.0 | 0.000 | 2.20 | 0.9954 | 11.15 |
| ss_hot_lowrc | 22.61 | 20.79 | -15.99 | 0.0305 | 0.96 | 91.3 | 0.0 | 0.004 | 2.35 | 0.9949 | 10.91 |
| ff_hot_highrc | 21.33 | 21.87 | -9.61 | 0.0449 | 1.42 | 77.9 | 0.0 | 0.029 | 2.83 | 0.9911 | 10.69 |
| ff_cold_highrc | 22.53 | 22.92 | -13.16 | 0.0335 | 1.20 | 61.3 | 0.0 | 0.000 | 2.99 | 0.9923 | 9.93 |

At 1.98 V and -40 C the macro as it stands stays at minimum gain, because the tracker's bias-live
detector holds VG at VDD; the crossing tables predate that detector. On the circuit of commit
81a7c11 the mismatch rows held too (worst sample: S21 20.57 dB at ff_hot_lv, S11 -9.58 dB at
ff_hot_highrc), and two figures were thinner than at the locked corners:

- S11 at maximum gain, ff_hot_highrc: -9.61 dB (-9.58 dB in the worst sample). The -8 dB row holds
  by 1.6 dB; the -10 dB stretch row is missed there. High poly with fast devices puts Rf1 at
  maximum gain furthest above the law's optimum (a from gm is 0.64, the drawn ratio 0.556). It is
  a stretch row, so no case is added to the configuration.
- K at ss_cold_hv: 1.90, against 2.03 or more at the locked corners; slow cold devices at 1.98 V
  give the highest maximum gain of all (24.5 dB). The row's limit is 1.0.

The crossings run no noise, twotone, func or power bench. No crossing missed a row, so none was
kept as a row of the project's configuration.

## The input attenuator, the tracker's power-down and the forced cases at the crossings

The input attenuator and the tracker's EN switch were added after the table above, and the sp
bench now takes the worst of four forced-sign cases. Their benches were run again at every
crossing, once, outside CI: twotone (the attenuator's bench: the minimum-gain sweep to 0 dBm and
the IIP3 at both ends), tracker and startup on 2026-12-23 on commit 72ea5e9, and sp on commit
e457d00 (the calibrated forcing), each `signoff sim crossings/crossings.toml BENCH --corner CORNER`
in a separate worktree, with the drawn core extracted and the other blocks from their schematics.
The attenuator's first control stage had 27.5 kohm of degeneration at 72ea5e9 and 12 kohm at
e457d00; that moves only where the pad engages and MAP's leak at maximum gain, not the ends of the
minimum-gain sweep.

| corner | IIP3 max / min gain (dBm) | rise (dB) | P1dB min gain (dBm) | output's smallest rise (dB) | VG headroom (V) | EN-low current (uA) | S21 max (dB) | range (dB) | S11 at the ends / over the range (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | -17.08 / 9.07 | 26.14 | -0.58 | 1.56 | 0.0259 | 0.0002 | 24.10 | 41.32 | -12.62 / -11.61 |
| ff_hot_lv | -8.85 / 12.54 | 21.39 | 0 or above | 1.85 | 0.0484 | 0.0199 | 20.06 | 38.06 | -12.30 / -12.30 |
| ff_cold_hv | -11.35 / 12.40 | 23.75 | 0 or above | 1.79 | 0.0446 | 0.0002 | 21.97 | 41.45 | -14.78 / -13.37 |
| ss_cold_lowrc | -14.94 / 8.19 | 23.14 | 0 or above | 1.64 | 0.0206 | 0.0001 | 22.77 | 37.70 | -16.35 / -13.59 |
| ss_hot_lowrc | -10.09 / 9.41 | 19.50 | 0 or above | 1.78 | 0.0321 | 0.0042 | 21.81 | 36.06 | -13.04 / -12.73 |
| ff_hot_highrc | refused / 11.46 | refused | 0 or above | 1.80 | 0.0482 | 0.0289 | 20.60 | 38.50 | -9.07 / -8.99 |
| ff_cold_highrc | -14.48 / 9.64 | 24.11 | 0 or above | 1.62 | 0.0361 | 0.0002 | 22.19 | 40.28 | -11.72 / -11.68 |

The minimum-gain output rises up to 0 dBm at every crossing, and every power-down, ceiling and
start-up row holds, and the project's s11_control row too. The first sp run at ss_cold_hv, with
fixed forcing currents, was refused by its forced-side check at VCTL = 27/32 (*Design failures*,
entry 43); with the calibrated forcing it runs, and the table gives that run. One bench refused a
figure, which is listed here, not waived:

- twotone at ff_hot_highrc: the maximum-gain IM3 slope is 3.57 dB/dB, outside the bench's
  [2.5, 3.5], so no maximum-gain IIP3 and no rise is printed there; the minimum-gain end measures
  cleanly (slope 2.88, IIP3 11.46 dBm).

S11 at ff_hot_highrc is -9.07 dB with the attenuator and the forced cases (-9.61 dB unforced and
without the attenuator before), which holds the -8 dB row and misses the -10 dB stretch row, as
before. No crossing was added as a row of the project's configuration.

## The level sense at the crossings

The level sense engages the pad by the input's level at any VCTL. Its bench was run once at every
crossing, outside CI: `signoff sim crossings/crossings.toml sense --corner CORNER` on 2026-12-23 on
the circuit of commit e9ef241 (the sense with its preamplifier), with the drawn core extracted and
the other blocks from their schematics. Levels are available power at the board's source, one
1 GHz tone, trips in 0.5 dB steps with the pad out, releases in 1 dB steps with the pad in:

| corner | trip at VDD / VDD/2 / above the edge (dBm) | release at VDD / above the edge (dBm) | hysteresis, smaller (dB) | engage, longest (ns) | hold (us) | two-tone transitions | current (mA) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | -18.5 / -18.5 / -18.5 | -32 / -32 | 13.5 | 13.5 | 1.71 | 1 | 0.63 |
| ff_hot_lv | -18.5 / -16.5 / -16.5 | -25 / -25 | 6.5 | 40.8 | 0.94 | 1 | 1.00 |
| ff_cold_hv | -17.5 / -17.5 / -17.5 | -26 / -26 | 8.5 | 27.7 | 0.94 | 1 | 0.94 |
| ss_cold_lowrc | -17.5 / -16.0 / -15.5 | -25 / -25 | 7.5 | 55.4 | 0.99 | 1 | 0.68 |
| ss_hot_lowrc | -17.5 / -16.0 / -16.0 | -26 / -26 | 8.5 | 17.6 | 1.16 | 1 | 0.91 |
| ff_hot_highrc | -20.0 / -19.5 / -19.5 | -30 / -30 | 10.0 | 52.1 | 1.79 | 1 | 0.85 |
| ff_cold_highrc | -19.5 / -19.5 / -19.5 | -31 / -31 | 11.5 | 22.2 | 1.59 | 1 | 0.70 |

At every crossing nothing trips at -22 dBm, the release stands 6.5 dB or more under the trip, the
pad engages within 56 ns, and two tones 10 MHz apart at -18 and -24 dBm each make one pad
transition. One row is missed, and listed here rather than kept as a row of the project's
configuration:

- sense_trip_high at ss_cold_lowrc: -15.5 dBm above the pad's edge against the aim of -16 dBm (the
  trip within 2 dB of -18 dBm). Low resistors and capacitors with slow devices lower the tap's ratio
  and the preamplifier's gain (*Design failures*, entry 62). The trip still sits under the level at
  which the output stops rising (about -13 dBm at ss_cold), so the map's rows are not at risk there.

The hold is shortest at the fast corners with high supply or low resistors (0.94 us).
