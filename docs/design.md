# placid-gain design notes

## How the amplifier works

Stage 1 (M1, 80 fingers of 5 um at 6 mA) and stage 2 (M2, 100 fingers at 7.5 mA) are
nfet_01v8_lvt common-source stages at L = 0.15 um, each loaded by pfet_01v8 units of 5/0.5 um
biased from one VBP. Both run at exactly 15 uA/um, so with d1 driving the gate of M2 directly, d2
sits at the same DC level as d1 and the feedback device MF2 carries no DC current. MF1 and MF2
(nfet_01v8_lvt, 104 and 50 fingers of 5 um) are triode resistors in series with poly resistors
RS1 and RS2. Their gates share VG, and their bodies sit at VREP, the DC level of the signal nodes,
in an isolated p-well. Raising VG lowers both feedback resistances together, which lowers the
gain while the input match holds.

The gate-drive tracker sets VG. A replica MR (10 fingers of M1, its own 9.5 load units) gives VREP
equal to d1. MD, a diode-connected device with MF's finger, length and well, takes a floor
current I_FL (half a load unit, about 37 uA) into its drain, so VG = VREP + Vgs(MD, I_FL) at
maximum gain: the feedback conductance is then set by the current and the width ratio
W_MF2 / W_MD = 10, not by a threshold. As VCTL falls below VREF (VDD / 2), a degenerated NMOS pair
steers up to 50 uA into a 1:1 PMOS mirror whose output MPO drives VG through RD (40 kohm) into
MD's drain. At VCTL = 0 MPO pulls VG to within 48 to 73 mV of the board supply at every corner.
RD keeps MD's current small there, so VREP moves by 2.4 mV at most.

The bias is a constant-gm beta multiplier in nfet_01v8_lvt (L = 2 um, 1:4, 2.38 kohm of poly). Its
unit current is 75 uA at tt, and gm x R of a gain device stays within 3% over the corners.
A capacitor-held start-up injector switches itself off once the core runs and is held off while
EN is low. EN low pulls VBP to VDD and VBN to VSS and opens the VREF divider: the macro then
draws 0.03 uA or less.

## Power-up

After the supply and EN rise, the bias settles in about 0.3 us, and VG then climbs to its
maximum-gain value, charged by the floor current through RD. While VG is still low, the feedback
resistances are high and the gain passes up to 9 dB above its maximum setting. A step of VCTL
from VDD to 0 V moves VG to its ceiling with no ringing on the output.

The func bench prints both times (`vg_settle_us` from EN rising through half the supply,
`vg_step_settle_us` from VCTL falling through half the supply, each until the one-period mean of
VG stays within 1 mV of its value in the next reading window), and refuses a reading window in
which VG moves more than 0.3 mV:

| corner | VG at maximum gain | settling from EN | VG at VCTL = 0 | settling after the step |
|---|---|---|---|---|
| tt | 1.2736 V | 0.62 us | 1.7362 V | 0.31 us |
| ss_cold | 1.3810 V | 1.21 us | 1.5608 V | 0.38 us |
| ss_hot | 1.2713 V | 0.96 us | 1.5719 V | 0.26 us |
| ff_hot | 1.1696 V | 0.41 us | 1.9073 V | 0.24 us |

So the windows sit at 2.39 to 2.49 us (VCTL steps at 2.5 us) and 3.3 to 3.4 us. The macro's
start-up time is set by ss_cold: 1.2 us from EN until VG is within 1 mV, which is about 0.3 dB
of gain at maximum gain (0.28 to 0.36 dB per mV, design review of the architecture, R7).

## The match law, derived with gds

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
Gm1 Rf2 = Gm2 Rf1 misses the offset R0 (1 + a), which is 74 ohm here. gds1 makes the exact law
slightly concave in Rf2, so a fixed width ratio MF1 / MF2 and a fixed RS1 can satisfy it
exactly at only two points. They were placed near the two ends of control at tt: RS2 = 22 ohm,
RS1 = 84.6 ohm = 50 (1 + a) + a RS2 with a = 0.48, and W_MF1 = W_MF2 / 0.48 = 520 um.

The operating points below are from the tracker bench at each corner (`signoff sim`, 2026-12-22;
gm and gds read with `show m` from the same decks). Rf1 and Rf2 are measured on replicas of
RS1 + MF1 and RS2 + MF2 held at the macro's VG, VREP and d1.

