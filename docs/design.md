# placid-gain design notes

Every figure below names the run that made it. "The sign-off run" is `signoff run
signoff/placid_gain.toml` (signoff 1.6c) of 2026-12-23 on commit RUNCOMMIT, with the drawn core
extracted (Magic, capacitance only, fingers merged as described under *The drawn core*) and the
input attenuator, tracker, bias and bypass from their schematics. Hand figures say so. Figures
from the sign-off runs before this one (commits 27c6eb6 and d995cc2) are marked with their commit
where they are kept for comparison.

## How the amplifier works

Stage 1 (M1) and stage 2 (M2) are the same device: nfet_01v8_lvt, 200 fingers of 2.5 um at
L = 0.15 um, 7.5 mA each (15 uA/um), each loaded by 100 pfet_01v8 units of 5/0.5 um biased from one
VBP. With d1 driving the gate of M2 directly, d2 sits at the DC level of d1, so the feedback path
of stage 2 carries no DC current. Each stage has a shunt feedback resistance

    Rf = RS + (RP || R_MF(VG))

where RS and RP are res_generic_po strips and MF is a triode nfet_01v8_lvt at Vds = 0 in an
isolated p-well whose body sits at VREP, the DC level of the signal nodes. MF1 and MF2 share VG.
At maximum gain the tracker holds VG at VREP, MF is off, and RS + RP, linear poly, set the gain.
As VCTL falls, VG rises, MF turns on and takes Rf down toward RS plus MF's channel. Both feedback
resistances move together, so the input match holds over the range.

| device | size | reason |
|---|---|---|
| M1, M2 | 200 x 2.5/0.15 um, 7.5 mA | equal devices and currents hold d2 at d1; short fingers contacted at both ends, 2.75 poly contacts a finger end, keep the gate resistance near 0.5 ohm |
| MP1, MP2 | 100 x 5/0.5 um | abs(Vov) about 0.43 V for low noise |
| MF2, MF1 | 50 and 90 x 5/0.15 um | a = W_MF2 / W_MF1 = 5/9; Rf2 of 24.8 to 41.0 ohm at VCTL = 0 (tracker bench) |
| RS2 | 22.0 ohm, 44 strips of 2 x 39.05 um | bounds Rf2 at minimum gain, gm2 Rf2 >= 2 at every corner |
| RS1 | 90.0 ohm = R0 (1 + a) + a RS2, 11 strips of 2 x 39.94 um | the offset of the exact match law |
| RP2 | 420 ohm, 3 strips of 2 x 50.83 um | maximum gain; see *Linearity* |
| RP1 | 233.3 ohm = a RP2, 5 strips of 2 x 47.06 um | keeps the law with MF off |
| CIN, COUT | 8 x 30 x 30 um MIM, 14.4 pF each | DC blocks, bottom plates on the core's input and RFOUT |

Between the pad RFIN and the core's input sits the input attenuator, a 17 dB resistive L-pad that
is bypassed over most of the control range and engaged at its bottom, where the input is strong
(*Strong signals at minimum gain*).

## The gate-drive tracker

At maximum gain MS (10/0.5 um, well at VREP) holds VG at VREP, so MF1 and MF2 are off. Leakage
and MPO's 20 to 45 nA flow through MS (under 1 kohm), so VG is defined and cannot drift up. As
VCTL falls, a degenerated NMOS pair (MA 20/0.5 against MB 1/0.5, 99 kohm between the sources,
about 10 uA/V) steers current against VREF = 0.7 VDD. Once about 1 uA flows, a small comparator
(MBS 1/0.5, MPS 0.5/8) opens MS, 0.15 to 0.4 V below VDD depending on the corner. VG then follows
VREP + Vgs(MD) + I RD, with MD diode-connected at its drain and RD (40 kohm) between MD and VG.
MD has MF's finger, length and well, so the start of the law tracks MF's threshold. MK (10/2 um,
gate on VCTL) adds current below about VDD - abs(Vtp) and takes VG to within 17 to 55 mV of VDD at
VCTL = 0. RD limits MD's current there to 20 uA, so VREP moves by 1.6 mV at most.

