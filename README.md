# placid-gain

placid-gain is a 1 GHz receive variable-gain amplifier macro in SKY130 for a wireless sensor-hub
chip, running from 1.62 to 1.98 V over -40 to 105 C. Two common-source stages (nfet_01v8_lvt with
pfet_01v8 loads) carry triode shunt-feedback devices whose gates share one voltage VG, so both
feedback resistances move together on the law that keeps the 50-ohm input match over the whole gain
range. One control voltage VCTL sets the gain and EN powers the macro down. The technique is the
two-stage variable local shunt-feedback amplifier of *A Radio Frequency Variable-Gain Amplifier*
(Piriyaoksombut, 1995), sections 3.5 and 4, carried from bipolar into 1.8 V CMOS.

This release is the first cut: every block is transistors and every bench runs at every corner, on
schematics with estimated wire loads. The core is not drawn yet, and the Verilog-A model is not
written yet (see [What is open](#what-is-open)).

## Block diagram

```
 board                 |  chip (on-chip VSS node = vss)
 50R  1nH  RFIN        |  gain_stage1                    gain_stage2
 src -~~~~-+--[200f]--CIN- g1 -+-[M1]-vss    d1 = g2 --+-[M2]-vss    d2 -COUT- RFOUT -+- 50R --- vss
           |               |   MP1 load      |         |  MP2 load  |                 +- 300f --- vss
           |               +-RS1-MF1---------+         +-RS2-MF2----+
           |                      |VG                         |VG     (MF1, MF2, MD: body at VREP)
 board gnd -~~~~- vss   gate_tracker: VG = VREP + Vgs(MD, I_FL + steered current); near VDD at VCTL = 0
   1nH                   replica MR (10 fingers of M1) at VREP; VCTL against VREF steers MD's current
 board vdd -~~~~- vdd   bias_cgm: constant-gm beta multiplier, start-up, EN switches -> VBP VBN VREF
   1nH                  supply_bypass: CBP 36.4 pF (MIM) + RBP 8.6 ohm, VDD to VSS
```

## Ports

| port | kind | function |
|---|---|---|
| RFIN | in | on-chip pad node, after the 200 fF pad and the 1 nH input wire |
| RFOUT | out | after the output DC block; the mixer (50 ohm, 300 fF) returns to on-chip VSS |
| VCTL | in | gain control: VCTL = VDD gives maximum gain, 0 V minimum gain |
| EN | in | enable, CMOS level; low turns every current off |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | on-chip ground |

## Results

Every locked row at each corner, from `signoff run signoff/placid_gain.toml` (signoff 1.6c) of
2026-12-22 on the sources of commit a286fd8, verdict SIGNOFF OPEN. Every figure is from the schematic with
estimated wire loads: no layout is extracted yet, so the rows that the specification states on the
extracted core (s21_max, gain_range, s11, nf_max) are met on the schematic only. The table was made
by `tools/results_table.py` from that run's `build/signoff/placid_gain/spec/values.csv`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | result |
|---|---|---|---|---|---|---|
| s21_max | min 10 dB | 18.82 | 20.88 | 17.04 | 17.2 | met |
| gain_range | min 12 dB | 21.14 | 20.34 | 16.86 | 20.07 | met |
| s11 | max -8 dB | -17.41 | -15.53 | -16.12 | -16.52 | met |
| nf_max | max 6 dB | 4.493 | 3.534 | 5.894 | 5.456 | met |
| iip3_rise | min 6 dB | not measured | not measured | not measured | not measured | not measured |
| power | max 35 mW | 26.03 | - | - | - | met |
| s11_stretch | max -10 dB | -17.41 | -15.53 | -16.12 | -16.52 | stretch, met |
| nf_slope_stretch | max 1.0 dB/dB | 0.3354 | 0.3031 | 0.3684 | 0.407 | stretch, met |
| stability_k | min 1.0  | 2.374 | 2.159 | 2.33 | 2.679 | met |
| stability_delta | max 1.0  | 0.9941 | 0.9913 | 0.9905 | 0.9958 | met |
| startup_alive | min 10 uA | 76.13 | 49.63 | 67.1 | 108.4 | met |
| startup_agree | max 2 % | 0 | 0 | 0.001 | 0.002 | met |
| tracker_ceiling | max 0.1 V | 0.0638 | 0.0592 | 0.0481 | 0.0727 | met |
| function_typical | min 10 dB | 18.37 | - | - | - | met |
| function_range | min 12 dB | 20.61 | 22.44 | 16.65 | 19.69 | met |
| s21_max_mismatch (10 samples) | min 10 dB | 17.41 | - | - | - | met |
| s11_mismatch (10 samples) | max -8 dB | -17.33 | - | - | - | met |
| model_agreement | max 1.0 dB | not measured | not measured | not measured | not measured | not measured |

A dash is a corner that the row does not name (power and function_typical are typical-only, the
mismatch rows run 10 fixed-seed samples at tt). The two unmeasured rows stand in `signoff/pending`:
iip3_rise because the kit's model gives the feedback devices a distortion that grows 2 dB/dB at
maximum gain, so the two-level slope check refuses an IIP3 there (see *Design failures*, entry 4, in docs), and
model_agreement because the model is not built.

## Set-up and use

The machine needs ngspice, xschem, the sky130A kit under `$PDK_ROOT` and the `signoff` command,
which is the project's sign-off tool: only its last line `SIGNOFF PASS` means signed off, and
`SIGNOFF OPEN` means that everything that fails is on the pending list. Two commands do all set-up
on a fresh machine (netlists from the xschem leaves, and a Python venv with numpy, scipy and
scikit-rf):

```
make sp      # the main job: the sp bench at tt, S21 and S11 at both ends of control
make test    # the pytest cases of the measurement code
```

Other targets: `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner, and
`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Layout of the repository

| path | content |
|---|---|
| `xschem/` | the five leaf blocks, one schematic each, with the reasons for their sizes beside the devices |
| `spice/placid_gain.spice` | the top level with estimated wire loads on the nets between blocks |
| `spice/vga_core.spice` | the drawn core's schematic: the two gain stages in one subcircuit |
| `layout/vga_core.tcl` | the drawn core, one Magic script on the kit's device generators (`make layout`) |
| `benches/` | plain ngspice decks, one for each bench, and their post scripts |
| `placid_meas/` | measurement code: raw files, S-parameters, noise figure, IIP3, compression, K and Delta, settling, the control law, supply impedance |
| `tests/` | pytest cases; `tests/cases/` holds the decks they simulate |
| `signoff/` | the sign-off configurations (the macro, and the drawn core alone), the locked limits (equal copies) and the pending list |
| `tools/` | the results table, the triode kit check, the layout picture and the drawn g1-d2 coupling (`make coupling`) |
| `docs/` | design notes, the review table, the failures met |

## What is open

`signoff/pending` lists every row not met and every part not built: the IIP3 rise (unmeasured),
the model and its agreement row, and the two planted circuit faults. The drawn core `vga_core`
passes its own configuration (`signoff/vga_core.toml`), and the macro's rows are simulated on its
extracted netlist; the results table above predates it. There is no logic in
this macro: EN drives transistor switches in bias_cgm, so there is no RTL, flow or logic fault.
