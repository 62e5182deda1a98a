# placid-gain

placid-gain is a 1 GHz receive variable-gain amplifier macro in SKY130 for a wireless sensor-hub
chip, running from 1.62 to 1.98 V over -40 to 105 C. Two common-source stages (nfet_01v8_lvt with
pfet_01v8 loads) carry triode shunt-feedback devices whose gates share one voltage VG, so both
feedback resistances move together on the law that keeps the 50-ohm input match over the whole gain
range. One control voltage VCTL sets the gain and EN powers the macro down. The technique is the
two-stage variable local shunt-feedback amplifier of *A Radio Frequency Variable-Gain Amplifier*
(Piriyaoksombut, 1995), sections 3.5 and 4, carried from bipolar into 1.8 V CMOS.

The macro is built for strong signals: at the bottom of the control range a 17 dB input
attenuator engages between the pad and the core, so that at minimum gain the output keeps rising
up to 0 dBm in at every corner, and EN powers the macro down at any control voltage. This release
has the gain stages drawn: both stages with their feedback devices and DC blocks are one Magic
cell, vga_core, and every locked row is simulated with it extracted; the input attenuator, the
gate-drive tracker, the bias and the supply bypass are schematics with estimated wire loads. A
Verilog-A model of the whole macro (`model/placid_gain.va`) takes its parameters from block
simulations of the extracted core, the attenuator and the tracker at each corner and agrees with
the transistors' S21 within 0.47 dB; the long records run on it. The datasheet is
docs/datasheet.md.

## Block diagram