A replica MR (20 of M1's 2.5 um fingers, 10 load units of its own) gives VREP equal to d1: the
tracker bench reads VREP - V(d1) of 0.05 to 0.25 mV at maximum gain and 0.73 to 1.56 mV at
minimum gain over the four corners. The tracker draws 1.08 mA at ff_hot, most of it in the replica.

The bias is a constant-gm beta multiplier in nfet_01v8_lvt (L = 2 um, 1:4, 2.38 kohm of poly). Its
unit current is 75 uA at tt, and gm x R of a gain device stays within 3% over the corners. A
capacitor-held start-up injector switches itself off once the core runs and is held off while EN
is low. EN low pulls VBP to VDD and VBN to VSS and opens the VREF divider (now at 0.7 VDD).

EN also reaches the tracker, since MK's gate is VCTL and would otherwise pull VG up with the macro
off. MKE (30/0.5 um) in series with MK's source is on only while EN is high, and a local inverter
drives two clamps while EN is low: MCG (1/0.5 um) holds VG at VSS, and MCS (1/0.5 um) pulls MS's
gate GS to VDD, so MS ties VREP to the clamped VG. GS is pulled to VDD, not VSS, because with the
bias off VREF rises to VDD and turns MB and MBS fully on, which with GS at VSS would open a path
from VDD through MPD, MB and MBS (*Design failures*, entry 30). MKE costs the ceiling 1 to 4 mV and
slows VG's step after a VCTL fall by about 8 %. The startup bench reads the supply current with EN
low at both ends of control: POWERDOWN.

## Power-up

After the supply and EN rise, the bias settles in about 0.3 us and VG rises from 0 straight to
VREP with no overshoot; MF stays off throughout, so the macro does not over-gain after power-up.
The func bench prints both settling times (`vg_settle_us` from EN rising through half the supply,
`vg_step_settle_us` from VCTL falling through half the supply, each until the one-period mean of VG
stays within 1 mV of its value in the next reading window), and refuses a reading window in which
VG moves more than 0.3 mV. From the sign-off run:

| corner | VG at maximum gain | settling from EN | VG at VCTL = 0 | settling after the step |
|---|---|---|---|---|
| tt | 0.7076 V | 0.23 us | 1.7660 V | 0.18 us |
| ss_cold | 0.7597 V | 0.32 us | 1.6029 V | 0.24 us |
| ss_hot | 0.7173 V | 0.28 us | 1.5935 V | 0.24 us |
| ff_hot | 0.6455 V | 0.18 us | 1.9246 V | 0.15 us |

The reading windows sit at 2.39 to 2.49 us (VCTL steps at 2.5 us) and 3.3 to 3.4 us. The
macro's start-up time is 0.32 us from EN, set by ss_cold. A VCTL step from VDD to 0 V moves VG to
its ceiling in about 0.15 us with no ringing on the output (stab bench, ring_db of -102 to
-157 dBm, the largest output line from 100 MHz to 10 GHz 100 ns after the step).

## The match law, with RP

Low-frequency nodal analysis with R0 = 50 ohm, stage-2 load conductance G2 = 1/R0 + gds2 and stage
1's output conductance gds1 (M1 and MP1) gives

    Zin2 = (1 + G2 Rf2) / (gm2 + G2)
    Y1   = gds1 + 1 / Zin2
    Av1  = -(gm1 Rf1 - 1) / (1 + Y1 Rf1),   Av2 = -(gm2 Rf2 - 1) / (1 + G2 Rf2)
    Yin  = (gm1 + Y1) / (1 + Y1 Rf1)

and the input is matched (Yin = 1/R0) when

    Rf1 = R0 + (gm1 R0 - 1) / Y1

With gds1 = 0 this is linear in Rf2, Rf1 = R0 (1 + a) + a' Rf2 with
a = (gm1 R0 - 1) / (gm2 R0 + 1 + gds2 R0) and a' = a (1 + gds2 R0). The first-order law
Gm1 Rf2 = Gm2 Rf1 misses the offset R0 (1 + a), 77.8 ohm here.

RP keeps the law at every VG. MF1 and MF2 see the same Vgs (VG - VREP), sit at Vds = 0 in the same
well, and have W_MF1 = W_MF2 / a, so R_MF1 = a R_MF2 at any VG. With RP1 = a RP2,

    RP1 || R_MF1 = a (RP2 || R_MF2),  so  Rf1 = RS1 + a (Rf2 - RS2) = R0 (1 + a) + a Rf2

when RS1 = R0 (1 + a) + a RS2. gds1 makes the exact law slightly concave in Rf2, and a itself
moves with gm over the corners, so a fixed a matches the law near two points. a = 5/9 was chosen
for S11 at 1 GHz, where the pad, the bond wire, the DC blocks and MF1's capacitance move the
optimum below the low-frequency a.

gm and gds below are read from the schematic's operating point at each corner (ngspice, the kit
in its compatibility mode, `@m[gm]` and `@m[gds]`, 2026-12-23); the resistor values are the kit
model's at that corner; LF S11 and gain follow from the equations above.

