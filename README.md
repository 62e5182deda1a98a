# placid-gain

placid-gain is a 1 GHz receive variable-gain amplifier macro in SKY130 for a wireless sensor-hub
chip, running from 1.62 to 1.98 V over -40 to 105 C. Two common-source stages (nfet_01v8_lvt with
pfet_01v8 loads) carry triode shunt-feedback devices whose gates share one voltage VG, so both
feedback resistances move together on the law that keeps the 50-ohm input match over the whole gain
range. One control voltage VCTL sets the gain and EN powers the macro down. The technique is the
two-stage variable local shunt-feedback amplifier of *A Radio Frequency Variable-Gain Amplifier*
(Piriyaoksombut, 1995), sections 3.5 and 4, carried from bipolar into 1.8 V CMOS.

The macro is built for strong signals, as a node beside its gateway needs. A 17 dB input
attenuator engages between the pad and the core at the bottom of the control range, and a level
sense, which taps the pad node ahead of the attenuator, engages it at any control voltage when the
input reaches about -18 dBm (available power) and releases it about 7 to 11 dB lower after a hold of
1 to 2 us. At the map bench's points (VCTL = k/4 and just above the pad's edge, -40 to 0 dBm)
the output rises with the input and never falls as VCTL rises, at every corner; the full map
(2 dB steps, k/8) finds two sags inside the sense's trip band, -20 to -16 dBm, which stand open
(*What is open*). EN low powers the macro
down at any control voltage and parks it at minimum gain with the pad in, so power-up can only
under-gain. This release has the gain stages drawn: both stages with their feedback devices and DC
blocks are one Magic cell, vga_core, and every locked row is simulated with it extracted; the input
attenuator, the level sense, the gate-drive tracker, the bias and the supply bypass are schematics
with estimated wire loads. A Verilog-A model of the whole macro (`model/placid_gain.va`) takes its
parameters from block simulations of the extracted core, the attenuator and the tracker at each
corner and agrees with the transistors' S21 within 0.45 dB; it carries neither the level
sense nor stage 2's large-signal limit, so every large-signal figure here is the transistors'. The
long small-signal and two-tone records run on it. The datasheet is docs/datasheet.md.

## Block diagram

```
 board                 |  chip (on-chip VSS node = vss)                  vga_core (drawn)
 50R  1nH  RFIN        |  input_attenuator        gain_stage1                  gain_stage2
 src -~~~~-+--[200f]--+-RA-+- RFA -CIN- g1 -+-[M1]-vss   d1 = g2 --+-[M2]-vss    d2 -COUT- RFOUT -+- 50R --- vss
           |          +MAS-+  |             |  MP1 load   |        |  MP2 load  |                 +- 300f --- vss
           |          |      MAP+RB         +-RS1-+-MF1---+        +-RS2-+-MF2--+
           |          |       |vss                +-RP1---+              +-RP2--+   (MF1, MF2: body at VREP)
           |          |   (MAS on, MAP off         |VG                   |VG
           |          |    above the edge; 17 dB below it, or when the sense trips)
           |          +-[50f]- level_sense: preamplifier, three pairs against a threshold of 15.4 %
           |                   (trip) or 8.0 % (release) of VREP, held peak, comparator, 1-2 us
           |                   release timer -> drives N1, N2 (the pad's gates) and CEN directly
 board gnd -~~~~- vss   gate_tracker: MS holds VG at VREP at VCTL = VDD (MF off, RP sets the gain);
   1nH                   below it VG = VREP + Vgs(MD) + I RD, steered by VCTL against VREF; MK (behind
                         MKE, on with EN) takes VG near VDD at VCTL = 0; until the bias is live
                         (EN low too) MCG holds VG at VDD, so the macro wakes at minimum gain;
                         replica MR (20 of M1's fingers) gives VREP
 board vdd -~~~~- vdd   bias_cgm: constant-gm beta multiplier, start-up, EN switches -> VBP VBN VREF
   1nH                  supply_bypass: CBP 36.4 pF (MIM) + RBP 8.6 ohm, VDD to VSS
```

## Ports

| port | kind | function |
|---|---|---|
| RFIN | in | on-chip pad node, after the 200 fF pad and the 1 nH input wire |
| RFOUT | out | after the output DC block; the mixer (50 ohm, 300 fF) returns to on-chip VSS |
| VCTL | in | gain control: VCTL = VDD gives maximum gain, 0 V minimum gain |
| EN | in | enable, CMOS level; low turns every current off at any VCTL |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | on-chip ground |