```
 board                 |  chip (on-chip VSS node = vss)                  vga_core (drawn)
 50R  1nH  RFIN        |  input_attenuator        gain_stage1                  gain_stage2
 src -~~~~-+--[200f]--+-RA-+- RFA -CIN- g1 -+-[M1]-vss   d1 = g2 --+-[M2]-vss    d2 -COUT- RFOUT -+- 50R --- vss
           |          +MAS-+  |             |  MP1 load   |        |  MP2 load  |                 +- 300f --- vss
           |                 MAP+RB         +-RS1-+-MF1---+        +-RS2-+-MF2--+
           |                  |vss                +-RP1---+              +-RP2--+   (MF1, MF2: body at VREP)
           |          (MAS on, MAP off above the       |VG                   |VG
           |           bottom of VCTL; 17 dB below it)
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
2026-12-23 on the sources of commit e457d00, verdict SIGNOFF PASS. Every row was simulated with
the drawn core extracted (Magic, capacitance only, each device's fingers merged by
`make extracted`) and the input attenuator, tracker, bias and bypass from their schematics;
signoff marks such a run "schematic" in its own tables because those blocks have no layout. The
sp, noise and stab rows are the worst of four forced-sign cases of MF1's and MF2's Vds. The
model_agreement row compares the Verilog-A model with that netlist (its bench fits the model from
block simulations of it at each corner); every other figure is the transistors'. The drawn core
alone, `signoff run signoff/vga_core.toml` of 2026-12-23 on the same sources, ends in SIGNOFF
PASS: zero DRC errors, an LVS match, and S21 at maximum gain of 20.84 dB or more at every corner.
The tables were made by `tools/results_table.py` from the run's
`build/signoff/placid_gain/spec/values.csv`, with the locked limits and with the project's own
rows of signoff/placid_gain.toml.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | result |
|---|---|---|---|---|---|---|---|
| s21_max | min 10 dB | 22.7 | 22.72 | 21.36 | 20.84 | core extracted | met |
| gain_range | min 12 dB | 40.13 | 38.03 | 36.1 | 39.57 | core extracted | met |
| s11 | max -8 dB | -13.17 | -11.7 | -8.748 | -12.67 | core extracted | met |
| nf_max | max 6 dB | 3.892 | 3.249 | 5.107 | 4.778 | core extracted | met |
| iip3_rise | min 6 dB | 24.49 | 24.47 | 21.26 | 22.75 | core extracted | met |
| power | max 35 mW | 29.13 | - | - | - | core extracted | met |
| s11_stretch | max -10 dB | -13.17 | -11.7 | -8.748 (missed) | -12.67 | core extracted | stretch, missed |
| nf_slope_stretch | max 1.0 dB/dB | 0.8285 | 0.8333 | 0.8837 | 0.9661 | core extracted | stretch, met |
| stability_k | min 1.0  | 2.463 | 1.982 | 1.868 | 3.476 | core extracted | met |
| stability_delta | max 1.0  | 0.9846 | 0.9767 | 0.9743 | 0.9858 | core extracted | met |
| startup_alive | min 10 uA | 76.1 | 49.61 | 67.08 | 108.4 | core extracted | met |
| startup_agree | max 2 % | 0 | 0 | 0 | 0 | core extracted | met |
| tracker_ceiling | max 0.1 V | 0.0359 | 0.0179 | 0.0278 | 0.0587 | core extracted | met |
| function_typical | min 10 dB | 22.81 | - | - | - | core extracted | met |
| function_range | min 12 dB | 40.24 | 38.01 | 36.43 | 39.84 | core extracted | met |
| s21_max_mismatch (10 samples) | min 10 dB | 22.45 | - | - | - | core extracted | met |
| s11_mismatch (10 samples) | max -8 dB | -12.91 | - | - | - | core extracted | met |
| model_agreement | max 1.0 dB | 0.465 | 0.296 | 0.326 | 0.319 | model vs core extracted | met |

A dash is a corner that the row does not name (power and function_typical are typical-only, the
mismatch rows run 10 fixed-seed samples at tt). The project's own rows, which the specification
does not hold but a user of the macro needs (power-down at any control voltage, the match over the
whole control range, and strong signals at minimum gain), from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | result |
|---|---|---|---|---|---|---|---|
| idd_off | max 1 uA | 0.000256 | 7.6e-05 | 0.004137 | 0.02889 | core extracted | met |
| s11_control | max -8 dB | -13.11 | -10.49 | -8.214 | -12.67 | core extracted | met |
| min_gain_output_rises | min 0 dB | 1.74 | 1.418 | 1.672 | 1.883 | core extracted | met |
| p1db_min | min -10 dBm | 0 | -1.83 | 0 | 0 | core extracted | met |

A p1db_min of 0 dBm is a lower bound: the sweep stops at 0 dBm without compressing 1 dB there
(0.32 to 0.91 dB at tt, ss_hot and ff_hot). The stretch row s11_stretch is missed at ss_hot
(-8.75 dB against -10); it gates nothing, and the binding s11 row holds there by 0.75 dB. The
four planted faults are caught in these runs: RS1 sized by the first-order law fails s11_control
(-6.0 dB at ff_hot, -7.2 dB at tt; at minimum gain the engaged attenuator sets the match, so the
slip shows between the ends of control); MF1 sized by the law's ratio the wrong way (a W_MF2 in
place of W_MF2 / a) fails model_agreement (1.88 to 2.19 dB), because the model holds MF1 at the
drawn 9/5 of MF2; the tracker's EN switch left out fails idd_off (48 to 147 uA); and a via left out
of the d1 strap fails LVS of the core (in the vga_core configuration).

Figures from the model are only those of the model_agreement row above, the model bench's other
printed agreements (S11, NF, IIP3 at both ends; *placid-gain design notes*, *The Verilog-A model*)
and the long records in docs/records/, each of which names its date, commit and card.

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
compression at minimum gain; both run the twotone bench first and work on scratch copies of its deck. After a sign-off run, `make model-cards RUN_LABEL="..."` copies its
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
| `xschem/` | the six leaf blocks (two gain stages, input attenuator, tracker, bias, bypass), one schematic each, with the reasons for their sizes beside the devices |
| `spice/placid_gain.spice` | the top level with estimated wire loads on the nets between blocks |
| `spice/vga_core.spice` | the drawn core's schematic: the two gain stages in one subcircuit |
| `layout/vga_core.tcl` | the drawn core, one Magic script on the kit's device generators (`make layout`) |
| `benches/` | plain ngspice decks, one for each bench, and their post scripts; `benches/model/` and `benches/model.py` are the model bench, `benches/records/` the decks of the model's long records |
| `model/` | the Verilog-A model and its fitted cards per corner (`model/cards/`, generated) |
| `placid_meas/` | measurement code: raw files, S-parameters, noise figure, IIP3, compression, K and Delta, settling, the control law, supply impedance |
| `tests/` | pytest cases; `tests/cases/` holds the decks they simulate |
| `signoff/` | the sign-off configurations (the macro, and the drawn core alone), the locked limits (equal copies) and the pending list |
| `crossings/` | the crossing corners, a configuration that includes the macro's and adds corners only |
| `tools/` | the results table, the datasheet generator, the triode kit check, the finger merge of the extracted core, the layout picture, the drawn g1-d2 coupling, the model's long records (`records.py`), the IM3 contributor table and the compression by stage |
| `docs/` | the datasheet and its figures, design notes, the review table, the crossings, the failures met, the long records (`docs/records/`), the layout picture |

## What is open

`signoff/pending` is empty: every locked row and every project row is met at every corner, and no
part of the specification is left unbuilt. There is no logic in this macro: EN drives transistor
switches in bias_cgm, the tracker and the attenuator, so there is no RTL, no OpenROAD flow and no
logic fault. What the figures leave open:

- The -10 dB stretch row of S11 is missed at ss_hot (-8.75 dB, the worst of the four forced
  cases); the binding -8 dB row holds there with 0.75 dB to spare (*Design failures*,
  entry 39).
- The input attenuator engages in one steep step: the control law's steepest slope is 130 to 209
  dB/V over the corners, against 30 dB/V over the range that MF sets. A level loop must treat the
  step as a range change until the pad is segmented.
- The input attenuator, the tracker, the bias and the bypass are schematics; their drawing, the
  macro's assembly, its area, its reverse isolation and the coupling sums (design review of the
  drawn macro, W5 and W6) come with the drawing of the whole macro.
- The Verilog-A model does not carry stage 2's large-signal limit; its distortion is one cubic, so
  every large-signal figure here is the transistors'.