| corner | end | gm1 = gm2 (mS) | gds1 = gds2 (mS) | a from gm | Rf2 (ohm) | Rf1 needed | Rf1 built | LF S11 | LF gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | max | 106.3 | 8.11 | 0.64 | 442.1 | 288.2 | 323.4 | -26 dB | 24.4 dB |
| tt | min | | | | 27.1 | 101.1 | 92.9 | -28 dB | 0.6 dB |
| ss_cold | max | 91.5 | 5.14 | 0.61 | 487.0 | 306.3 | 356.2 | -24 dB | 24.8 dB |
| ss_cold | min | | | | 36.7 | 104.4 | 106.1 | -43 dB | 2.6 dB |
| ss_hot | max | 81.3 | 4.89 | 0.58 | 554.3 | 304.1 | 405.5 | -19 dB | 24.2 dB |
| ss_hot | min | | | | 40.5 | 103.1 | 120.0 | -24 dB | 2.0 dB |
| ff_hot | max | 113.8 | 13.23 | 0.64 | 410.3 | 251.4 | 300.1 | -22 dB | 22.2 dB |
| ff_hot | min | | | | 24.3 | 99.6 | 85.7 | -23 dB | -0.5 dB |

At 1 GHz the sign-off run gives S11 of -11.0 dB (ss_hot, maximum gain) to -16.5 dB over the band
at both ends of control: 3.0 dB of margin to the -8 dB row at the worst corner, and 1.0 dB to the
-10 dB stretch row.

## Gain, range and the control law

Stage 2 turns over (its gain passes through zero and comes back) when gm2 Rf2 falls to 1. With
RS2 = 22 ohm, gm2 Rf2 at VCTL = 0 is 2.8 (ff_hot) to 3.4 (ss_cold), and the gain falls
monotonically over the nine control points at every corner (gain_turnover_db under 0.001 dB).
The sp bench prints the steepest gain-control slope between neighbouring control points and the
VCTL span between 10 % and 90 % of the gain range (sign-off run):

| corner | S21 max | S21 min | range | steepest slope | 10 % at | 90 % at | span |
|---|---|---|---|---|---|---|---|
| tt | 23.18 dB | -0.35 dB | 23.53 dB | 28.0 dB/V | 1.394 V | 0.692 V | 0.702 V |
| ss_cold | 23.09 dB | 2.01 dB | 21.07 dB | 32.9 dB/V | 1.251 V | 0.564 V | 0.687 V |
| ss_hot | 22.13 dB | 1.94 dB | 20.18 dB | 31.4 dB/V | 1.290 V | 0.631 V | 0.659 V |
| ff_hot | 21.54 dB | -1.84 dB | 23.38 dB | 39.1 dB/V | 1.514 V | 0.844 V | 0.669 V |

The slope and span meet their targets at tt (30 dB/V or less, 0.6 V or more), and the span meets
it at every corner. The larger maximum gain (see *Linearity*) steepened the top of the law to
30.2 dB/V at tt; 99 kohm of pair degeneration in place of 90 kohm brought it back to 28.0 dB/V.
The law still moves with the corner: ff_hot is the steepest.

## Linearity

The twotone bench measures IIP3 from two tones at 1000 and 1010 MHz, at -40 and -30 dBm per tone at
both ends of control, and accepts a figure only where both IM3 slopes lie in [2.5, 3.5] dB/dB and
both fundamental slopes in [0.75, 1.25]. It also sweeps one 1 GHz tone at maximum gain from -60 to
-18 dBm for the input 1 dB compression point. Sign-off run:

