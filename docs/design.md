# placid-gain design notes

Every figure below names the run that made it. "The sign-off run" is `signoff run
signoff/placid_gain.toml` (signoff 1.6c) of 2026-12-23 on commit e457d00, with the drawn core
extracted (Magic, capacitance only, fingers merged as described under *The drawn core*) and the
input attenuator, tracker, bias and bypass from their schematics. The sections on power-up, on
linearity, on strong signals over the whole control range and the budgets give the later
sign-off run of commit 257c001 (the same tools and netlists, with the level sense in place, run by
CI on a fresh clone), and name it; the level sense moved the locked rows' S21, S11 and NF by
0.04 dB or less between the two runs, and the IIP3 rise by 1.1 to 2.4 dB (*Linearity*). Hand figures say so. Figures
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
gate on VCTL, behind MKE) adds current below about VDD - abs(Vtp) and takes VG to within 18 to
59 mV of VDD at VCTL = 0. RD limits MD's current there to 20 uA, so VREP moves by 1.6 mV at most.

A replica MR (20 of M1's 2.5 um fingers, 10 load units of its own) gives VREP equal to d1: the
tracker bench reads VREP - V(d1) of -0.05 to 0.25 mV at maximum gain and 0.73 to 1.55 mV at
minimum gain over the four corners. The tracker draws 1.08 mA at ff_hot, most of it in the replica.

The bias is a constant-gm beta multiplier in nfet_01v8_lvt (L = 2 um, 1:4, 2.38 kohm of poly). Its
unit current is 75 uA at tt, and gm x R of a gain device stays within 3% over the corners. A
capacitor-held start-up injector switches itself off once the core runs and is held off while EN
is low. EN low pulls VBP to VDD and VBN to VSS and opens the VREF divider (now at 0.7 VDD).

EN also reaches the tracker, since MK's gate is VCTL and would otherwise pull VG up with the macro
off. MKE (30/0.5 um) in series with MK's source is on only while EN is high. Until the bias is
live, and so while EN is low, the tracker holds VG at VDD, where MF1 and MF2 conduct, so that the
macro wakes at minimum gain (*Power-up*):

| device | size | reason |
|---|---|---|
| MCG | pfet 1/0.5 um, gate LIVE | VG to VDD until the bias is live; small, so that VG settles from the tracker once it is released |
| MSE, MDE | lvt 10/0.15 um, gate LIVE, in MS's well | in series with MS and with MD's source: with VG at VDD, MS would tie VG to VREP and MD would draw about 20 uA from VG into the replica; under 200 ohm, so MD's few uA move VG by under 1 mV |
| MLN, MLP, MLD, MLR, CLB, MLI1, MLI2 | nfet 2.5/4 um on VBN against pfet 1.5/8 um on VBP; pfet 0.42/8 um on VBN; pfet 1/0.15 um, gate EN; 0.2 pF to VDD; an inverter | LIVE rises once a half copy of the release comparator's tail MTA outweighs three copies of MPS: a ratio of bias currents, 2.8 to 3.9 with the bias running over 1.62 to 1.98 V, -40 to 105 C and tt, ss, ff (3.2 to 5.6 uA against 0.9 to 1.7 uA), so LIVE follows the bias, not VDD or T; VBN lags VBP at start-up and CLB adds 50 to 70 ns (tt, ff_hot), so GS has fallen before MSE closes and MS cannot drag VG toward VREP; CLB returns to VDD so that LIVEB rides up with a ramping supply; MLR resets LIVEB when EN falls (LIVE low 1.3 to 8.6 ns after EN), so a short EN-low pulse cannot leave MSE closed while the bias restarts; MLD holds LIVEB at VDD while VBN is low with EN high (a bias that has not started) and passes under 0.33 uA once VBN is up |
| MCS | pfet 1/0.5 um, gate EN | GS to VDD while EN is low, a defined state behind the open MSE |

GS is pulled to VDD, not VSS, because with the bias off VREF rises to VDD and turns MB and MBS
fully on, which with GS at VSS would open a path from VDD through MPD, MB and MBS (*Design
failures*, entry 30). MKE costs the ceiling 1 to 4 mV and slows VG's step after a VCTL fall by
about 8 %.

With EN low the startup bench ramps the supply in 1 us and prints each node against on-chip VSS,
the mean of the last 3 us of a 30 us record, at both ends of control. From `signoff sim signoff/placid_gain.toml startup`
at each corner on commit 0f108a7 (2026-12-23); the two ends agree within 0.1 mV, so one column
stands for both:

| node with EN low | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VG | 1.8000 V | 1.6200 V | 1.6200 V | 1.9799 V |
| GS | 1.8000 V | 1.6200 V | 1.6200 V | 1.9800 V |
| VREP | 0.0804 V | 0.0669 V | 0.0561 V | 0.0376 V |
| VREF | 1.8000 V | 1.6200 V | 1.6200 V | 1.9800 V |
| N1 | 1.8000 V | 1.6200 V | 1.6200 V | 1.9800 V |
| N2 | 0.0000 V | 0.0000 V | 0.0000 V | 0.0000 V |
| LIVE | 0.0000 V | 0.0000 V | 0.0000 V | 0.0002 V |
| supply current, VCTL = 0 V | 0.001758 uA | 0.000238 uA | 0.011484 uA | 0.254010 uA |
| supply current, VCTL = VDD | 0.001770 uA | 0.000252 uA | 0.011513 uA | 0.254672 uA |

VG, GS and VREF sit at the supply (the bias is off), VREP near VSS through the replica, the pad's
gates engaged (N1 at VDD through the attenuator's MZ1, N2 at VSS through MZ2), LIVE low. The
idd_off row (1 uA) holds at every corner at both ends of control: 0.255 uA at ff_hot, the
highest, against 0.029 uA in the sign-off run of e457d00, when VG rested at VSS (95.6 uA at
VCTL = 0 before MKE, *Design failures*, entry 29).

## Power-up

EN low holds VG at VDD (minimum gain), the pad engaged and the level sense tripped (its timer
capacitor held empty). When EN rises on a steady supply:

1. The bias's start-up injector brings the current up; the output leaves its EN-low level about
   0.12 us after EN at tt (0.25 us at ss_cold).
2. LIVE rises once VBN's sink beats its pull-up (0.27 us after EN at tt, 0.44 us at ss_cold);
   MCG lets go of VG, and MSE and MDE close. At VCTL = VDD MS takes VG down from VDD to VREP in
   30 to 90 ns over the corners, so the gain rises to its settled value from below; at VCTL = 0
   the tracker keeps VG near VDD and it settles at its ceiling.
3. The pad is in from the first instant after EN. Once the sense is live its timer refills, and
   it releases the pad only when no input above its release level has arrived by then; a signal
   above the trip keeps the timer empty and the pad in. With a -40 dBm tone the func bench reads
   the pad's release (N2 through half the supply) 1.875 us after EN at tt, 2.342 us at ss_cold,
   2.769 us at ss_hot and 1.368 us at ff_hot (runs below). At a weak input the macro thus reaches
   maximum gain only 1.4 to 2.8 us after EN, the sense's timer setting the time, not VG.

The wake bench reads that sequence with a signal present: supply steady, EN rising at 50 ns, a
-10 dBm 1 GHz tone from the board's 50 ohm source, 1.5 us at VCTL = 0 and at VCTL = VDD, the output
(RFOUT against on-chip VSS) in 10 ns windows by a single-bin DFT. The settled output is the mean of
the last 100 ns, checked against 100 ns from 1.2 us (0.05 dB) with VG, N1, N2 and the sense's
timer settled over the last 300 ns; the overshoot is the largest window against it, the settling
time runs from EN until the output stays within 1 dB. At -10 dBm the sense keeps the pad in at
both ends, so VCTL = VDD settles at the core's maximum gain behind the pad. From the sign-off run
of commit 1c49498 (2026-12-24), every corner:

| corner | end | overshoot | settling from EN | settled output | LIVE after EN | VG settled |
|---|---|---|---|---|---|---|
| tt | VCTL = 0 | 0.001 dB | 0.230 us | -27.536 dBm | 0.293 us | 1.7584 V |
| tt | VCTL = VDD | 0.000 dB | 0.309 us | -5.779 dBm | 0.292 us | 0.7020 V |
| ss_cold | VCTL = 0 | 0.000 dB | 0.400 us | -25.504 dBm | 0.482 us | 1.5984 V |
| ss_cold | VCTL = VDD | 0.011 dB | 0.509 us | -6.567 dBm | 0.481 us | 0.7558 V |
| ss_hot | VCTL = 0 | 0.000 dB | 0.320 us | -24.910 dBm | 0.360 us | 1.5872 V |
| ss_hot | VCTL = VDD | 0.000 dB | 0.400 us | -6.592 dBm | 0.359 us | 0.7123 V |
| ff_hot | VCTL = 0 | 0.000 dB | 0.160 us | -28.809 dBm | 0.202 us | 1.9133 V |
| ff_hot | VCTL = VDD | 0.000 dB | 0.220 us | -7.105 dBm | 0.201 us | 0.6378 V |

An overshoot of 0.000 dB means that no window stands above the settled output: at both ends the
output rises from its EN-low level (-39.2 to -39.9 dBm, 29 to 30 dB under the input, over the
corners) to its settled one from below; the largest window over it, 0.011 dB at ss_cold with VCTL =
VDD, is the window just after the output's steep rise (the window from 580 ns), as VG lands on its
value. The wake_overshoot row (1 dB) holds at every corner. The same bench then drops EN for 6 ns at
700 ns on the running macro at VCTL = 0: MLR resets LIVEB, LIVE falls 1.3 to 3.6 ns after EN, MCG
holds VG at VDD while the bias restarts, and no window after the pulse stands over the settled
output at any corner (row en_pulse_overshoot, 0.000 dB; at two cold, 1.98 V crossings the bias's
restart lifts it 1.7 to 1.8 dB, *Crossings*). Between the ends, scratch copies of the wake run at
VCTL = 0.45 V and 0.9 V (`signoff sim` of a scratch configuration on the circuit of 1c49498, not in
CI) read at most 0.13 dB over the settled output at ss_cold, ff_hot, ss_cold_hv and ff_cold_hv. The
largest, 0.13 dB at ss_cold and 0.9 V, is the last window, where VG is still creeping down (0.8 to
4.5 mV under its settled mean at 1.5 us), not a peak; GS stood at 0.36 to 0.69 V when LIVE rose. The
planted fault that moves VG's power-down level back to VSS (MCG an NMOS with LIVEB as its gate,
applied to a copy) fails it at every corner, at VCTL = 0 through maximum gain behind the pad:
21.72 dB at tt, 18.95 at ss_cold, 18.22 at ss_hot and 21.53 at ff_hot (`signoff sim` of the wake
bench on patched copies of commit 5c0143d, 2026-12-23); with VG at VSS the EN-low output was
-50.7 dBm at tt, 11 dB lower than with VG at VDD. The same NMOS with ENB as its gate, as the
tracker had it before LIVE, is no catch: after EN rises MK (behind MKE) lifts VG before the bias
is live, and the row held at 0 dB at tt and ff_hot (`signoff sim` of the wake bench in its first,
1 us form of commit d8b0f37, on a patched copy, 2026-12-23).

The func bench starts from a zero supply (supply and EN ramp in 100 ns) with a -40 dBm tone and
prints both settling times of VG (`vg_settle_us` from EN rising through half the supply,
`vg_step_settle_us` from VCTL falling through half the supply, each until the one-period mean of VG
stays within 1 mV of its value in the next reading window). It refuses a reading window in which VG
moves more than 0.3 mV or N1 or N2 more than 10 mV, or in which the pad is not out at maximum gain
and in at minimum gain. The windows sit at 3.39 to 3.49 us (VCTL steps from VDD to 0 at 3.5 us) and
4.3 to 4.4 us, after the sense's release at every corner (*Design failures*, entry 56). From
`signoff sim signoff/placid_gain.toml func` at each corner on commit 0f108a7 (2026-12-23):

| corner | VG at maximum gain | settling from EN | pad released after EN | VG at VCTL = 0 | settling after the step | gain at maximum | range |
|---|---|---|---|---|---|---|---|
| tt | 0.70734 V | 0.235 us | 1.875 us | 1.7639 V | 0.191 us | 22.786 dB | 40.255 dB |
| ss_cold | 0.75937 V | 0.357 us | 2.342 us | 1.6020 V | 0.256 us | 22.671 dB | 38.019 dB |
| ss_hot | 0.71704 V | 0.292 us | 2.769 us | 1.5921 V | 0.259 us | 21.663 dB | 36.458 dB |
| ff_hot | 0.64539 V | 0.178 us | 1.368 us | 1.9211 V | 0.165 us | 21.082 dB | 39.840 dB |

In the maximum-gain window N2 reads 1.789, 1.613, 1.608 and 1.954 V and N1 0.205, 0.182, 0.187 and
0.230 V (tt, ss_cold, ss_hot, ff_hot): the pad is out. function_typical (tt) and function_range
hold. A VCTL step from VDD to 0 V moves VG to its ceiling in 0.16 to 0.26 us (MKE in series with MK
slows it by about 8 %) with no ringing on the output (stab bench, ring_db of -98.7 to -156.5 dBm,
the largest output line from 100 MHz to 10 GHz 100 ns after the step, the sign-off run).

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

At 1 GHz the sign-off run gives S11, the worst of the four forced-sign cases over the band, of
-8.75 dB (ss_hot, maximum gain) to -13.17 dB (tt) at maximum gain and -16.8 to -26.4 dB at minimum
gain, where the engaged attenuator sets the match: 0.75 dB of margin to the -8 dB row at the worst
corner, and the -10 dB stretch row missed at ss_hot. Over all 33 control points the worst is
-8.21 dB (ss_hot), against the project's row s11_control (-8 dB). The forced cases cost 1.8 dB at
ss_hot against the unforced -10.99 dB of the sign-off run of d995cc2, the attenuator another
0.44 dB (*Design failures*, entry 39).

## Gain, range and the control law

Stage 2 turns over (its gain passes through zero and comes back) when gm2 Rf2 falls to 1. With
RS2 = 22 ohm, gm2 Rf2 at VCTL = 0 is 2.8 (ff_hot) to 3.4 (ss_cold), and the gain falls
monotonically as MF turns on. The sp bench samples the law at 33 points (VCTL = k/32 of the
supply) in four forced-sign cases and prints the steepest slope between neighbouring points, the
VCTL span between 10 % and 90 % of the gain range, and the largest rise of S21 as VCTL falls
(sign-off run; the slope and span columns are the worst case's, the slope over MF's range is read
from the same run's raws above the attenuator's bypass edge plus 0.1 V):

| corner | S21 max | S21 min | range | steepest slope | slope over MF's range | 10 % at | 90 % at | span | largest rise |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22.70 dB | -17.43 dB | 40.13 dB | 208.7 dB/V | 31.4 dB/V | 1.294 V | 0.633 V | 0.661 V | 0.003 dB |
| ss_cold | 22.72 dB | -15.30 dB | 38.03 dB | 192.9 dB/V | 36.7 dB/V | 1.162 V | 0.613 V | 0.549 V | 0.133 dB |
| ss_hot | 21.36 dB | -14.74 dB | 36.10 dB | 147.2 dB/V | 30.0 dB/V | 1.168 V | 0.561 V | 0.608 V | 0.001 dB |
| ff_hot | 20.84 dB | -18.73 dB | 39.57 dB | 130.2 dB/V | 47.0 dB/V | 1.408 V | 0.632 V | 0.776 V | 0.000 dB |

Over MF's range the law keeps its slope of about 30 dB/V at tt (28.0 dB/V in the nine-point law of
the sign-off run of d995cc2, 31.4 dB/V sampled at 33 points). The attenuator adds its 17 dB at the
bottom in one steep step, which sets the steepest slope at every corner and misses the 30 dB/V
aim there (*Strong signals at minimum gain*). The 0.133 dB rise at ss_cold lies in one forced
case between 29/32 and 28/32 of the supply, next to the tracker's release, where MF begins to turn
on.