| corner | gm1 / gm2 (mS) | gds1 / gds2 (mS) | a | end | Rf2 (ohm) | Rf1 needed | Rf1 built | LF S11 | LF gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | 87.3 / 109.1 | 6.6 / 8.3 | 0.49 | max | 259.7 | 195.7 | 199.0 | -43 dB | 19.6 dB |
| tt | | | | min | 28.1 | 90.4 | 87.9 | -38 dB | -0.7 dB |
| ss_cold | 75.4 / 94.3 | 4.2 / 5.3 | 0.46 | max | 401.0 | 235.2 | 273.3 | -25 dB | 22.1 dB |
| ss_cold | | | | min | 40.6 | 93.8 | 100.8 | -30 dB | 1.9 dB |
| ss_hot | 65.3 / 81.7 | 3.9 / 4.9 | 0.43 | max | 266.5 | 176.8 | 220.3 | -21 dB | 17.4 dB |
| ss_hot | | | | min | 42.0 | 90.5 | 112.7 | -21 dB | 0.3 dB |
| ff_hot | 92.7 / 115.9 | 11.0 / 13.8 | 0.49 | max | 204.8 | 171.5 | 168.0 | -41 dB | 16.8 dB |
| ff_hot | | | | min | 25.4 | 89.7 | 81.9 | -28 dB | -1.8 dB |

At 1 GHz the pad, the bond wire, the DC blocks' bottom plates and MF1's capacitance limit the
match to -15.5 dB (ss_cold, maximum gain) or better, measured by S11 at both ends of control in
the sp bench. The slow corners have poly 10% high and gm low, so a drifts to 0.43 and the match
moves off its optimum, but the worst case still has 7.5 dB of margin to the -8 dB row.

## Gain range and turnover

Stage 2 turns over (its gain passes through zero and comes back) when gm2 Rf2 falls to 1. RS2 was
raised from 15 to 22 ohm after a prototype showed the minimum-gain end sitting close to that null
at tt. With 22 ohm, gm2 Rf2 at VCTL = 0 is 3.1 at tt and 2.9 at ff_hot, the gain falls
monotonically over the nine control points at every corner (gain_turnover_db = 0.001 dB at most),
and the range is 16.9 dB (ss_hot) to 21.1 dB (tt).

## Operating points

Read with `show m` at tt and ss_cold, both ends of control, on the tracker bench's deck:

| device | tt, maximum gain | ss_cold, minimum gain |
|---|---|---|
| M1, M2 | saturated, Vgs 0.685 V, Vds 0.683 V, Vdsat 0.125 V | saturated, Vgs 0.734 V, Vdsat 0.083 V |
| MP1, MP2 | saturated, Vsg 1.436 V, Vsd 1.09 V, Vdsat 0.41 V | saturated |
| MF1, MF2 | Vds = 0, Vgs 0.568 V against Vth 0.579 V (weak inversion) | Vds = 0, Vgs 0.824 V against Vth 0.689 V |
| MD | saturated at 36 uA | triode at 40 uA (VG at the ceiling) |
| MR | saturated, 749 uA, Vgs equal to M1's within 0.02 mV | saturated, 501 uA |
| MPO | off | triode, Vsd 55 mV |

MF keeps 0.135 V of overdrive at ss_cold, 1.62 V, with VG at its ceiling. The specification's
note of "about 0.25 V" of overdrive is not reachable with this kit at these node voltages
(lvt Vth is 0.69 V there with the body at the source); no limit rests on it.

## Why there is no RE1

The plan allowed a few ohms of degeneration RE1 in M1's source to lift M1's own IIP3 (R8). It
was left out. At minimum gain, where M1 dominates, IIP3 measures -4.7 dBm at tt and -9.9 dBm at
ss_cold with a clean 3 dB/dB slope. At maximum gain the distortion is tens of dB larger, from the
feedback devices (see *Design failures*, entry 4), so the budget by contributor needs no help from
RE1. RE1 would also add an IR drop that stage 2 does not have, which breaks the equal-density DC
coupling: a 1 ohm RE1 in a prototype moved d2 53 mV away from d1.

## Supply bypass

The supply current returns through two bond wires, VDD's and ground's, so the on-chip supply sees
a loop of L = 2 nH with 0.63 ohm of wire loss (each wire Q = 20 at 1 GHz). The bypass is RBP in
series with CBP from VDD to VSS, and on chip

    Z = (0.63 + jwL) || (RBP + 1 / (jw CBP)) || Z_macro

Undamped, 25.5 pF would resonate with the loop at 705 MHz. A series resistor across the
capacitor gives the lowest, flattest peak at RBP = 1.15 sqrt(L / CBP), and the peak is then about
1.35 sqrt(L / CBP) (a sweep of RBP for each CBP). The macro's own load is small beside it: with
no bypass the supply shows a 97 ohm resonance at 3.8 GHz, about 0.9 pF, and it lowers each peak
below by 2 to 3 %. The first cut's 7.2 ohm was 1.15 sqrt(1 nH / 25.5 pF), sized for one wire;
on the 2 nH loop it leaves 13.2 ohm (hand) and 12.9 ohm at 762 MHz (stab bench, tt).