| corner | IIP3 at maximum gain | IM3 slope | IIP3 at minimum gain | IM3 slope | rise | input P1dB at maximum gain |
|---|---|---|---|---|---|---|
| tt | -13.52 dBm | 3.09 | -5.67 dBm | 3.03 | 7.85 dB | -23.53 dBm |
| ss_cold | -17.60 dBm | 2.78 | -10.44 dBm | 2.83 | 7.16 dB | -26.77 dBm |
| ss_hot | -12.59 dBm | 3.30 | -7.91 dBm | 2.80 | 4.68 dB | -23.52 dBm |
| ff_hot | -9.58 dBm | 3.09 | -1.83 dBm | 3.07 | 7.74 dB | -20.13 dBm |

The input compression at maximum gain moved from -39 dBm in the first cut to -23.5 dBm at tt,
9.5 dB past the -33 dBm target, because the maximum-gain feedback is now linear poly. The IIP3
rise misses its 6 dB row at ss_hot. There the maximum-gain IIP3 is the output stage's, an OIP3 of
about 9.5 dBm less the gain, and the minimum-gain IIP3 is set by M1, whose gate sees the whole
matched input at every setting, and by MF at Vds = 0. Raising RP2 from 240 to 420 ohm lowered the
maximum-gain IIP3 and met the row at the other three corners; beyond 420 ohm the gain at 1 GHz no
longer follows Rf2 at ss_hot and the match degrades (*Design failures*, entry 14).

The kit's nfet_01v8_lvt has a term in Vds abs(Vds) at Vds = 0, where MF sits. `make triode-check`
shows it on a lone MF2-sized device (ngspice in the kit's compatibility mode, 2026-12-22): d2I/dVds2
jumps from -0.20 S/V just below Vds = 0 to -0.51 S/V just above at Vgs 1.2 V (223.5 mS at Vds = 0),
and two tones across it give IM3 growing 2.0 dB/dB. With MF off at maximum gain the term no
longer matters there. At minimum gain it shows as IM3 slopes of 2.8 at the slow corners. A
scratch deck at ss_hot with MF replaced by a linear resistor of its value gave a minimum-gain IIP3
of -6.4 dBm, against -7.9 dBm on the extracted core: about 1.5 dB, an estimate, since the two
netlists differ.

## Noise and gate resistance

NF at 1 GHz, maximum gain, referred to 290 K, from .noise with a noiseless source (sign-off run):
3.52 dB at tt, 2.92 dB at ss_cold, 4.56 dB at ss_hot and 4.31 dB at ff_hot, against the 6 dB row,
the 5.3 dB budget at ss_hot on the schematic and 5.6 dB extracted. At ss_hot the noise bench
lists M1 (55 %), MP1 (16 %), RP1 (10 %), RS1 (7 %), M2 (5 %) and RBP (2.8 %, through the supply).

Neither the schematic (rgatemod 0) nor a capacitance-only extraction holds the gate resistance of
M1 and M2, so it is estimated by hand. A 2.5 um finger is 16.7 squares of gate poly; contacted at
both ends its distributed resistance is Rsh x 16.7 / 12. Each of M1 and M2 has 1,100 poly contacts
on its three gate bars: the generator's one at each finger end, one more row of 140 along each
outer bar and three more along the shared middle bar, which widen to hold them. That is 2.4
contacts for a finger end on an outer bar and 3.1 on the middle one, 2.75 on average, each of the
kit's poly contact resistance rcp1, with li and an mcon row over every added row.

| corner | poly Rsh | distributed, per finger | contacts, per finger | Rg of M1 (200 fingers) |
|---|---|---|---|---|
| tt, 27 C | 48.2 ohm | 67 ohm | 26 ohm | 0.47 ohm |
| ss_cold (res high), -40 C | 52.5 ohm | 73 ohm | 42 ohm | 0.57 ohm |
| ss_hot (res high), 105 C | 59.8 ohm | 83 ohm | 42 ohm | 0.62 ohm |
| ff_hot (res low), 105 C | 45.2 ohm | 63 ohm | 11 ohm | 0.37 ohm |

Rsh is the kit's poly sheet at the resistor corner with its temperature coefficient
(8.9e-4 per K); rcp1 is 145, 229 and 61 ohm at nominal, high and low. With one contact per finger
end (0.75 on average) the contacts dominated and Rg was 0.82 ohm at tt and 1.18 ohm at ss_hot. A
resistor in each gate of M1 and M2 in a scratch deck at ss_hot costs 0.03 dB of NF at 0.5 ohm and
0.06 dB at 1 ohm, so the estimate carries 0.04 dB at ss_hot (0.07 dB before). The wider bars add
capacitance to g1 and d1: the extracted NF at ss_hot rose from 4.55 to 4.56 dB, so 4.60 dB in the
budget with the gate resistance, against 4.62 dB before.

## Poly resistors: contacts and heads

res_generic_po's model is the body alone. A head of a strip W um wide holds about W / 0.4
poly contacts (5 on a 2 um strip), each rcp1, in parallel. Every feedback resistor is drawn as
2 um strips 38 to 51 um long, so the heads are a small and equal share of each:

| resistor corner | body of a 39 um strip | two heads | share |
|---|---|---|---|
| nominal, 27 C (tt) | 967 ohm | 58 ohm | 6.0 % |
| high, -40 C (ss_cold) | 1053 ohm | 92 ohm | 8.7 % |
| high, 105 C (ss_hot) | 1200 ohm | 92 ohm | 7.6 % |
| low, 105 C (ff_hot) | 907 ohm | 24 ohm | 2.7 % |

Because every strip has nearly the same length, the heads scale RS1, RS2, RP1 and RP2 by nearly one
factor, so the law's ratio a holds and only its offset R0 (1 + a) is off, by 4.7 ohm at tt and
6.8 ohm at the high corner, cold. The design review of the first cut measured 14.7 ohm of such error as
0.7 dB of S11; the 3.1 dB of S11 margin at ss_hot covers it. The drawing keeps 0.3 um of plain poly
between each strip's body and its contact row (the kit's generator keeps 1.985 um), which adds
about 1.5 % to each strip, also in the same share everywhere. RBP, the bypass resistor, is four
84 x 60 um strips with 1.5 to 4.5 % of contacts (see *Supply bypass*).