## Results

Every locked row at each corner, from `signoff run signoff/placid_gain.toml` (signoff 1.6c) of
2026-12-24 on commit 1c49498, the sign-off run from which the datasheet, the design notes' wake
table and the review rows were made (the model cards, long records and full maps stay those of the
run of commit 257c001, which they name). The last run, by `.ci/run` on a fresh clone of commit
0a4df53 (the same circuits and benches; its commits after 1c49498 touch the wake post's and the
datasheet script's code layout, the tests and the documents), ended SIGNOFF OPEN in 25.3 minutes
with a values.csv identical, row by row, to that of 1c49498. Verdict OPEN: every row is met at every corner, and what is open in the
sign-off is one planted fault that no longer catches anything (below, and *What is open*). Every row was simulated with the drawn core extracted
(Magic, capacitance only, each device's fingers merged by `make extracted`) and the input
attenuator, level sense, tracker, bias and bypass from their schematics; signoff marks such a run
"schematic" in its own tables because those blocks have no layout. The sp, noise and stab rows are
the worst of four forced-sign cases of MF1's and MF2's Vds. The model_agreement row compares the
Verilog-A model with that netlist (its bench fits the model from block simulations of it at each
corner); every other figure is the transistors'. The drawn core alone, `signoff run
signoff/vga_core.toml` in the same CI run, ends in SIGNOFF PASS: zero DRC errors, an LVS match,
and S21 at maximum gain of 20.82 dB or more at every corner. The tables were made by
`tools/results_table.py` from the run's `build/signoff/placid_gain/spec/values.csv`, with the
locked limits and with the project's own rows of signoff/placid_gain.toml.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | result |
|---|---|---|---|---|---|---|---|
| s21_max | min 10 dB | 22.7 | 22.75 | 21.36 | 20.82 | core extracted | met |
| gain_range | min 12 dB | 40.15 | 38.06 | 36.13 | 39.57 | core extracted | met |
| s11 | max -8 dB | -13.16 | -11.74 | -8.777 | -12.63 | core extracted | met |
| nf_max | max 6 dB | 3.898 | 3.248 | 5.113 | 4.799 | core extracted | met |
| iip3_rise | min 6 dB | 22.07 | 22.91 | 19.89 | 21.69 | core extracted | met |
| power | max 35 mW | 30.86 | - | - | - | core extracted | met |
| s11_stretch | max -10 dB | -13.16 | -11.74 | -8.777 (missed) | -12.63 | core extracted | stretch, missed |
| nf_slope_stretch | max 1.0 dB/dB | 0.7831 | 0.8344 | 0.8564 | 0.9652 | core extracted | stretch, met |
| stability_k | min 1.0  | 2.502 | 2.008 | 1.891 | 3.527 | core extracted | met |
| stability_delta | max 1.0  | 0.9845 | 0.9766 | 0.9741 | 0.9841 | core extracted | met |
| startup_alive | min 10 uA | 76.09 | 49.6 | 67.07 | 108.3 | core extracted | met |
| startup_agree | max 2 % | 0 | 0 | 0 | 0 | core extracted | met |
| tracker_ceiling | max 0.1 V | 0.0361 | 0.018 | 0.028 | 0.059 | core extracted | met |
| function_typical | min 10 dB | 22.82 | - | - | - | core extracted | met |
| function_range | min 12 dB | 40.26 | 38.03 | 36.47 | 39.84 | core extracted | met |
| s21_max_mismatch (10 samples) | min 10 dB | 22.51 | - | - | - | core extracted | met |
| s11_mismatch (10 samples) | max -8 dB | -13.02 | - | - | - | core extracted | met |
| model_agreement | max 1.0 dB | 0.453 | 0.355 | 0.29 | 0.325 | model vs core extracted | met |

A dash is a corner that the row does not name (power and function_typical are typical-only, the
mismatch rows run 10 fixed-seed samples at tt). The IIP3 rise is 1.1 to 2.4 dB lower than before
the level sense: at minimum gain the two tones stand over its trip, and its tap and preamplifier
add their own distortion at RFIN (with the tap lifted, the minimum-gain IIP3 at tt reads 11.25 dBm
against 8.87 dBm; `tools/iip3_contributors.py` on this run's twotone bench). The power row now
includes the sense's 0.8 mA at tt. The project's own rows, which the specification does not hold
but a user of the macro needs (power-down at any control voltage, the match over the whole control
range, strong signals at minimum gain and over the whole control range, the level sense, the
wake-up, a short EN-low pulse on the running macro and the tracker's bias-live detector over supply
and temperature), from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | result |
|---|---|---|---|---|---|---|---|
| idd_off | max 1 uA | 0.004599 | 0.000256 | 0.01485 | 0.3577 | core extracted | met |
| s11_control | max -8 dB | -12.1 | -10.55 | -8.242 | -12.63 | core extracted | met |
| min_gain_output_rises | min 0 dB | 1.743 | 1.425 | 1.677 | 1.884 | core extracted | met |
| p1db_min | min -10 dBm | 0 | -1.92 | 0 | 0 | core extracted | met |
| map_out_sag | max 1 dB | 0 | 0 | 0 | 0 | core extracted | met |
| map_vctl_rise | min 0 dB | 0.147 | 0.421 | 0.269 | 0.072 | core extracted | met |
| sense_trip_high | max -16 dBm | -18 | -17 | -17.5 | -17 | core extracted | met |
| sense_trip_low | min -20 dBm | -19.5 | -19 | -19 | -19 | core extracted | met |
| sense_hysteresis | min 5 dB | 8.5 | 10 | 11 | 7 | core extracted | met |
| sense_engage | max 100 ns | 35.9 | 35.6 | 54.4 | 45.2 | core extracted | met |
| sense_two_tones | max 1  | 1 | 1 | 1 | 1 | core extracted | met |
| wake_overshoot | max 1 dB | 0.001 | 0.011 | 0 | 0 | core extracted | met |
| live_s21_max (worst over temp -40 to 105, vdd 1.62 to 1.98) | min 10 dB | 21.66 | 21.68 | 21.68 | 20.36 | core extracted | met |
| live_high (worst over temp -40 to 105, vdd 1.62 to 1.98) | min 0.9  | 1 | 1 | 1 | 1 | core extracted | met |
| live_margin_mismatch (20 samples) (worst over temp -40 to 27, vdd 1.98) | max 0.25  | 0.02408 | - | - | - | core extracted | met |
| en_pulse_overshoot | max 1 dB | 0 | 0 | 0 | 0 | core extracted | met |

A p1db_min of 0 dBm is a lower bound: the sweep stops at 0 dBm without compressing 1 dB there.
The live rows run the whole macro at DC and 1 GHz at every crossing of 1.62, 1.8 and 1.98 V with
-40, 27 and 105 C at each corner's devices and passives (the locked corners never pair -40 C with
1.98 V, where the detector once held the macro at minimum gain: *Design failures*, entry 67); each
cell is the worst over that grid.
The map rows read one 1 GHz tone from -40 to 0 dBm at VCTL = k/4 and 20 mV above the pad's edge:
within each pad state the output never falls as the input rises, and at every input level it
never falls as VCTL rises (map_vctl_rise, the smallest step, is the plant a level loop sees). The
stretch row s11_stretch is missed at ss_hot (-8.78 dB against -10); it gates nothing, and the
binding s11 row holds there by 0.78 dB.

Six planted faults run in CI; five are caught. RS1 sized by the first-order law fails s11_control
(-7.15 dB at tt); MF1 sized by the law's ratio the wrong way fails model_agreement (1.95 dB at tt);
MS wired past its series switch MSE fails idd_off (35 to 145 uA); the level sense's tap on the
attenuator's output fails sense_hysteresis (1 dB at tt); VG's power-down level back at VSS fails
wake_overshoot (21.7 dB at tt); and a via left out of the d1 strap fails LVS of the core (in the
vga_core configuration). The faults that need a long bench are judged at tt through `signoff sim`
of that bench, to hold CI's time (each such fault's bench then runs twice, clean and planted); the
run of commit 738214e judged each of them against its row at all four corners and caught each one,
the sense's and the wake's faults at every corner (that run's corners for the other two were not
kept). The sixth, the tracker's EN switch MKE left out,
is no longer caught: since MCG holds VG at VDD with EN low, MK has no voltage across it, and
idd_off reads the same with it as without it (0.36 uA at ff_hot). It stays in, listed in
signoff/pending, which makes the verdict OPEN.

Figures from the model are only those of the model_agreement row above, the model bench's other
printed agreements (S11, NF, IIP3 at both ends; *placid-gain design notes*, *The Verilog-A model*)
and the long records in docs/records/, each of which names its date, commit and card. The full
large-signal maps in docs/records/map_CORNER.md are the transistors'.

## Set-up and use

The machine needs ngspice, OpenVAF, xschem, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT` and the `signoff` command, which is the project's sign-off tool: only its last line
`SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything that fails is on the
pending list. Two commands do all set-up on a fresh machine (netlists from the xschem leaves, the
drawn core and its extraction, the model compiled by OpenVAF, and a Python venv with numpy, scipy,
scikit-rf and matplotlib):

```
make sp      # the main job: the sp bench at tt, S21 and S11 at both ends of control
make test    # the pytest cases of the measurement code, the model's fits and the datasheet script
```

Other targets: `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner (BENCH=model runs
the model's fit and comparison), `make signoff` runs the whole sign-off of both configurations, as
CI does (`.ci/run`), `make model` compiles the Verilog-A model, `make layout` draws the core,
`make extracted` extracts it, `make coupling` prints the drawn g1-d2 capacitance,
`make layout-png` remakes the layout picture and `make triode-check` runs the kit check of a lone
feedback device at Vds = 0 (its distortion slopes, and which small-signal terms jump between
Vds = -1 uV and +1 uV). `make iip3-contributors CORNER=ss_hot` tabulates IM3 and IIP3 at both
ends with each nonlinear device of the core and the attenuator linearised in turn and the level
sense's tap lifted, and `make stage-compression CORNER=tt` prints each stage's share of the
compression at minimum gain; both run the twotone bench first and work on scratch copies of its deck. `make map-full
CORNER=tt` runs the full large-signal map on the transistors (VCTL = k/8 of the supply and four
points around the pad's edge, 2 dB steps from -40 to 0 dBm; about 20 minutes a corner with two ngspice runs at a time)
and writes docs/records/map_CORNER.md and .csv, and `make sense-cost BENCH=noise CORNER=tt` reruns
the sp or noise bench without the level sense to print what it costs. After a sign-off run, `make model-cards RUN_LABEL="..."` copies its
fitted model cards to `model/cards/` and `make datasheet RUN_LABEL="..."` remakes the datasheet's
figures and tables from it. The crossings of the supply, temperature and process ranges that the locked
corners leave out run with `signoff sim crossings/crossings.toml BENCH --corner CORNER`
(docs/crossings.md).

Long records of the Verilog-A model, which CI does not run, one corner at a time, on the committed card
model/cards/CORNER.spice unless `CARD=` names another (tools/records.py, decks in benches/records/):

```
make gain-step CORNER=tt      # -40 dBm tone, VCTL to 0 V at 1 us and back at 3 us: envelope, gains, settling
make twotone-long CORNER=tt   # two-tone sweeps -60 to -16 dBm at both ends, IIP3 at VCTL = k/8 of the supply
```

Each writes docs/records/gain_step_CORNER.md or twotone_long_CORNER.md (and twotone_long_CORNER.csv,
columns end,pin_dbm,fund_dbm,im3_dbm after one `#` line naming its generator) with the date, commit,
corner and card; a failed run still writes its record, states why, and the target exits non-zero.

## Layout of the repository

| path | content |
|---|---|
| `xschem/` | the seven leaf blocks (two gain stages, input attenuator, level sense, tracker, bias, bypass), one schematic each, with the reasons for their sizes beside the devices |
| `spice/placid_gain.spice` | the top level with estimated wire loads on the nets between blocks |
| `spice/vga_core.spice` | the drawn core's schematic: the two gain stages in one subcircuit |
| `layout/vga_core.tcl` | the drawn core, one Magic script on the kit's device generators (`make layout`) |
| `benches/` | plain ngspice decks, one for each bench, and their post scripts; `benches/model/` and `benches/model.py` are the model bench, `benches/records/` the decks of the model's long records |
| `model/` | the Verilog-A model and its fitted cards per corner (`model/cards/`, generated) |
| `placid_meas/` | measurement code: raw files, S-parameters, noise figure, IIP3, compression, K and Delta, settling, the control law, supply impedance, the large-signal map, the level sense's trips and the wake-up |
| `tests/` | pytest cases; `tests/cases/` holds the decks they simulate |
| `signoff/` | the sign-off configurations (the macro, and the drawn core alone), the locked limits (equal copies) and the pending list |
| `crossings/` | the crossing corners, a configuration that includes the macro's and adds corners only |
| `tools/` | the results table, the datasheet generator, the triode kit check, the finger merge of the extracted core, the layout picture, the drawn g1-d2 coupling, the model's long records (`records.py`), the IM3 contributor table, the compression by stage, the full large-signal map (`map_full.py`) and the level sense's cost (`sense_cost.py`) |
| `docs/` | the datasheet and its figures, design notes, the review table, the crossings, the failures met, the long records and full maps (`docs/records/`), the layout picture |
| `doc/design_review.rst` | the findings of each design review held on the project's changes, with their fixes |

## What is open

`signoff/pending` holds seven rows: the planted fault tracker_en_switch, which the wake at minimum
gain made harmless (above), two sags that the full large-signal map finds between the CI map
bench's points, and four findings at the crossings (below). Every locked row and every project
row is met at every locked corner, and no
part of the specification is left unbuilt. There is no logic in this macro: EN drives transistor
switches in bias_cgm, the tracker, the attenuator and the level sense, so there is no RTL, no
OpenROAD flow and no logic fault. What the figures leave open:

- The full large-signal map (`make map-full`, docs/records/map_CORNER.md; on the sign-off run of
  257c001) finds two sags that the CI map bench's levels and VCTL points step over (*Design
  failures*, entry 66). At -18 dBm in, the output falls 9.4 to 9.9 dB as VCTL rises at ss_cold,
  ss_hot and ff_hot, because the sense trips 1 to 2 dB lower in available power at high VCTL than
  at mid-range: an input inside that band is a range change for a level loop in either direction.
  Just below the pad's edge, where VCTL has engaged the pad in part, the sense completes it at
  -18 dBm and the output sags 2.19 dB (tt) and 2.76 dB (ss_hot) within the pad-in state, against
  the 1 dB of map_out_sag. No mechanism has been tried for either yet.
- CI took 23.8 minutes on 8 cores (`.ci/run` on a fresh clone of commit 257c001; the sign-off's
  benches 12.8 minutes, the faults 7.1), 28.9 minutes on 2a3cc67 (benches 15.4, faults 9.8) and
  24.5 minutes on cd8ff7f (benches 12.5, faults 8.3), against the 20 minutes asked (*Design
  failures*, entry 65); the runs with the live bench and the wake's EN pulse added, on fresh
  clones of 91bacad and 0a4df53, took 25.3 minutes each (benches 13.3 to 14.1, faults 7.7 to 8.3). It was 35 minutes before
  the fault runs moved to tt and the map and two-tone records to coarser steps.
- The -10 dB stretch row of S11 is missed at ss_hot (-8.78 dB, the worst of the four forced
  cases); the binding -8 dB row holds there with 0.78 dB to spare (*Design failures*, entry 39).
- The input attenuator engages in one steep step: S21 rises 472 to 593 dB/V at its steepest over
  the corners (5 mV steps across the edge, sp bench). A level loop must treat the step as a range
  change until the pad is segmented; the level sense engages the pad by the input's level anyway,
  from about -18 dBm, at any VCTL.
- At the crossings of docs/crossings.md (benches run outside CI on commits f161ca2 and 1c49498)
  four things are not met or not measured, each a row of signoff/pending: the level sense trips at
  -20.5 to -21.0 dBm at VCTL = VDD at three crossings (against -20 dBm) and at -15.5 dBm above the
  pad's edge at one (against -16 dBm); after a 6 ns EN-low pulse the output stands 1.70 and 1.80 dB
  over its settled level at ss_cold_hv and ff_cold_highrc (against 1 dB), while the bias restarts;
  the twotone bench refuses three crossings by its IM3 slope window, so their IIP3 rise is not
  measured; and one of ten mismatch samples of the sp bench at ss_cold_hv does not converge. Every locked row those benches print is met at every crossing. At the locked
  corners the sense trips at -19.5 to -17.0 dBm and holds for 1.0 to 2.0 us (0.94 us at the
  fastest crossing). Mismatch of the sense is not in CI: ten fixed-seed samples at tt (scratch
  configuration, design notes) trip at -20.0 to -16.5 dBm and all release.
- The tracker's EN switch MKE no longer serves power-down (MCG holds VG at VDD with EN low); it
  stays in the schematic, costing the ceiling 1 to 4 mV.
- The input attenuator, the level sense, the tracker, the bias and the bypass are schematics;
  their drawing, the macro's assembly, its area, its reverse isolation and the coupling sums
  (design review of the drawn macro, W5 and W6) come with the drawing of the whole macro.
- The Verilog-A model carries neither the level sense nor stage 2's large-signal limit; its
  distortion is one cubic, so every large-signal figure here is the transistors'.
