# Crossings

The locked corners pair slow devices with the low supply and high resistors, and fast devices
with the high supply and low resistors. The specification's ranges allow the other pairings too,
so the benches were run, outside CI, at each of them. The corners are in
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
2026-12-24, each bench in a clone of its own, with the drawn core extracted and the other blocks
from their schematics, at every crossing: sp (with its ten mismatch samples), noise, tracker, stab,
twotone and sense on commit f161ca2 (the tracker's mended bias-live detector), and startup, func,
wake (with its EN-low pulse) and live on commit 1c49498, which adds MLR and returns CLB to VDD:
MLR is off with EN high and CLB is a capacitor: the two commits' sign-off runs agree within
0.002 dB in S21, S11 and NF and within 0.01 in K at the locked corners. The sp, noise and stab figures are the worst of the four forced-sign cases of MF1's and
MF2's Vds.

## Gain, match, noise, tracker, bias and stability

| corner | S21 max (dB) | range (dB) | S11 worst, ends / all 33 points (dB) | NF max (dB) | VG headroom (V) | VREP offset (mV) | reference (uA) | spread (%) | EN-low current (uA) | K min | abs(Delta) max | supply peak (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 24.13 | 41.32 | -12.66 / -10.52 | 3.04 | 0.0261 | 0.71 | 58.8 | 0.0 | 0.0005 | 1.88 | 0.9778 | 10.02 |
| ff_cold_hv | 21.97 | 41.45 | -14.66 / -13.22 | 3.03 | 0.0448 | 0.83 | 84.4 | 0.0 | 0.0068 | 3.69 | 0.9910 | 11.21 |
| ff_cold_highrc | 22.20 | 40.28 | -11.69 / -11.66 | 3.00 | 0.0363 | 0.73 | 61.3 | 0.0 | 0.0042 | 3.01 | 0.9833 | 9.84 |
| ff_hot_lv | 20.05 | 38.11 | -12.28 / -12.28 | 4.97 | 0.0486 | 0.61 | 95.8 | 0.0 | 0.1854 | 3.73 | 0.9869 | 10.71 |
| ss_cold_lowrc | 22.79 | 37.74 | -16.28 / -13.42 | 3.25 | 0.0208 | 0.34 | 66.8 | 0.0 | 0.0003 | 2.42 | 0.9874 | 11.08 |
| ss_hot_lowrc | 21.81 | 36.11 | -13.05 / -12.75 | 5.02 | 0.0323 | 0.35 | 91.3 | 0.0 | 0.0154 | 2.46 | 0.9859 | 10.82 |
| ff_hot_highrc | 20.59 | 38.50 | -9.07 / -9.00 | 4.88 | 0.0484 | 0.96 | 77.8 | 0.0 | 0.3654 | 2.83 | 0.9759 | 10.50 |

Every locked row that the sp, noise, tracker, startup and stab benches print is met at every
crossing, and the project's s11_control and idd_off rows too. The 1.98 V, -40 C pairings, where the
old bias-live detector held the macro at minimum gain, give 21.97 to 24.13 dB of S21 at maximum
gain and a noise figure of 3.00 to 3.04 dB. Figures thinner than at the locked corners:

- S11 at ff_hot_highrc: -9.07 dB at the ends of control and -9.00 dB over the 33 points. The -8 dB
  row holds by 1.0 dB; the -10 dB stretch row is missed there. High poly with fast devices puts Rf1
  at maximum gain furthest above the law's optimum.
- K at ss_cold_hv: 1.88, against 1.89 or more at the locked corners; slow cold devices at 1.98 V
  give the highest maximum gain (24.1 dB). The row's limit is 1.0.
- Mismatch (ten fixed-seed samples at each crossing): every sample meets s21_max_mismatch and
  s11_mismatch at six crossings (worst S21 20.00 dB at ff_hot_lv, worst S11 -9.05 dB at
  ff_hot_highrc). At ss_cold_hv sample 10 did not simulate: its operating point at VCTL = 28/32 in
  the forced case with both Vds below zero failed to converge (gmin and source stepping, then the
  transient operating point), so signoff counts both mismatch rows there as not measured; samples 1
  to 9 ran. The same deck run by hand outside signoff, without its compatibility settings,
  converges; this is listed as not measured, not as met.

## Linearity, strong signals, function and wake-up

| corner | IIP3 max gain, IM3 slope (dBm, dB/dB) | IIP3 min gain, IM3 slope (dBm, dB/dB) | rise (dB) | P1dB min gain (dBm) | output's smallest rise (dB) | gain of -40 dBm, VCTL = VDD (dB) | range (dB) | VG settled after EN (us) | wake overshoot (dB) | within 1 dB after EN (us) | LIVE after EN (us) | over after a 6 ns EN-low pulse (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | -17.08, 2.84 | 6.50, 2.54 | 23.59 | -0.75 | 1.56 | 24.11 | 41.30 | 0.360 | 0.006 | 0.390 | 0.378 | 1.698 |
| ff_cold_hv | -11.28, 3.07 | 9.40, 2.50 | 20.68 | 0.00 | 1.79 | 21.99 | 41.46 | 0.224 | 0.000 | 0.249 | 0.238 | 0.000 |
| ff_cold_highrc | -14.47, 2.97 | 7.53, 2.62 | 22.01 | -0.12 | 1.62 | 22.21 | 40.29 | 0.335 | 0.002 | 0.359 | 0.346 | 1.802 |
| ff_hot_lv | -9.20, 3.11 | 10.96, 2.54 | 20.16 | 0.00 | 1.85 | 20.32 | 38.37 | 0.218 | 0.000 | 0.260 | 0.240 | 0.000 |
| ss_cold_lowrc | -14.94, 2.92 | refused (slopes 2.42, 2.40) | - | 0.00 | 1.65 | 22.78 | 37.73 | 0.284 | 0.002 | 0.390 | 0.364 | 0.000 |
| ss_hot_lowrc | -10.17, 3.36 | refused (slopes 2.41, 2.37) | - | 0.00 | 1.78 | 22.10 | 36.40 | 0.288 | 0.000 | 0.309 | 0.273 | 0.000 |
| ff_hot_highrc | refused (slopes 3.62, 3.59) | 10.49, 2.73 | - | 0.00 | 1.80 | 20.91 | 38.82 | 0.275 | 0.000 | 0.309 | 0.289 | 0.824 |

The IIP3 columns give each end's IM3 slope beside it. The minimum-gain output rises up to 0 dBm at
every crossing, P1dB at minimum gain is -0.75 dBm or more, and the tone's gain, range, start-up and
wake rows hold (wake overshoot 0.006 dB at most; LIVE 0.24 to 0.38 us after EN). The project's row
en_pulse_overshoot (1 dB) is missed at two crossings, listed in signoff/pending: after the 6 ns
EN-low pulse the output stands 1.70 dB (ss_cold_hv) and 1.80 dB (ff_cold_highrc) over its settled
level for a few tens of ns (0.82 dB at ff_hot_highrc, 0 elsewhere). LIVE falls 1.4 to 3.0 ns after
EN and VG stays at VDD meanwhile; a scratch transient at ss_cold_hv (the bench's pulse record with
the bias nodes saved) shows the bias restarting with VBN still at 0.29 V on its bypass and VBP
undershooting to 0.457 V against 0.496 V settled for about 100 ns, so the core's current sources run
high while the gain is at its minimum. The bias's restart after a short EN-low pulse, not the
detector, sets this; no change has been tried for it yet. Three two-tone
runs were refused by the bench's slope window of [2.5, 3.5] dB/dB, so signoff counts that run's rows
(iip3_rise, min_gain_output_rises, p1db_min) as not measured there; the table prints the figures
that the bench wrote before it refused:

- ss_cold_lowrc and ss_hot_lowrc, minimum gain: IM3 slopes 2.37 to 2.42 dB/dB at -20 and -10 dBm
  a tone. Both tones stand over the level sense's trip there, as at the locked corners, where the
  slopes stay inside the window and the sense costs the minimum-gain IIP3 1.1 to 2.4 dB
  (*placid-gain design notes*, *Linearity*); what bends the slope at slow devices with low
  resistors has not been traced.
- ff_hot_highrc, maximum gain: IM3 slopes 3.59 and 3.62 dB/dB at -40 and -30 dBm a tone, as in the
  crossing runs before the level sense (3.57 dB/dB).

The twotone bench's per-level IIP3 at k/8 of the supply is in its logs, not tabled here.

## The level sense

Levels are available power at the board's source, one 1 GHz tone, trips in 0.5 dB steps with the
pad out, releases in 1 dB steps with the pad in:

| corner | trip at VDD / VDD/2 / above the edge (dBm) | release at VDD / above the edge (dBm) | hysteresis, smaller (dB) | engage, longest (ns) | hold (us) | two-tone transitions | current (mA) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | -20.5 / -18.5 / -18.5 | -32 / -32 | 11.5 | 53.2 | 1.71 | 1 | 0.63 |
| ff_cold_hv | -19.0 / -17.0 / -17.5 | -26 / -26 | 7.0 | 48.7 | 0.94 | 1 | 0.94 |
| ff_cold_highrc | -21.0 / -19.5 / -19.5 | -31 / -31 | 10.0 | 46.8 | 1.59 | 1 | 0.70 |
| ff_hot_lv | -18.5 / -16.5 / -16.5 | -25 / -25 | 6.5 | 40.8 | 0.94 | 1 | 1.00 |
| ss_cold_lowrc | -17.5 / -16.0 / -15.5 | -25 / -25 | 7.5 | 55.4 | 0.99 | 1 | 0.68 |
| ss_hot_lowrc | -17.5 / -16.0 / -16.0 | -26 / -26 | 8.5 | 17.6 | 1.16 | 1 | 0.91 |
| ff_hot_highrc | -21.0 / -19.0 / -19.5 | -30 / -30 | 9.0 | 53.0 | 1.79 | 1 | 0.85 |

At every crossing nothing trips at -22 dBm, the release stands 6.5 dB or more under the trip, the
pad engages within 56 ns, and two tones 10 MHz apart at -18 and -24 dBm each make one pad
transition. The trip misses its project rows at four crossings, listed here and in signoff/pending:

- sense_trip_low (-20 dBm) at VCTL = VDD: -20.5 dBm at ss_cold_hv, -21.0 dBm at ff_cold_highrc and
  at ff_hot_highrc. At maximum gain the core's input match is best, so RFIN carries the most
  voltage per unit of available power and the sense trips lowest (design review Y2: the trip moves
  1 to 2 dB with VCTL). At the two 1.98 V, -40 C pairings the old detector had held the macro at
  minimum gain, so the crossing runs before it did not see this.
- sense_trip_high (-16 dBm) at ss_cold_lowrc: -15.5 dBm above the pad's edge. Low resistors and
  capacitors with slow devices lower the tap's ratio and the preamplifier's gain (*Design
  failures*, entry 62). The trip still sits under the level at which the output stops rising (about
  -13 dBm at ss_cold).

The hold is shortest at the fast corners with high supply or low resistors (0.94 us).

## The bias-live detector

The live bench (S21 at maximum gain and LIVE with the bias running, at 1.62, 1.8 and 1.98 V and
-40, 27 and 105 C each, and LIVEB over 20 fixed-seed mismatch samples at 1.98 V, -40 and 27 C) was
run at every crossing too: S21 20.10 dB or more, LIVE at the supply everywhere, LIVEB 0.026 of the
supply or less in every sample.