## Coupling from the output to the input

A capacitance from d2 to g1 closes a positive loop around both stages (design review of the first
cut, V4: 50 fF gave K of 0.79 at 3 GHz, ss_cold). The drawing keeps g1 on the left edge and d2 on
the right, more than 15 um apart, with a VSS m3 shield beside g1 and a VSS m4 strap between CIN and
COUT. The extraction holds no capacitor between the two nets (`make coupling`: 0.000 fF), under
the 20 fF aim. Until the core was drawn, the schematic carried a 25 fF estimate, which gave K of
2.31 at ss_cold. K is 2.02 or more from 10 MHz to 10 GHz at every corner in the sign-off run.

## Supply bypass

The supply current returns through two bond wires, VDD's and ground's, so the on-chip supply sees
a loop of L = 2 nH with 0.63 ohm of wire loss (each wire Q = 20 at 1 GHz). The bypass is RBP in
series with CBP from VDD to VSS, and on chip

    Z = (0.63 + jwL) || (RBP + 1 / (jw CBP)) || Z_macro

Undamped, 25.5 pF would resonate with the loop at 705 MHz. A series resistor across the
capacitor gives the lowest, flattest peak at RBP = 1.15 sqrt(L / CBP), and the peak is then about
1.35 sqrt(L / CBP) (a sweep of RBP for each CBP). The first cut's 7.2 ohm was
1.15 sqrt(1 nH / 25.5 pF), sized for one wire; on the 2 nH loop it left 12.9 ohm at 762 MHz (stab
bench, tt, before the change).

| CBP | 30x30 um units | sqrt(L / CBP) | best RBP | peak, hand | peak, stab bench at tt |
|---|---|---|---|---|---|
| 25.5 pF | 14 | 8.9 ohm | 10.3 ohm | 12.0 ohm | 11.8 ohm at 983 MHz |
| 36.4 pF | 20 | 7.4 ohm | 8.5 ohm | 10.0 ohm | 9.8 ohm at 823 MHz |
| 50.9 pF | 28 | 6.3 ohm | 7.1 ohm | 8.4 ohm | 8.2 ohm at 698 MHz |