| CBP | 30x30 um units | sqrt(L / CBP) | best RBP | peak, hand | peak, stab bench at tt |
|---|---|---|---|---|---|
| 25.5 pF | 14 | 8.9 ohm | 10.3 ohm | 12.0 ohm | 11.8 ohm at 983 MHz |
| 36.4 pF | 20 | 7.4 ohm | 8.5 ohm | 10.0 ohm | 9.8 ohm at 823 MHz |
| 50.9 pF | 28 | 6.3 ohm | 7.1 ohm | 8.4 ohm | 8.2 ohm at 698 MHz |

CBP is 20 units (36.4 pF) and RBP 8.6 ohm: two thirds of the fall that doubling the MIM would
give, for 6 units (5400 um2 of plates) more rather than 14. The stab bench prints the peak,
worst of the two ends of control (`zsupply_peak_ohm`):

| corner | RBP (model) | CBP | peak, 25.5 pF and 7.2 ohm | peak now |
|---|---|---|---|---|
| tt | 8.61 ohm | 36.4 pF | 12.9 ohm at 762 MHz | 9.8 ohm at 823 MHz |
| ss_cold | 9.38 ohm | 40.8 pF | 11.6 ohm at 767 MHz | 9.6 ohm at 1.17 GHz |
| ss_hot | 10.68 ohm | 40.8 pF | 11.2 ohm at 838 MHz | 10.4 ohm at 1.84 GHz |
| ff_hot | 8.08 ohm | 32.2 pF | 14.4 ohm at 782 MHz | 10.5 ohm at 759 MHz |

ff_hot (RBP low, CBP low) and ss_hot (RBP high, CBP high) now bound the peak from either side of
the optimum. At ss_hot the bypass is overdamped and the curve is flat from about 0.8 to 2 GHz, so
its highest point wanders in frequency. K, abs(Delta) and the ringing after a VCTL step did not
move at any corner; S21 at maximum gain moved by 0.003 dB and the range by -0.05 dB at tt, and
NF at maximum gain at ss_hot fell from 5.89 to 5.83 dB.

RBP is four strips of 84 x 60 um in parallel. res_generic_po's model has no contact heads; a head
is about 50 ohm um at tt and 74 ohm um at res high, and about 21 ohm um at res low (scaled from
the per-contact figures of the design review, part two, V3). In a strip of length Ls the heads'
share is 2 rho / (Rsh Ls + 2 rho) whatever its width, so 60 um strips keep it small:

| resistor corner | body (model) | heads | share of RBP |
|---|---|---|---|
| nominal, 27 C (tt) | 8.61 ohm | 0.30 ohm | 3.3 % |
| high, -40 C (ss_cold) | 9.38 ohm | 0.44 ohm | 4.5 % |
| high, 105 C (ss_hot) | 10.68 ohm | 0.44 ohm | 4.0 % |
| low, 105 C (ff_hot) | 8.08 ohm | 0.13 ohm | 1.5 % |

The first cut's single 30 x 4.5 um strip carried 3.3 ohm of heads on 7.2 ohm of body (32 %), so
as drawn it would have been about 10.5 ohm. The four strips take about 20,000 um2 of poly, about
the footprint of CBP's plates.

## Budgets against results

| quantity | target | result (schematic, 2026-12-22 runs) |
|---|---|---|
| abs(V(d2) - V(d1)) | <= 5 mV | 0.06 mV nominal at every corner; 11.5 mV worst of 10 mismatch samples at tt (S21 and S11 rows still met) |
| VREP - V(d1) | <= 3 mV | 0.18 mV at maximum gain, 2.42 mV at minimum gain (ff_hot) |
| S21 at maximum gain | >= 13 dB at tt, >= 11 dB worst | 18.8 dB at tt, 17.0 dB at ss_hot |
| gain range | >= 16 dB at tt | 21.1 dB at tt, 16.9 dB at ss_hot |
| S11 in band | <= -12 dB at tt | -17.4 dB at tt, -15.5 dB at ss_cold |
| NF at maximum gain | <= 4.5 dB at tt, <= 5.3 dB at ss_hot | 4.49 dB at tt, 5.89 dB at ss_hot (0.11 dB from the 6 dB row) |
| supply power at tt | <= 27 mW | 26.0 mW |
| tracker current | <= 1.2 mA at ff_hot | about 0.84 mA at tt from the device currents, scaling with the bias to about 1.2 mA at ff_hot |
| stability | K >= 1.2 where abs(S21) > -10 dB | K >= 2.16 from 10 MHz to 10 GHz at every corner |

The noise at ss_hot is the thinnest margin. The contributors at maximum gain are M1 (43 to 52%),
MP1 (14 to 16%), RS1 (10 to 15%) and MF1 (9 to 13%); the noise bench prints them at every corner.