## Linearity

The twotone bench measures IIP3 from two tones at 1000 and 1010 MHz, at -40 and -30 dBm per tone at
maximum gain and at -20 and -10 dBm at minimum gain (behind the engaged attenuator the minimum-gain
IM3 at -40 dBm lies at the simulator's floor), and accepts a figure only where both IM3 slopes lie
in [2.5, 3.5] dB/dB and both fundamental slopes in [0.75, 1.25]. It also sweeps one 1 GHz tone at
maximum gain from -60 to -21 dBm (under the level sense's trip), and at minimum gain from -40 to
0 dBm (*Strong signals at minimum gain*). Sign-off run of commit 257c001 (2026-12-23), every
two-tone record at 10 ps steps:

| corner | IIP3 at maximum gain | IM3 slope | IIP3 at minimum gain | IM3 slope | rise | input P1dB at maximum gain | input P1dB at minimum gain |
|---|---|---|---|---|---|---|---|
| tt | -13.19 dBm | 3.08 | 8.88 dBm | 2.59 | 22.07 dB | -23.17 dBm | above 0 dBm |
| ss_cold | -17.32 dBm | 2.80 | 5.59 dBm | 2.59 | 22.91 dB | -26.46 dBm | -1.92 dBm |
| ss_hot | -12.20 dBm | 3.28 | 7.68 dBm | 2.58 | 19.88 dB | -23.09 dBm | above 0 dBm |
| ff_hot | -9.48 dBm | 3.02 | 12.22 dBm | 2.60 | 21.69 dB | above -21 dBm (0.69 dB down there; the sweep stops under the sense's trip) | above 0 dBm |

The level sense costs the minimum-gain IIP3 1.1 to 2.4 dB against the sign-off run of commit
e457d00 (11.23, 7.17, 8.95 and 13.30 dBm) and brings its IM3 slope from 2.8 to 3.0 down to 2.6:
at minimum gain the two tones (-20 and -10 dBm each) stand over its trip, and its tap and
preamplifier add their own distortion at RFIN. `tools/iip3_contributors.py` on this run's twotone
bench at tt (2026-12-23) reads 11.25 dBm at minimum gain with the tap lifted against 8.87 dBm in
place, and 24.46 dB of rise against 22.07 dB; the maximum-gain IIP3 moves by 0.02 dB. The rise
holds its 6 dB row by 13.9 dB or more.

The IIP3 rise holds its 6 dB row at every corner because the attenuator takes about 17 dB of
swing off both stages at minimum gain. Before it, the rise missed at ss_hot (4.68 dB in the
sign-off run of d995cc2). The first reading of that miss blamed M1 at the matched input; the node
fundamentals and the contributor table below show stage 2 dominating the minimum-gain distortion,
and the maximum-gain OIP3 moving from 5.5 dBm (ss_cold) to 12.0 dBm (ff_hot) with the corner
(*Design failures*, entry 14, with the three attempts at the minimum-gain end).

Between the ends of control the twotone bench gives a per-level IIP3, Pin + (Pfund - PIM3) / 2 on
the worse IM3 side, at VCTL = k/8 of the supply. At each point the deck reads the small-signal gain
(one AC point at 1 GHz) and sets the higher level so that the output carries -20 dBm per tone, and
a second 10 dB lower for the slopes. The higher level is capped at -27 dBm per tone, so that two
tones, whose peaks stand 6 dB over one tone's, stay under the level sense's -18 dBm trip
(-27 + 6 = -21 dBm: 3 dB under the -18 dBm aim and 1.5 dB under the lowest trip at the locked
corners, -19.5 dBm at tt; level with the lowest trip at the crossings, -21.0 dBm at VCTL = VDD at
ff_cold_highrc and ff_hot_highrc, run of f161ca2), wherever the input attenuator is
not fully in (N1 at 0.85 of the supply or above and N2 at 0.15 or below), and at -10 dBm where
it is. No point is refused for its slope. From the sign-off run of commit 257c001 (2026-12-23,
extracted core, 10 ps steps), IIP3 at the higher / lower level and the IM3 slope (990 MHz side);
"edge" is a pad neither fully in nor fully out:

| k | tt: pad | tt: IIP3 (dBm) | tt: slope | ss_cold: pad | ss_cold: IIP3 (dBm) | ss_cold: slope |
|---|---|---|---|---|---|---|
| 8 | out | -12.50 / -17.17 | 2.07 | out | -17.30 / -16.52 | 3.19 |
| 7 | out | -12.48 / -17.28 | 2.04 | out | -22.05 / -22.66 | 2.93 |
| 6 | out | -22.54 / -25.13 | 2.44 | out | -25.35 / -27.25 | 2.56 |
| 5 | out | -16.37 / -20.56 | 2.11 | out | -18.48 / -21.96 | 2.22 |
| 4 | out | -8.38 / -12.84 | 2.07 | edge | -11.46 / -14.37 | 2.35 |
| 3 | edge, capped | 5.02 / -5.48 | 0.91 | edge, capped | 2.22 / -2.30 | 2.09 |
| 2 | in, capped | 10.87 / 8.87 | 2.59 | in, capped | 7.31 / 5.21 | 2.54 |
| 1 | in, capped | 10.86 / 8.87 | 2.60 | in, capped | 7.44 / 5.53 | 2.58 |
| 0 | in, capped | 10.85 / 8.88 | 2.60 | in, capped | 7.45 / 5.59 | 2.59 |

The per-tone input runs from -42.8 dBm at maximum gain (tt) to the caps. With the pad in, IM3
grows 2.5 to 2.6 dB/dB (the tripped level sense's distortion in with the core's, *Linearity*
above); with it out, at tt, 2.0 to 2.4 dB/dB even at maximum gain, where MF is off but the bypass
switch MAS sits at Vds = 0 in series with the input (which of the two sets the term there was not
isolated), so the -40 / -30 dBm pair's 3.08 dB/dB there is a larger signal's cubic over that term.
At ss_cold the cubic dominates at maximum gain (3.19 dB/dB). At k = 3 at tt the point sits on the
pad's edge and IM3 grows 0.9 dB/dB: the pad's own state moves with the level there. The IIP3 is
lowest at k = 6 (VCTL 1.35 V at tt, 1.215 V at ss_cold), -22.5 and -25.4 dBm, 8 to 10 dB under the
maximum-gain figure; at ss_hot -21.4 dBm and at ff_hot -18.3 dBm (the datasheet, Figure 7, has
all four corners). From k = 6 down to 4 the fundamental grows 0.95 to 0.97 dB/dB at tt: stage 2 near its
null (*Strong signals at minimum gain*). The Verilog-A model's swept record (one cubic, -40 / -30
dBm per tone, on the cards of the same run) stands 8.6 and 11.5 dB above these figures at k = 5
and 6 at tt; the datasheet prints its difference at every point and corner.

The kit's nfet_01v8_lvt has a term in Vds abs(Vds) at Vds = 0, where MF sits. `make triode-check`
shows it on a lone MF2-sized device (ngspice in the kit's compatibility mode): d2I/dVds2 jumps
from -0.20 S/V just below Vds = 0 to -0.51 S/V just above at Vgs 1.2 V, and two tones across it
give IM3 growing 2.0 dB/dB. With MF off at maximum gain the term was taken not to matter there;
the per-level IIP3 above shows IM3 still growing 2.1 dB/dB at maximum gain at tt under -42 dBm per
tone (*Both sides of Vds = 0*, the lone device).

## Distortion by device

`make iip3-contributors CORNER=ss_hot` (tools/iip3_contributors.py) reruns the twotone bench's
deck from a `signoff sim` run with each nonlinear device replaced in turn by its small-signal
equivalent at its own operating point at that end of control (channel current from gm, gmbs and
gds, the full charge matrix, junction and end resistances), and prints IM3 and IIP3 at both ends.
Before the attenuator existed (2026-12-23, commit 8f0a5fe, extracted core, the kit's
compatibility mode), at ss_hot:

| linearised | IM3 max gain (dBm) | IIP3 max gain (dBm) | IM3 min gain (dBm) | IIP3 min gain (dBm) | rise (dB) |
|---|---|---|---|---|---|
| none | -72.76 | -12.59 | -102.26 | -7.91 | 4.68 |
| M1 | -75.65 | -11.14 (slope outside) | -106.67 | -5.70 | 5.44 |
| M2 | -77.02 | -10.43 (slope outside) | -114.05 | -2.01 (slope outside) | 8.42 |
| MF1 | -71.60 | -13.25 | -102.38 | -7.85 | 5.41 |
| MF2 | -69.83 | -14.00 | -105.42 | -6.32 | 7.68 |
| MP1 | -72.81 | -12.57 | -102.26 | -7.91 | 4.66 |
| MP2 | -72.86 | -12.54 | -102.26 | -7.90 | 4.64 |
| all six | -134.75 | 18.44 | -183.96 | 32.95 | 14.51 |

IM3 is at -40 dBm a tone. At minimum gain M2 contributes most, then M1 and MF2; the shares do not
add, because each device's distortion passes through the next. At maximum gain, M2 dominates at
-30 dBm, and at -40 dBm a term from MF1 and MF2 at Vds = 0 rising about 1 dB/dB stands within a
few dB of M2's: linearising MF1 or MF2 makes the maximum-gain IIP3 worse, since their distortion
partly cancels the gain devices'. The loads contribute nothing.

With the attenuator (2026-12-23, commit 72ea5e9, the same method with the attenuator's switches
MAS and MAP added; -20 dBm a tone at minimum gain), at ss_hot:

| linearised | IM3 max gain (dBm) | IIP3 max gain (dBm) | IM3 min gain (dBm) | IIP3 min gain (dBm) | rise (dB) |
|---|---|---|---|---|---|
| none | -73.72 | -12.30 | -92.70 | 8.95 | 21.26 |
| M1 | -77.79 | -10.26 (slope outside) | -97.35 | 11.29 | 21.55 |
| M2 | -82.46 | -7.94 (slope outside) | -103.51 | 14.37 (slope outside) | 22.31 |
| MF1 | -71.70 | -13.41 | -92.86 | 9.03 | 22.44 |
| MF2 | -70.08 | -14.08 | -94.77 | 9.99 | 24.07 |
| MP1 | -73.76 | -12.29 | -92.70 | 8.95 | 21.24 |
| MP2 | -73.71 | -12.32 | -92.71 | 8.96 | 21.28 |
| MAS | -73.74 | -12.29 | -93.11 | 9.17 | 21.46 |
| MAP | -74.65 | -11.87 | -92.53 | 8.87 | 20.74 |
| all eight | -134.48 | 18.07 | -129.07 | 27.16 | 9.10 |

The order is the same: M2, then M1 and MF2. The attenuator's switches add little. The tool's own
check that IM3 vanishes with every listed device linear passes at maximum gain (60.8 dB down) and
fails at minimum gain (36.4 dB down, against the 40 dB it asks), so the make target exits
non-zero there: with the core's and the attenuator's switches linear, what is left at minimum gain
comes from devices the tool does not replace (the tracker's and the bias's, through VG, VREP and
VBP, and the attenuator's control stages); the resistors and capacitors of the kit are linear.

## Strong signals at minimum gain

The macro sits beside its gateway when the input is strong, so minimum gain is designed for
large signals. Without help it fails there: one 1 GHz tone at VCTL = 0 on the extracted core (a
scratch deck with a sign-off run's corner header, cells and board, 2026-12-23, before the input
attenuator existed) gave

| input | output, tt | g1, d1, d2 (mV peak), tt | DC of g1, d1 (mV), tt | output, ss_cold |
|---|---|---|---|---|
| -20 dBm | -20.69 dBm | 29.2, 29.3, 30.6 | -1.5, -1.5 | -18.80 dBm |
| -10 dBm | -14.00 dBm | 93.8, 88.4, 66.1 | -15.7, -15.2 | -15.87 dBm |
| -5 dBm | -17.20 dBm | 171.7, 143.2, 45.8 | -46.0, -44.8 | -29.55 dBm |
| 0 dBm | -20.20 dBm | 316.1, 225.0, 32.4 | -110.8, -108.5 | -12.01 dBm |

Stage 1 (g1 to d1) loses 0.6 dB at -10 dBm and 3 dB at 0 dBm, while stage 2 (d1 to d2) loses
3.2 dB at -10 dBm and 17 dB at 0 dBm. At minimum gain both stages have a gain near one, so M1 and
M2 see about the input's swing and leave class A near -13 dBm in. M1's rectification then lowers
the DC of g1 and d1, which the DC-coupled interstage carries onto M2's gate. Stage 2's gain is the
difference of its transconductance and the feed-forward current through Rf2, so as M2's
large-signal gm falls toward 1 / Rf2 its output passes through a null: the output falls as the
input rises. Raising gm2 Rf2 (RS2 doubled with RS1 by the law) and raising stage 2's current by a
third each left the null within the input range (*Design failures*, entry 36). Both stages must
see less swing.

The input attenuator does that. It is an L-pad between the pad node RFIN and the core, engaged at
the bottom of the control range and bypassed above it:

| device | size | reason |
|---|---|---|
| RA | 43.8 ohm, 22 strips of 2 x 40 um | the series arm: with RB and MAP, 17 dB of loss and 50 ohm at the pad |
| MAS | lvt, 45 x 5/0.15 um | bypasses RA above the bottom of the range, gate at VDD; about 4 ohm at ss_hot |
| MAP, RB | lvt, 60 x 5/0.15 um; 5.5 ohm, 44 strips of 4 x 20 um | the shunt arm, to VSS |
| MC1, RC1, RL1 | lvt 10/1 um, 12 kohm, 100 kohm | N1 falls from VDD as VCTL rises past Vth; RC1 softens the step and leaves N1 at 0.19 V at VCTL = VDD, under MAP's threshold at ff_hot |
| MC2, RL2 | lvt 10/1 um, 100 kohm | N2 = N1 inverted, so MAS opens as MAP closes |
| MEN, MZ1, MZ2 | 4/0.5, 1/0.5, 1/0.5 um | EN low turns the loads' supply off; MZ1 (pfet) holds N1 at VDD and MZ2 N2 at VSS, so the pad is engaged while EN is low |

RFIN and RFA sit at 0 V DC (the source returns through its own 50 ohm and CIN blocks the core's
DC), so both switches have their source and drain at VSS and a full VDD of gate drive when on.
The control draws about 16 uA from one of its two loads at any VCTL and nothing with EN low.
The model bench's attenuator block finds the bypass's edge, where MAS opens, at VCTL of 0.72 V at
tt, 0.73 V at ss_cold, 0.66 V at ss_hot and 0.72 V at ff_hot (sign-off run), just below the range
that MF sets, so the law gains its 17 dB at the bottom in one steep step: 11.7 dB between two
neighbouring of the 33 points at tt, 5.2 to 8.1 dB elsewhere. A level loop must treat that step as
a range change; a pad in segments with staggered thresholds would spread it.

The sp bench reads the step in 5 mV steps of VCTL: it finds the edge in a DC sweep (N2 through
half its swing), then takes S21 at 1 GHz, unforced, at 41 points from 150 mV below the edge to
50 mV above. MAS turning on makes the steepest step; MAP turning off spreads the steep part 100 to
120 mV below the edge, hence the width. From `signoff sim ... sp` at tt and ss_cold on commit
e44b7c3 (2026-12-23):

| corner | edge (N2) | steepest slope | at | that step | steps over 40 dB/V | smallest step |
|---|---|---|---|---|---|---|
| tt | 0.7228 V | 476.4 dB/V | 0.7175 V | 2.382 dB | 26 of 40 | +0.099 dB |
| ss_cold | 0.7301 V | 481.6 dB/V | 0.7275 V | 2.408 dB | 22 of 40 | +0.032 dB |

S21 rises at every step across the edge at both corners. A scratch run of a wider sweep, 180 mV
below the edge to 40 mV above, at ss_hot and ff_hot (2026-12-23, uncommitted sources on commit
57045a9) gave 363.0 dB/V at 0.6575 V with 30 steps over 40 dB/V, and 349.0 dB/V at 0.7125 V with
23.

The pad costs at maximum gain, from scratch copies of the sign-off run's sp and noise folders with
the attenuator replaced by a 1 mohm short (2026-12-23), the worst of the four forced cases:

| corner | S21 max, shorted / with the pad | NF, shorted / with the pad | S11 at maximum gain, shorted / with the pad |
|---|---|---|---|
| tt | 23.07 / 22.70 dB | 3.53 / 3.89 dB | -14.77 / -13.17 dB |
| ss_cold | 23.06 / 22.72 dB | 2.93 / 3.25 dB | -12.75 / -11.70 dB |
| ss_hot | 21.82 / 21.36 dB | 4.58 / 5.11 dB | -9.19 / -8.75 dB |
| ff_hot | 21.26 / 20.84 dB | 4.37 / 4.78 dB | -14.18 / -12.67 dB |

MAS's 3 to 4 ohm in series with the input takes 0.34 to 0.46 dB of S21 and adds 0.32 to 0.53 dB of
NF; its capacitance and resistance cost 0.4 to 1.6 dB of S11 at maximum gain. The model bench reads
the pad alone between 50 ohm at -0.30 to -0.44 dB with VCTL at VDD and -16.1 to -17.1 dB at 0.

With the pad, one 1 GHz tone at minimum gain (twotone bench, sign-off run):

| corner | gain, small signal | P1dB in | output's smallest rise (to 0 dBm) | d1's DC shift at 0 dBm | IIP3 |
|---|---|---|---|---|---|
| tt | -17.43 dB | above 0 dBm | 1.74 dB | -2.9 mV | 11.23 dBm |
| ss_cold | -15.31 dB | -1.83 dBm | 1.42 dB | -4.7 mV | 7.17 dBm |
| ss_hot | -14.75 dB | above 0 dBm | 1.67 dB | -4.0 mV | 8.95 dBm |
| ff_hot | -18.73 dB | above 0 dBm | 1.88 dB | -1.7 mV | 13.30 dBm |

The output rises over the whole sweep at every corner, and d1's DC moves by under 5 mV at 0 dBm
(108.5 mV before the pad, at tt). The bench log lists the fundamentals and DC of the pad's
output, g1, d1 and d2 at every level. The Verilog-A model does not carry stage 2's large-signal
limit (its distortion is one cubic), so these are the transistors' figures.

## Strong signals over the whole control range

The pad protects the core, but by VCTL alone it engaged only at the bottom of the range. Above its
edge a strong input still reached both stages whole, stage 2 passed its null, and the output fell
as the input rose: at 0 dBm in at tt the output was +0.09 dBm at VCTL = VDD, -8.50 dBm at 1.35 V,
-21.90 dBm at 0.9 V and -28.09 dBm just above the edge, then -18.12 dBm with the pad in (map bench,
*Design failures*, entry 46). A level loop coming down from maximum gain would have settled on an
overloaded core and never reached the pad. The level sense engages the pad by the input's level at
any VCTL.

### The level sense

The sense taps the pad node RFIN ahead of the attenuator, so the pad's own loss cannot release it,
and drives the attenuator's switch gates N1 and N2 directly:

| devices | size | reason |
|---|---|---|
| CT, RB1 | 50 fF MIM; 100 kohm | SN carries about 0.65 of RFIN into the preamplifier (about 25 fF with its Miller part) and adds about 17 fF to the pad node |
| MP0, RLP | lvt 3 x 2.5/0.15 um at VREP; 4 kohm | preamplifier: M1's fingers at VREP run at M1's 15 uA/um, so gm x RL tracks over corners; gain 4 to 5 at 1 GHz |
| CC, RB2 | 200 fF MIM; 100 kohm | couple the preamplifier into the first pair at VREP, so its offset does not reach the threshold |
| RS1 to RS3, MSB | 7.8, 7.3 and 82.9 kohm | thresholds as fractions of VREP, the pair's common mode: trip 15.4 % (108 mV at tt), release 8.0 % (5.7 dB lower); opened with EN low |
| MTT, MTR, RB3, CG3 | lvt 1/0.15 um; 100 kohm; 200 fF | the trip tap while released, the release tap while tripped, onto the quiet gate G3 |
| MA1/MA3, MB1/MB3, MC1/MC3 | lvt 3 x 2.5/0.15 um each, 4 kohm loads, 225 uA tails | three pairs at M1's density; the first compares the amplified tone with G3, the third limits |
| RM1, RM3, CCM | 50 kohm each, 200 fF | the last pair's midpoint, which its tail fixes whatever the input |
| MHP, CH, MHR, CR, MK1, MK2 | lvt 1/0.15 um followers, 200 fF each, sub-uA sinks on VBN | the held peak of the last stage's output against its midpoint |
| MQ1 to MQ6 | lvt PMOS pair 2/0.5 um, NMOS mirror, common-source output | ABOVE, high while the held peak stands over the midpoint; lvt inputs for PK and PR at 0.43 to 0.9 V |
| MTK, MTI, CTM, MTE | 0.3 uA from VBP into 580 fF | the release timer: ABOVE empties CTM at once, MTI refills it in 0.9 to 2 us; held empty while EN is low |
| MO1, MO2 | 2/0.15 and 1/0.15 um | N1 to VDD and N2 to VSS within a few ns; small, since every fF on N2 loads MAS's bootstrapped gate |

The threshold is an input offset of the first pair: G3 sits a fixed fraction of VREP under the
pair's other gate, so the first pair balances, and the last stage's output reaches its midpoint,
only at the instants when the amplified tone's peak crosses that offset. Past the first pair the
comparison is by sign: the three stages' gain (about 6 a side by the second, the third limiting)
only sharpens it. The preamplifier's gain does enter the trip; it runs at M1's density, so its
gm x RL follows the bias as M1's does. Its reason is offset: with the threshold at SN itself (23 mV
for the trip, 8 mV for the release) the first pair's mismatch took the release away in one of ten
samples, which then held the pad in for good (*Design failures*, entry 61). A threshold that
scaled with VDD, or a peak detector followed by a gain, moved the trip by several dB over the
corners (design review, Z4; *Design failures*, entries 49 to 51). RFIN's voltage per unit of
available power itself moves about 2 dB with VCTL and 3 dB over the corners (design review of the
minimum-gain end, Y2), which the trip carries: it sits about 1.5 dB lower in available power at
VCTL = VDD, where the input match is highest, than at mid-range.

While the sense holds the pad, CEN is low: MCE opens MC1's source in the attenuator, so MC1 never
fights MO1's pull-up on N1 and draws nothing through RC1. While EN is low the timer is held empty,
so the macro wakes with the pad in and the sense releases it only after it has been live and quiet
for its hold (*Power-up*).

From `signoff sim signoff/placid_gain.toml sense` at each corner on the circuit of commit e9ef241
(2026-12-23), available power at the board's source, one 1 GHz tone; trips in 0.5 dB steps with the
pad out, releases in 1 dB steps with the pad in, the hold from 100 ns of -10 dBm, two tones 10 MHz
apart at -18 and -24 dBm each for 1 us:

| corner | trip at VDD / VDD/2 / above the edge (dBm) | release at VDD / above the edge (dBm) | hysteresis, smaller | engage, longest | hold | two-tone transitions | current |
|---|---|---|---|---|---|---|---|
| tt | -19.5 / -18.0 / -18.0 | -28 / -28 | 8.5 dB | 35.9 ns | 1.31 us | 1 | 0.80 mA |
| ss_cold | -19.0 / -17.0 / -17.0 | -29 / -29 | 10.0 dB | 35.6 ns | 1.59 us | 1 | 0.51 mA |
| ss_hot | -19.0 / -17.5 / -17.5 | -30 / -30 | 11.0 dB | 54.4 ns | 2.00 us | 1 | 0.68 mA |
| ff_hot | -19.0 / -17.0 / -17.5 | -26 / -26 | 7.0 dB | 45.1 ns | 1.01 us | 1 | 1.16 mA |

The engage time runs from the start of the tripping level, the slowest case, since that level
barely exceeds the threshold; from 100 ns of -10 dBm the pad is in after 4.4 to 10.5 ns. Every row
of the sense holds at every corner; at the crossings (run of f161ca2) the trip spreads to -21.0 to
-15.5 dBm: 1 dB under the aim's lower edge at VCTL = VDD at ff_cold_highrc and ff_hot_highrc (0.5 dB
at ss_cold_hv), and half a dB over its upper edge at ss_cold_lowrc (*Crossings*, *The level
sense*).
The sense draws 0.51 to 1.16 mA, 1.44 mW at tt.

Ten fixed-seed mismatch samples at tt (`signoff sim` of the sense bench with a scratch
configuration that adds sampled rows on its trip and hysteresis, outside CI, same circuit and
date): the trip at VDD reads -20.0 to -18.5 dBm, the highest trip over the three points -18.5 to
-16.5 dBm, the hysteresis 8.5 to 10 dB, and every sample releases. The same run on the earlier sense
with its threshold at SN gave trips of -22 to -17.5 dBm and one sample that never released.

What the sense costs at maximum gain, from `make sense-cost` (the sp and noise benches through
`signoff sim --samples 0` on commit e9ef241, each rerun without the sense, CEN tied to VDD; the
worst of the four forced cases, 2026-12-23):

| corner | S21 max, with / without | S11 at maximum gain, with / without | NF, with / without |
|---|---|---|---|
| tt | 22.703 / 22.699 dB | -13.167 / -13.155 dB | 3.898 / 3.891 dB |
| ss_hot | 21.358 / 21.360 dB | -8.777 / -8.747 dB | 5.113 / 5.104 dB |

The sense moves S21 by under 0.01 dB, moves S11 by 0.01 to 0.03 dB, to the better side at both corners
(not analysed further), and costs under 0.01 dB of NF, inside the 0.1 dB allowed. An unforced comparison had suggested
1.4 dB of S11 at ss_hot, which was the sign of MF's Vds moved by the sense's few uA from VREP
(*Design failures*, entry 53).

### The map with the sense

The map bench steps one 1 GHz tone from -40 to 0 dBm (80 ns a level, 240 ns from -10 dBm, since
there the core's gate charge moves VG, which settles through the tracker's 40 kohm into 5.4 pF) at
VCTL = k/4 of the supply and 20 mV above the pad's edge, and reads each level in two 20 ns windows
at the end of its dwell, refusing a level whose output, d1, VG or pad gates still move. From the
sign-off run of commit 257c001 (2026-12-23, 20 ps steps), every corner:

| corner | largest sag within a pad state | smallest rise with VCTL | output at 0 dBm from VCTL = 0 to VDD (dBm) |
|---|---|---|---|
| tt | 0 dB | +0.147 dB | -18.16, -18.00, -13.19 (0.782 V), -10.69, -4.84, +0.89 |
| ss_cold | 0 dB | +0.421 dB | -16.87, -15.97, -12.74 (0.782 V), -12.32, -7.31, -1.27 |
| ss_hot | 0 dB | +0.269 dB | -15.70, -15.43, -11.49 (0.727 V), -9.69, -5.26, -0.03 |
| ff_hot | 0 dB | +0.072 dB | -19.09, -19.02, -18.63 (0.793 V), -13.87, -3.74, +1.37 |

At every corner and at the bench's points the output rises with the input within each pad state
and never falls as VCTL rises at any of its input levels: at 0 dBm the pad is in at every VCTL, so the output now climbs steadily
from minimum to maximum gain. The pad engages between -20 and -15 dBm at every VCTL above the edge,
where the output drops by about 10 dB; a level loop must treat that drop as a range change. The full
map (VCTL = k/8 and around the edge, 2 dB steps) is `make map-full CORNER=...`, recorded in
docs/records/map_CORNER.md. The full maps of the sign-off run of 257c001 (every corner, every point
settled) find what the bench's points step over (*Design failures*, entry 66): at -18 dBm the pad
is out at mid VCTL and in at high VCTL at ss_cold, ss_hot and ff_hot, so the output falls 9.4 to
9.9 dB as VCTL rises there (the trip is 1 to 2 dB lower at high VCTL, Y2); and just below the
edge, where VCTL holds the pad in part, the sense's completion of it at -18 dBm sags the output
2.19 dB at tt and 2.76 dB at ss_hot. Both are open. The Verilog-A model carries neither the level sense nor stage 2's
large-signal limit, so every figure here is the transistors'.

## Both sides of Vds = 0

MF1 and MF2 sit at Vds = 0 by design, where the kit's nfet_01v8_lvt is not continuous: its
small-signal capacitances jump between Vds = -1 uV and +1 uV. `make triode-check` measures the
terminal admittance matrix of a lone MF2-sized device (250 um, 50 fingers, MF2's junction areas)
at 100 kHz at both signs (ngspice in the kit's compatibility mode, 2026-12-23). gds, Cdb and Csb
and every charge term taken against the gate or the body are continuous (gds moves by 0.006 % at
Vgs = 0 and 0.001 % at 0.9 V). Cgs and Cgd swap: by 31 % at Vgs = 0 (55.5 against 80.9 fF) and
by 7.3 % at Vgs = 0.9 V (153.2 against 165.2 fF), and with them every term taken against the drain
or the source (Cdd 262.6 against 324.5 fF, Cbd 122.6 against 234.2 fF at 0.9 V). The kit's charge
model is not symmetric at Vds = 0; BSIM4 exchanges source and drain for Vds < 0 and reports its own
capacitances in that frame, so they print the same at both signs and only the terminal matrix
shows the jump.

The kit's model is not analytic at Vds = 0 in its current either. `make triode-check` also drives a
lone nfet_01v8_lvt of 5 / 0.15 um (one finger) at Vgs 0.45 V, source at 0.5 V and body at 0 V, with
two tones at 1000 and 1010 MHz straight across drain and source, and reads the drain current's
products at 990 and 1020 MHz against their nearer tones (run of 2026-12-23 on commit e44b7c3, tt,
the kit's compatibility mode; the worse product):

| Vds | IM3 at 2 mV per tone | IM3 at 32 mV per tone | IM3 slope, 2 to 32 mV |
|---|---|---|---|
| 0 | -68.38 dBc | -41.36 dBc | 2.12 dB/dB |
| 0.1 V | -98.07 dBc | -47.64 dBc | 3.09 dB/dB |

At Vds = 0.1 V the products grow as a cubic's (3.01 dB/dB from 2 to 8 mV); at Vds = 0 they grow
2 dB/dB and stand 30 dB higher at 2 mV per tone. A physical channel current is analytic through
Vds = 0: source and drain exchange without a kink, so its lowest odd term is cubic. The kit's
BSIM4 card, exchanging source and drain at Vds = 0, leaves a term in Vds abs(Vds), odd but not
analytic, whose products grow 2 dB/dB: the failure of source-drain symmetry that C. C. McAndrew,
"Validation of MOSFET model source-drain symmetry", IEEE Transactions on Electron Devices, vol. 53,
no. 9, 2006, gives tests for. Every MOS at Vds = 0 in the signal path carries it: MF1 and MF2
wherever they conduct, and the pad's switches, MAS above the pad's edge and MAP below it. A
two-level IIP3 with a 3:1 slope check refuses such a pair, so the IIP3 between the ends of control
is given per level, at a stated level with its slopes (*Linearity*).

A figure taken at nominal, where MF's Vds is numerical noise, is therefore one side's luck. The sp,
noise and stab benches run every control point in four cases, each device's side set on its own by
bench-side currents into f1 and f2 (benches/include/force_mf.spice; nothing in the product), and
every row figure is the worst case. Two signs of one forcing are not enough: MF1's forced Vds
reaches MF2 through stage 2's DC gain with the other sign and outweighs MF2's own (*Design
failures*, entry 33), and fixed currents fail at some corners (entry 43). So at each control point
three operating points, converged to reltol 1e-9, give both devices' offsets and the 2 x 2
sensitivity of their Vds to the two currents, and its inverse sets each case at 2 uV on its named
sides (a device 4 uV or more off zero, as in the mismatch samples, is taken 2 uV either side of its
own offset). The post scripts refuse a run in which a case's device sits on the wrong side, or
whose currents exceed 10 uA. The sp bench samples the control law at 33 points (VCTL = k/32 of the
supply).

## Noise and gate resistance

NF at 1 GHz, maximum gain, referred to 290 K, from .noise with a noiseless source, the worst of the
four forced cases (sign-off run): 3.89 dB at tt, 3.25 dB at ss_cold, 5.11 dB at ss_hot and 4.78 dB
at ff_hot, against the 6 dB row, the 5.3 dB budget at ss_hot on the schematic and 5.6 dB extracted.
The input attenuator's bypass adds 0.32 to 0.53 dB of it (*Strong signals at minimum gain*).
Before the attenuator, in the sign-off run of d995cc2, the noise bench listed at ss_hot M1 (55 %),
MP1 (16 %), RP1 (10 %), RS1 (7 %), M2 (5 %) and RBP (2.8 %, through the supply).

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
capacitance to g1 and d1: the extracted NF at ss_hot rose from 4.55 to 4.56 dB (before the
attenuator). With the attenuator the budget at ss_hot is 5.11 dB plus 0.04 dB of gate resistance,
5.15 dB.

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
2.31 at ss_cold. K is 1.87 or more from 10 MHz to 10 GHz at every corner in the sign-off run, the
worst of the four forced cases (2.02 or more in the unforced sign-off run of d995cc2).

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
of the two ends of control (`zsupply_peak_ohm`); in the sign-off run it is 10.24 ohm (tt),
9.94 ohm (ss_cold), 10.57 ohm (ss_hot) and 10.91 ohm
(ff_hot). At ss_hot the bypass is overdamped and the curve is flat from about 0.8 to 2 GHz, so
its highest point wanders in frequency.

RBP is four strips of 84 x 60 um in parallel. A head is about 50 ohm um at tt and 74 ohm um at
res high, and about 21 ohm um at res low (scaled from the per-contact figures of the design review
of the first cut, V3). In a strip of length Ls the heads' share is 2 rho / (Rsh Ls + 2 rho)
whatever its width, so 60 um strips keep it small: 3.3 % at tt, 4.5 % at res high and -40 C,
4.0 % at res high and 105 C, 1.5 % at res low. The four strips take about 20,000 um2 of poly.

## Mismatch and the DC offset of d2

Ten fixed-seed mismatch samples at tt (sign-off run, the worst of the four forced cases) give S21
at maximum gain of 22.45 to 23.10 dB and S11 of -12.91 dB or lower. The offset V(d2) - V(d1)
reaches 13.6 mV, at maximum gain, over the 5 mV budget; it was 2.1 mV at minimum gain in the
sign-off run of d995cc2. At maximum gain MF2 is off, so the offset sits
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
full rules, an LVS match, and S21 at maximum gain of 20.84 dB or more at every corner (with the
input attenuator in front of it).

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
circuit of the input attenuator and the drawn core at 1 GHz, with the attenuator's switches
following VCTL through its two control stages, the feedback devices following VG and VG following
VCTL. It is compiled by OpenVAF (`make model`), loaded by every sign-off simulation through
`[spice] osdi`, and is continuous-time only. Its equations, in the order of the file:

    N1(VCTL)   = VDDE1 less the first control stage's drop, a square-law device degenerated by
                 RC1 (behind MCE, whose channel the law takes in), floored softly at n1lo;
                 N2(N1) = VDDE2 less the second stage's square-law drop
    VDDE1, VDDE2 = each load's own supply behind its own switch (RL1 behind MEN1, RL2 behind
                 MEN2, drawn alike): VDDEk = vdde0 - kmen (VDDEk - Nk), one law for both loads,
                 each supply a node of the model solved with its own stage
    CEN        = high: the model does not carry the level sense, so MCE is always on and N1, N2
                 follow VCTL alone
    G_MAS(N2), G_MAP(N1) = the switches' channels at Vds = 0 over their gates, as G_MF2 below
    attenuator : RA || MAS from RFIN to RFA, MAP and RB in series from RFA to VSS; capacitances
                 c0 + c1 N1 + c2 N2 across each arm and at RFIN and RFA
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
    noise      : 4 k T gamma gm at each drain (device and load), thermal noise of RS, RP, MF and
                 of the attenuator's arms
    supply     : idd from VDD with EN high, idd_off with EN low; EN low turns gm off, puts N1 at
                 VDD and N2 at VSS (the pad in, as MZ1, MZ2 and the level sense hold it) and VG's
                 target at VDD (MCG)

The model bench (`benches/model.py`, one command a corner; decks in `benches/model/`) makes its
parameters from three block simulations and never from the S21 that it compares. Every block
voltage is taken against on-chip VSS, as the model reads its pins (VSS sits 3 to 7 mV above the
board's ground, *Design failures*, entry 42).

- block 1, `tracker.sp`: the macro at DC with VCTL in 180 steps (VG, VREP, VBP, the supply
  current with EN high and low) and a VCTL step each way for VG's settling. The tracker law is
  fitted to the curve; tau is the 10 % to 90 % time over ln 9.
- block 2, `core_y.sp`: the drawn core in place in the macro (attenuator, level sense, tracker,
  bias and bypass as the core sees them; no source, load or board wires), at 32 VCTL points between the compared
  ones. A 1 A AC current into one node at a time gives the impedance matrix at 1 GHz over RFIN,
  RFA, PB, g1, f1, d1, f2, d2 and RFOUT; its inverse gives every element, with the attenuator's
  nodes as ports of their own, so the core's elements are measured from RFA. MF2's law is fitted
  to the RP2 || MF2 branch over VG; RS1, RS2 and RP1 are the branches with MF off; MF1 is not
  fitted: the model holds it at 9/5 of MF2 (the bench prints the core's own ratio, mf_ratio_core).
- block 3, `pad_y.sp`: the attenuator in place at 256 VCTL points: N1, N2, VDDE1 and VDDE2, and
  its 1 GHz matrix over RFIN, RFA and PB, which gives the series arm, MAP, RB and the shunts at
  RFIN and RFA. One supply law is fitted over both loads' points (each load's miss is printed,
  `pad_vdde1_fit_max_mv` and `pad_vdde2_fit_max_mv`, with each supply's sag), stage 1 against
  VDDE1 and stage 2 against VDDE2, and the switches' laws over their gates; the composed law is
  checked against the attenuator's own S21 between 50 ohm.

The level sense is a part of the macro in every block and comparison: its 40 fF tap is in the
shunt at RFIN, which the model carries as capacitance. Blocks 2 and 3 write its CEN at every
operating point, and a point where CEN is under 0.9 of on-chip VDD (the sense tripped) stops the
bench. It stays untripped in the small-signal comparisons and in the two tones at maximum gain
(CEN 1.786 V or more at -30 dBm a tone); the two tones at minimum gain stand above its trip, and
it takes N1 to VDD and N2 to VSS within the first 10 ns, where the pad is in already (over the
record N1 1.78 to 1.80 V and N2 under 26 mV, with on-chip VDD moving 17 mV at the tones' beat;
the transistors' IIP3 10.65 dBm, as in the bench). Both from scratch copies of the bench's
two-tone deck at tt, 2026-12-23, with CEN, N1 and N2 saved. The tripped sense's own distortion
is in the minimum-gain cubic: with its tap lifted from RFIN the transistors' IIP3 there reads
11.25 dBm against 10.65 dBm (*Design failures*, entry 59).

Then the transistors and the model sit in the same board: S21 and S11 at 1 GHz at 17 VCTL points
(the figure `s21_err_db` is the largest S21 difference), NF at five points (gamma is set from the
transistors' NF at maximum gain, the other four points are the check), and two tones at both ends,
-40 / -30 dBm a tone at maximum gain and -20 / -10 dBm at minimum gain as in the twotone bench
(the cubic is set from the transistors' IIP3 at each end; a last run of the model checks it).
A fit that does not converge, leaves a parameter at its bound or misses its data beyond a limit
stops the bench with an error. Each run leaves the fitted card in its folder (`model_card.spice`);
`make model-cards` copies them to `model/cards/`, which the long records use.

From `signoff sim signoff/placid_gain.toml model --corner CORNER` of 2026-12-23 on commit 5fbd447,
one run a corner (model against the extracted core, the other blocks from their schematics; "err"
is the largest absolute difference; the supply law's misses are VDDE1's / VDDE2's):

| corner | S21 err | at VCTL | S11 err | NF err | IIP3 err max / min gain | tracker fit | MF2 law fit | supply law | attenuator law's S21 | gamma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.48 dB | 0.788 V | 1.6 dB | 0.57 dB | 0.09 / 0.01 dB | 7.3 mV | 0.14 % | 0.19 / 0.18 mV | 0.46 dB | 2.85 |
| ss_cold | 0.65 dB | 1.418 V | 1.7 dB | 0.57 dB | 0.37 / 0.06 dB | 1.3 mV | 0.14 % | 0.30 / 0.30 mV | 0.11 dB | 2.55 |
| ss_hot | 0.31 dB | 0.810 V | 1.1 dB | 0.46 dB | 0.48 / 0.00 dB | 4.0 mV | 0.08 % | 0.16 / 0.16 mV | 0.29 dB | 2.87 |
| ff_hot | 0.32 dB | 1.238 V | 3.9 dB | 0.59 dB | 0.01 / 0.00 dB | 15.4 mV | 0.20 % | 0.16 / 0.16 mV | 0.12 dB | 3.17 |

The S21 row (1.0 dB) holds at every corner. Each supply sags by 30 to 43 mV while its own stage
conducts (VDDE1 at maximum gain, VDDE2 at minimum gain), and the one law shared by both loads
misses either by 0.3 mV or less. The comparison runs the transistors unforced, so a point where
MF sits at Vds = 0 compares the model with one side's luck, and that sets the largest difference
at ss_cold: at 1.418 V the four forced cases of the transistors span 22.11 to 22.88 dB, the
unforced run reads 22.88 dB (both devices on the + side) and the model 22.23 dB; at 1.316 V they
span 21.53 to 22.20 dB, the unforced run reads 22.20 dB and the model 21.63 dB (the sp bench's
forced cases at those points, `signoff sim signoff/placid_gain.toml sp --corner ss_cold
--samples 0` of 2026-12-23 on commit f7cc0f4, which ran at both points in all four cases but not
at every point, *Design failures*, entry 60). At tt the attenuator's law misses its S21 by
0.46 dB at the one point of the 256 that falls in the middle of the edge, where S21 moves 2.5 dB
in 7 mV of VCTL: the law's N2 stands 58 mV high there, under 1 mV of VCTL. The S11 differences
are between reflections of -8.5 to -25 dB, where a few tenths of a millisiemens move the decibels
a lot. The model's NF at minimum gain reads 0.45 to 0.59 dB high: behind the engaged attenuator
the core sees about 8 ohm of source, where one drain-noise gamma set at maximum gain no longer
holds.

What the model does not carry: the level sense (its CEN is held high, so the model's pad follows
VCTL alone: above about -19 dBm of available input power the macro's pad engages at any VCTL and
the model's does not, so a model record of a tone above that level above the pad's edge is not
the macro's; the tap's load at RFIN is carried); stage 2's large-signal limit (its distortion is
one cubic on stage 1, fitted at each end, so every large-signal figure in this document is the
transistors'); the attenuator's own nonlinearity as a part of its own (it is linear in the
model, and the minimum-gain cubic takes in what it adds, with the tripped level sense's; alone at
VCTL = 0 the attenuator has an IIP3 of +23 to +27 dBm at tt, 12 to 16 dB above the macro's); the
attenuator's switching time (its control nodes take 6 to 152 ns to move after a VCTL step, which
the model's instant law leaves out of the gain-step record); the wake-up's timing (EN low holds
the pad in and VG at VDD, and VG then settles with the tracker's time constants); its supply
dependence; and the discontinuity of MF, MAS and MAP at Vds = 0.

## Budgets against results

| quantity | target | result (sign-off run of 257c001, extracted core) |
|---|---|---|
| abs(V(d2) - V(d1)) | <= 5 mV | under 0.001 mV nominal; 10 mismatch samples at tt: 13.6 mV at maximum gain across poly only |
| VREP - V(d1) | <= 3 mV | 0.56 mV at maximum gain, 1.04 mV at minimum gain (ff_hot) |
| S21 at maximum gain | >= 13 dB at tt, >= 11 dB worst | 22.7 dB at tt, 20.8 dB at ff_hot |
| gain range | >= 16 dB at tt | 40.1 dB at tt, 36.1 dB at ss_hot |
| S11 in band | <= -12 dB at tt | -13.2 dB at tt, -8.8 dB at ss_hot (worst forced case) |
| NF at maximum gain | <= 4.5 dB at tt, <= 5.3 dB at ss_hot | 3.90 dB at tt, 5.11 dB at ss_hot, 5.15 dB with the gate resistance |
| input P1dB at maximum gain | >= -33 dBm at tt | -23.2 dBm |
| input P1dB at minimum gain | >= -10 dBm at every corner | -1.9 dBm at ss_cold, above 0 dBm elsewhere |
| power-down current | <= 10 uA (plan), <= 1 uA (project row) | 0.36 uA at ff_hot, either end of control |
| supply power at tt | <= 30 mW (plan; 35 mW in the specification) | 30.9 mW with the level sense's 1.44 mW: over the plan's budget by 0.9 mW, inside the specification's limit |
| tracker current | <= 1.2 mA at ff_hot | 1.08 mA (tracker design runs) |
| stability | K >= 1.2 where abs(S21) > -10 dB | K >= 1.89 from 10 MHz to 10 GHz at every corner |
| VG settling from EN | as short as the tracker allows | 0.42 us at ss_cold in the sign-off run of 1c49498 (0.36 us in the run of 257c001, before the detector's CLB delayed LIVE; LIVE releases VG; the pad is released by the sense's timer 1.4 to 2.8 us after EN, *Power-up*) |
| control slope, span at tt | <= 30 dB/V, >= 0.6 V | steepest 179.7 dB/V on the 33-point law, in the attenuator's step (472 dB/V at 5 mV steps across the edge); span 0.648 V: slope missed in the step, span met |
| core area (vga_core) | <= 0.05 mm2 | 0.045 mm2 (45,292 um2) |