CBP is 20 units (36.4 pF) and RBP 8.6 ohm: two thirds of the fall that doubling the MIM would
give, for 6 units (5400 um2 of plates) more rather than 14. The stab bench prints the peak, worst
of the two ends of control (`zsupply_peak_ohm`); in the sign-off run it is 10.26 ohm at 818 MHz
(tt), 9.98 ohm at 1.03 GHz (ss_cold), 10.65 ohm at 1.27 GHz (ss_hot) and 10.93 ohm at 754 MHz
(ff_hot). At ss_hot the bypass is overdamped and the curve is flat from about 0.8 to 2 GHz, so
its highest point wanders in frequency.

RBP is four strips of 84 x 60 um in parallel. A head is about 50 ohm um at tt and 74 ohm um at
res high, and about 21 ohm um at res low (scaled from the per-contact figures of the design review
of the first cut, V3). In a strip of length Ls the heads' share is 2 rho / (Rsh Ls + 2 rho)
whatever its width, so 60 um strips keep it small: 3.3 % at tt, 4.5 % at res high and -40 C,
4.0 % at res high and 105 C, 1.5 % at res low. The four strips take about 20,000 um2 of poly.

## Mismatch and the DC offset of d2

Ten fixed-seed mismatch samples at tt (sign-off run) give S21 at maximum gain of 23.00 to
23.40 dB and S11 of -14.71 dB or lower. The offset V(d2) - V(d1) reaches 13.2 mV at maximum gain,
over the 5 mV budget, and 2.1 mV at minimum gain. At maximum gain MF2 is off, so the offset sits
across RS2 and RP2, linear poly that it does not move; it costs 35 uA through the feedback path,
and the samples' S21 spread is 0.41 dB. Where MF2 conducts, at minimum gain, the offset is within
the budget. The budget was set for the first cut, whose maximum gain rested on MF2 in weak
inversion, where the conductance follows Vds.

## The drawn core

vga_core holds both gain stages with their feedback devices and DC blocks, drawn by one Magic Tcl
script (layout/vga_core.tcl) with the kit's device generators, 45,292 um2 (0.045 mm2). From the
bottom: the MIM blocks (CIN left, COUT right), the feedback resistors in one row of vertical
strips with their contact rows aligned, MF1 and MF2 interdigitated as finger pairs in one deep
n-well (dummy pairs at the ends, VREP taps inside, the n-well ring on VDD), M1 beside M2 in two
rows of the same orientation, and MP1 beside MP2. Every M1 and M2 finger's gate is contacted at
both ends, on gate bars widened for extra rows of poly contacts. d1 is a 2 um m3 route in the gap between the stages, g1 runs up the left edge with a
VSS shield beside it, and VSS and VDD are m4 plates over the NMOS and PMOS bands.

![vga_core](vga_core_layout.png)

The picture is generated by `make layout-png` (tools/layout_png.py through `$PYTHON_EXE`).
`signoff run signoff/vga_core.toml` gives zero DRC errors in the kit's KLayout deck and Magic's
full rules, an LVS match, and S21 at maximum gain of 21.54 dB or more at every corner.

Magic's netlist holds every finger and strip as its own device, 823 of them, which made the
transient benches take 20 minutes a corner. `make extracted` runs `signoff extract` on the core
alone (layout/extract.toml) and tools/merge_fingers.py joins each device's fingers into one
multi-finger device (summed W, junction areas and perimeters, nf) and each resistor's strips into
one instance (m and mult, so value and mismatch scale as for the strips), keeping every capacitor:
27 devices. Both configurations simulate that netlist. At tt the merged netlist gives S21 at
maximum gain 0.04 dB and S11 0.02 dB from Magic's own (sp bench, 2026-12-22).

## Operating points

From the schematic's operating point (ngspice, 2026-12-23), both ends of control:

| device | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| M1, M2: Vgs, Vds, Vdsat | 0.700, 0.698, 0.125 V | 0.755, 0.753, 0.083 V | 0.710, 0.709, 0.156 V | 0.635, 0.633, 0.184 V |
| MP1, MP2: Vsg, Vsd, Vdsat | 1.436, 1.074, 0.417 V | 1.441, 0.848, 0.309 V | 1.343, 0.887, 0.444 V | 1.426, 1.308, 0.533 V |
| MF: VG - VREP at minimum gain, Vth | 1.058, 0.620 V | 0.843, 0.710 V | 0.876, 0.571 V | 1.278, 0.525 V |

Every gain device is saturated with 0.1 V or more beyond Vdsat. At maximum gain VG - VREP is
under 0.2 mV and MF conducts nanosiemens. MF keeps 0.133 V of overdrive at ss_cold with VG at its
ceiling. The specification's note of "about 0.25 V" of overdrive is not reachable with this kit
at these node voltages (lvt Vth is 0.71 V there with the body at the source); no limit rests on
it.

In the tracker, at ss_cold and ff_hot: MR and MPR are saturated in strong inversion at both ends.
MD is off at maximum gain and saturated as a diode at minimum gain (weak inversion, 4.6 uA, at
ss_cold; moderate, 19.9 uA, at ff_hot). MS is a strong-inversion triode at Vds = 0 at maximum gain
and off at minimum gain. MA is saturated in moderate inversion at maximum gain and off at minimum
gain; MTB is saturated at both ends; MPO and MK are in triode at minimum gain (Vsd 14 to 47 mV).
At ss_cold, minimum gain, MB has 0.19 V of Vds against 0.12 V of Vdsat, the least headroom in the
tracker.

## Why M1 has no degeneration

The plan allowed a few ohms of degeneration RE1 in M1's source to lift M1's own IIP3 (R8). It was
left out. RE1's drop gives M1 a smaller Vgs than M2 at equal density, which breaks the DC coupling
of d1 to M2 (*Design failures*, entry 1), and two ohms of res_generic_po cannot be drawn with a
small share of contacts. Equal degeneration in both stages lifts the maximum-gain IIP3 more than
the minimum-gain one (entry 14).

## The Verilog-A model

`model/placid_gain.va` (module placid_gain_va, ports RFIN RFOUT VCTL EN VDD VSS) is the small-signal
circuit of the drawn core at 1 GHz with the feedback devices following VG and VG following VCTL,
compiled by OpenVAF (`make model`) and loaded by every sign-off simulation through `[spice] osdi`.
It is continuous-time only. Its equations, in the order of the file:

    VG(VCTL)   = VREP above the release vrel; below it VREP + vmd + kp x + kq sqrt(x) with
                 x = vrel - VCTL (the pair into MD and RD), plus kk (vk - VCTL)^2 from MK,
                 limited softly at the ceiling vgc; VG follows with time constants tau_up, tau_dn
    G_MF2(VG)  = beta (2 n Ut) ln(1 + e^q) s(q) / (1 + theta Vov),  q = (VG - VREP - vt) / (2 n Ut)
    G_MF1(VG)  = (9/5) G_MF2(VG)          (the drawn width ratio, 1/a: the premise of the law)
    stage k    : i(dk) = gmk v(in) + d(cmk v(in))/dt; RSk from the input to fk; RPk || MFk from
                 fk to dk; drain conductance gdk; Miller cgdk; node capacitances at g1, fk, dk
                 as c0 + c1 u + c2 u^2 with u = VG - VREP; gd12 + cgd2 from d1 to d2
    distortion : stage 1's transconductance is gm1 vs tanh(v / vs), a cubic -gm1 v^3 / (3 vs^2)
                 whose coefficient moves from c3max (maximum gain) to c3min (minimum gain) in
                 proportion to MF1's share of stage 1's feedback conductance
    noise      : 4 k T gamma gm at each drain (device and load), thermal noise of RS, RP and MF
    supply     : idd from VDD with EN high, idd_off with EN low; EN low turns gm off

The model bench (`benches/model.py`, one command a corner; decks in `benches/model/`) makes its
parameters from two block simulations and never from the S21 that it compares:

- block 1, `tracker.sp`: the macro at DC with VCTL in 180 steps (VG, VREP, VBP, the supply
  current with EN high and low) and a VCTL step each way for VG's settling. The tracker law is
  fitted to the curve; tau is the 10 % to 90 % time over ln 9.
- block 2, `core_y.sp`: the drawn core in place in the macro (tracker, bias and bypass as the core
  sees them; no pad, source, load or board wires), at 32 VCTL points between the compared ones. A
  1 A AC current into one node at a time gives the 7 x 7 impedance matrix at 1 GHz over RFIN, g1,
  f1, d1, f2, d2 and RFOUT; its inverse gives every element. MF2's law is fitted to the
  RP2 || MF2 branch over VG; RS1, RS2 and RP1 are the branches with MF off; MF1 is not fitted: the
  model holds it at 9/5 of MF2 (the bench prints the core's own ratio, mf_ratio_core).

Then the transistors and the model sit in the same board: S21 and S11 at 1 GHz at 17 VCTL points
(the figure `s21_err_db` is the largest S21 difference), NF at five points (gamma is set from the
transistors' NF at maximum gain, the other four points are the check), and two tones at both ends
(the cubic is set from the transistors' IIP3 at each end; a last run of the model checks it).
A fit that does not converge, leaves a parameter at its bound or misses its data beyond a limit
stops the bench with an error. Each run leaves the fitted card in its folder (`model_card.spice`);
`make model-cards` copies them to `model/cards/`, which the long records use.

From the sign-off run (model against the extracted core; "err" is the largest absolute difference):

| corner | S21 err | at VCTL | S11 err | NF err | IIP3 err max / min gain | tracker fit | MF2 law fit | gamma |
|---|---|---|---|---|---|---|---|---|
| tt | 0.49 dB | 1.575 V | 4.8 dB | 0.36 dB | 0.07 / 0.00 dB | 7.5 mV | 0.27 % | 2.87 |
| ss_cold | 0.27 dB | 1.519 V | 2.9 dB | 0.30 dB | 0.31 / 0.00 dB | 1.8 mV | 0.25 % | 2.56 |
| ss_hot | 0.34 dB | 1.620 V | 2.1 dB | 0.29 dB | 0.44 / 0.01 dB | 4.1 mV | 0.09 % | 2.87 |
| ff_hot | 0.50 dB | 1.238 V | 2.7 dB | 0.43 dB | 0.01 / 0.00 dB | 15.7 mV | 0.18 % | 3.22 |

The S21 row (1.0 dB) holds with half a decibel to spare. The model reads 0.18 to 0.34 dB low at
maximum gain: the board's ground wire carries both the input loop's current and the supply
loop's, and a model whose supply pin carries DC only cannot hold that coupling (design failures,
entries 24 and 27). Its largest misses sit next to the tracker's release, where VG jumps by
0.3 to 0.5 V over a few millivolts of VCTL. The S11 differences are between reflections of -12 to
-25 dB, where a few tenths of a milliSiemens move the decibels a lot; at maximum gain the
model's S11 is 0.45 (ff_hot) to 1.21 dB (ss_cold) above the transistors', so it is the
pessimistic one there. The IIP3 errors at the ends check the fitted cubic after the model is
simulated again: the fit scales the cubic on the assumption that IM3 follows the coefficient
alone, and the check shows that it holds within 0.44 dB.

## Budgets against results

| quantity | target | result (sign-off run, extracted core) |
|---|---|---|
| abs(V(d2) - V(d1)) | <= 5 mV | under 0.001 mV nominal; 10 mismatch samples at tt: 2.1 mV at minimum gain, 13.2 mV at maximum gain across poly only |
| VREP - V(d1) | <= 3 mV | 0.25 mV at maximum gain, 1.56 mV at minimum gain (ff_hot) |
| S21 at maximum gain | >= 13 dB at tt, >= 11 dB worst | 23.2 dB at tt, 21.5 dB at ff_hot |
| gain range | >= 16 dB at tt | 23.5 dB at tt, 20.2 dB at ss_hot |
| S11 in band | <= -12 dB at tt | -15.5 dB at tt, -11.0 dB at ss_hot |
| NF at maximum gain | <= 4.5 dB at tt, <= 5.3 dB at ss_hot | 3.52 dB at tt, 4.56 dB at ss_hot, 4.60 dB with the gate resistance |
| input P1dB at maximum gain | >= -33 dBm at tt | -23.5 dBm |
| supply power at tt | <= 30 mW | 29.1 mW |
| tracker current | <= 1.2 mA at ff_hot | 1.08 mA (tracker design runs) |
| stability | K >= 1.2 where abs(S21) > -10 dB | K >= 2.02 from 10 MHz to 10 GHz at every corner |
| VG settling from EN | as short as the tracker allows | 0.32 us at ss_cold |
| control slope, span at tt | <= 30 dB/V, >= 0.6 V | 28.0 dB/V, 0.702 V |
| core area (vga_core) | <= 0.05 mm2 | 0.045 mm2 (45,292 um2) |
