// placid_gain_va: behavioural model of the placid-gain macro, a 1 GHz variable-gain amplifier
// of two common-source stages with shunt feedback Rf = RS + (RP || MF(VG)), behind a switched
// L-pad (the input attenuator) that takes 17 dB off the input at the bottom of the control range.
//
// The model is the small-signal circuit of the attenuator and of the drawn core, at 1 GHz, with
// the attenuator's switches following VCTL through its two control stages, the core's feedback
// devices following VG, and VG following VCTL through the tracker's curve:
//
//   N1(VCTL)  = control stage 1 (MC1, RC1 at its source behind MCE, RL1 load from VDDE1):
//               VDDE1 + n1off less n1k u, with u = x - (sqrt(1 + 4 n1a x) - 1) / (2 n1a) the drop
//               across RC1 and x MC1's overdrive above n1vt smoothed over n1w; held softly above
//               n1lo (MC1 in triode) by a corner of width n1dl and power n1p
//   N2(N1)    = control stage 2 (MC2, RL2 load from VDDE2): VDDE2 less n2k x^2, x = MC2's
//               overdrive (EKV, slope n2n); held softly above n2lo by n2dl. EN low takes N1 to
//               VDD and N2 to VSS (MZ1, MZ2): the pad is in
//   VDDEk     = each load's own supply through its own switch (RL1 behind MEN1, RL2 behind MEN2,
//               drawn alike): vdde0 less kmen times that load's drop, VDDEk = (vdde0 + kmen Nk) /
//               (1 + kmen); Nk hangs on it, so each is a node of the model that the simulator
//               solves with its stage
//   CEN       = high: the level sense, which takes CEN low and drives N1 and N2 above about
//               -19 dBm of available input power, is not carried (its 40 fF tap is in RFIN's
//               capacitance); MCE is on and its channel is in stage 1's law
//   series    : RA || MAS from RFIN to RFA, 1/ra + G(N2; mas_*), with capacitance c0 + c1 N1 + c2 N2
//   shunt arm : MAP from RFA to PB, G(N1; map_*), then RB from PB to VSS; G is a channel at
//               Vds = 0, beta (2 n Ut) ln(1 + e^q) s(q) / (1 + theta Vov), q = (Vgs - vt) / (2 n Ut)
//   node capacitances and small losses at RFIN, RFA (the core's input pin, its wire and the
//               switches' ends) and PB, each c0 + c1 N1 + c2 N2 where they move with the switches
//
//   VG(VCTL)  = tracker curve: VREP above the release, then VREP + Vmd + kp x + kq sqrt(x)
//               with x = Vrel - VCTL (the degenerated pair into the MD diode and RD), plus
//               kk (Vk - VCTL)^2 from MK, limited softly at the ceiling vgc; VDD while EN is low
//               (MCG)
//   G_MF2(VG) = beta (2 n Ut) ln(1 + e^q) s(q) / (1 + theta Vov),  q = (VG - VREP - vt) / (2 n Ut),
//               the channel conductance of MF2 at Vds = 0 (EKV form, s the logistic)
//   G_MF1(VG) = ratio * G_MF2(VG): MF1 and MF2 see one Vgs in one well, and the law
//               RP1 || R_MF1 = a (RP2 || R_MF2) rests on W_MF1 = W_MF2 / a; the model takes MF2's
//               law from the core and this ratio from the design (ratio = 1/a = 9/5)
//   stage k:  i(dk) = gmk vin + d(cmk vin)/dt; gdk and the node capacitances at dk;
//             RSk from the input to fk, RPk || MFk from fk to dk, Miller capacitance cgdk
//   node capacitances that MF's channel adds as VG rises: c = c0 + c1 u + c2 u^2, u = VG - VREP
//
// Nonlinearity: stage 1's transconductance is gm1 vs tanh(vg1 / vs), whose cubic term is
// -gm1 vg1^3 / (3 vs^2); its coefficient c3 = 1 / (3 vs^2) moves with the gain, from c3max at
// maximum gain to c3min at minimum gain, in proportion to MF1's share of stage 1's feedback
// conductance. The two end values are set so that the model's IIP3 at each end is the
// transistors'. (At maximum gain the transistors' distortion is the output stage's; the model
// lumps it in stage 1, and carries no large-signal limit of stage 2.)
// Noise: each stage's drain carries 4 k T gamma gm (device and load lumped, gamma from the
// transistors' noise figure at maximum gain); RS, RP and MF (at Vds = 0) are thermal, and so are
// the attenuator's RA || MAS, MAP and RB. The attenuator is linear: its switches' own distortion
// is not carried apart; at minimum gain the fitted cubic takes it in with the core's.
// Supply: idd from VDD while EN is high, idd_off while it is low; EN low also turns gm off.
// Not carried: the level sense (above), stage 2's large-signal limit, the switching time of the
// attenuator's control stages and the wake-up's timing.
// Continuous-time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.

`include "disciplines.vams"
`include "constants.vams"

module placid_gain_va(rfin, rfout, vctl, en, vdd, vss);
    inout rfin, rfout, vctl, en, vdd, vss;
    electrical rfin, rfout, vctl, en, vdd, vss;
    electrical rfa, pb, g1, f1, d1, f2, d2, vg, vde1, vde2;

    // tracker curve and its settling
    parameter real vrep = 0.69;
    parameter real vrel = 1.55;
    parameter real wrel = 2e-3 from (0:inf);
    parameter real vmd = 0.45;
    parameter real kp = 0.36;
    parameter real kq = 0.05;
    parameter real vk = 0.8;
    parameter real kk = 8.0;
    parameter real wk = 0.02 from (0:inf);
    parameter real vgc = 1.77;
    parameter real dlc = 0.28 from (0:inf);
    parameter real tau_up = 50e-9 from (0:inf);
    parameter real tau_dn = 50e-9 from (0:inf);
    // input attenuator: the loads' supplies VDDE1, VDDE2 (one law), control stage 1 (N1 from VCTL),
    // stage 2 (N2 from N1)
    parameter real vdde0 = 1.80;
    parameter real kmen = 0.02 from [0:inf);
    parameter real n1off = 0;
    parameter real n1vt = 0.35;
    parameter real n1w = 0.05 from (0:inf);
    parameter real n1k = 4.0 from (0:inf);
    parameter real n1a = 3.0 from (0:inf);
    parameter real n1lo = 0.39;
    parameter real n1dl = 0.14 from (0:inf);
    parameter real n1p = 1.6 from [1:inf);
    parameter real n2vt = 0.5;
    parameter real n2n = 1.5 from (0:inf);
    parameter real n2k = 180.0 from (0:inf);
    parameter real n2lo = 0.01;
    parameter real n2dl = 0.45 from (0:inf);
    // input attenuator: RA || MAS in series, MAP and RB in shunt
    parameter real ra = 45.0 from (0:inf);
    parameter real mas_beta = 0.56 from (0:inf);
    parameter real mas_vt = 0.67;
    parameter real mas_n = 1.8 from (0:inf);
    parameter real mas_theta = 1.2 from [0:inf);
    parameter real map_beta = 0.66 from (0:inf);
    parameter real map_vt = 0.65;
    parameter real map_n = 1.5 from (0:inf);
    parameter real map_theta = 1.0 from [0:inf);
    parameter real rb = 5.55 from (0:inf);
    // input attenuator and the core's input node: capacitances c0 + c1 N1 + c2 N2, small losses
    parameter real cra_0 = 0;
    parameter real cra_1 = 0;
    parameter real cra_2 = 0;
    parameter real cmap_0 = 0;
    parameter real cmap_1 = 0;
    parameter real cmap_2 = 0;
    parameter real cpb_0 = 0;
    parameter real cpb_1 = 0;
    parameter real cpb_2 = 0;
    parameter real crfin_0 = 0;
    parameter real crfin_1 = 0;
    parameter real crfin_2 = 0;
    parameter real crfa_0 = 0;
    parameter real crfa_1 = 0;
    parameter real crfa_2 = 0;
    parameter real grfin = 0 from [0:inf);
    parameter real grfa = 0 from [0:inf);
    // feedback device MF2 at Vds = 0, and MF1 by the width ratio
    parameter real beta = 0.4 from (0:inf);
    parameter real vt = 0.45;
    parameter real nslope = 1.3 from (0:inf);
    parameter real theta = 0.2 from [0:inf);
    parameter real ratio = 1.8 from (0:inf);
    // feedback resistors
    parameter real rs1 = 90.0 from (0:inf);
    parameter real rp1 = 233.3 from (0:inf);
    parameter real rs2 = 22.0 from (0:inf);
    parameter real rp2 = 420.0 from (0:inf);
    // gain devices: transconductance, transcapacitance, drain conductance (device and load)
    parameter real gm1 = 0.108 from (0:inf);
    parameter real gm2 = 0.108 from (0:inf);
    parameter real cm1 = 0;
    parameter real cm2 = 0;
    parameter real gd1 = 8.4e-3 from [0:inf);
    parameter real gd2 = 8.3e-3 from [0:inf);
    // small shunt losses at g1, f1, f2
    parameter real gg1 = 0 from [0:inf);
    parameter real gf1 = 0 from [0:inf);
    parameter real gf2 = 0 from [0:inf);
    // fixed capacitances: DC blocks, output node, g1, Miller, stage-to-stage couplings
    parameter real cin = 15.2e-12 from (0:inf);
    parameter real cout = 15.2e-12 from (0:inf);
    parameter real crfout = 0 from [0:inf);
    parameter real cg1 = 0 from [0:inf);
    parameter real cgd1 = 0 from [0:inf);
    parameter real cgd2 = 0 from [0:inf);
    // d1 to d2 through the supply and the bias nodes (the loads' sources share VDD): may be negative
    parameter real gd12 = 0;
    parameter real cx12 = 0 from [0:inf);
    parameter real cx1o = 0 from [0:inf);
    // capacitances that move with VG (MF's channel forming): c0 + c1 u + c2 u^2, u = VG - VREP
    parameter real cf1_0 = 0 from [0:inf);
    parameter real cf1_1 = 0;
    parameter real cf1_2 = 0;
    parameter real cd1_0 = 0 from [0:inf);
    parameter real cd1_1 = 0;
    parameter real cd1_2 = 0;
    parameter real cf2_0 = 0 from [0:inf);
    parameter real cf2_1 = 0;
    parameter real cf2_2 = 0;
    parameter real cd2_0 = 0 from [0:inf);
    parameter real cd2_1 = 0;
    parameter real cd2_2 = 0;
    parameter real cp1_0 = 0 from [0:inf);
    parameter real cp1_1 = 0;
    parameter real cp1_2 = 0;
    parameter real cp2_0 = 0 from [0:inf);
    parameter real cp2_1 = 0;
    parameter real cp2_2 = 0;
    // nonlinearity and noise
    parameter real c3max = 1.0 from (0:inf);
    parameter real c3min = 1.0 from (0:inf);
    parameter real gamma = 1.0 from [0:inf);
    // supply
    parameter real idd = 16e-3 from [0:inf);
    parameter real idd_off = 0 from [0:inf);
    parameter real vdd_nom = 1.8 from (0:inf);

    real ut, x, vgt, vgraw, vgtop, srel, tau, q, nut, lq, vov, gmf2, gmf1, share, u;
    real c3, vs, on, v1;
    real x1, u1, n1s, n1, x2, n2s, n2, gmas, gmap;

    // ln(1 + e^z), without overflow for large z
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 30)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    // an output held softly above its floor: a p-norm corner of width knee (p = 2: a hyperbola)
    analog function real soft_floor;
        input raw, low, knee, p;
        real raw, low, knee, p;
        begin
            soft_floor = low + 0.5 * (raw - low + pow(pow(abs(raw - low), p) + pow(knee, p), 1 / p));
        end
    endfunction

    // a channel's conductance at Vds = 0 (EKV form, mobility loss theta)
    analog function real channel;
        input vgs, beta, vth, slope, theta, ut;
        real vgs, beta, vth, slope, theta, ut;
        real nut, q, lq;
        begin
            nut = 2 * slope * ut;
            q = (vgs - vth) / nut;
            lq = softplus(q);
            channel = beta * nut * lq * 0.5 * (1 + tanh(q / 2)) / (1 + theta * nut * lq);
        end
    endfunction

    analog begin
        ut = $vt;

        // enable
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * vdd_nom) / 0.05));

        // tracker curve: the VG that VCTL asks for, and VDD while EN is low
        x = wrel * softplus((vrel - V(vctl, vss)) / wrel);
        srel = 0.5 * (1 + tanh((vrel - V(vctl, vss)) / (2 * wrel)));
        vgraw = vrep + vmd + kp * x + kq * sqrt(x + 1e-12)
                + kk * pow(wk * softplus((vk - V(vctl, vss)) / wk), 2);
        vgtop = 0.5 * (vgraw + vgc - sqrt(pow(vgc - vgraw, 2) + dlc * dlc));
        vgt = on * (vrep + srel * (vgtop - vrep)) + (1 - on) * V(vdd, vss);

        // VG follows with the tracker's time constants, rising and falling: a 1 nF node charged
        // through a conductance of 1 nF / tau
        tau = tau_dn + (tau_up - tau_dn) * 0.5 * (1 + tanh((vgt - V(vg, vss)) / 0.01));
        I(vg, vss) <+ ddt(1e-9 * V(vg, vss)) + 1e-9 / tau * (V(vg, vss) - vgt);

        // feedback devices at Vds = 0
        nut = 2 * nslope * ut;
        q = (V(vg, vss) - vrep - vt) / nut;
        lq = softplus(q);
        vov = nut * lq;
        gmf2 = beta * nut * lq * 0.5 * (1 + tanh(q / 2)) / (1 + theta * vov);
        gmf1 = ratio * gmf2;
        u = V(vg, vss) - vrep;
        share = gmf1 / (gmf1 + 1 / rp1);

        // attenuator control: N1 from VCTL and VDDE1, N2 from N1 and VDDE2, each supply lowered by
        // its own load; N1 at VDD and N2 at VSS while EN is low
        x1 = n1w * softplus((V(vctl, vss) - n1vt) / n1w);
        u1 = x1 - (sqrt(1 + 4 * n1a * x1) - 1) / (2 * n1a);
        n1s = soft_floor(V(vde1, vss) + n1off - n1k * u1, n1lo, n1dl, n1p);
        n1 = on * n1s + (1 - on) * V(vdd, vss);
        x2 = 2 * n2n * ut * softplus((n1 - n2vt) / (2 * n2n * ut));
        n2s = soft_floor(V(vde2, vss) - n2k * x2 * x2, n2lo, n2dl, 2);
        n2 = on * n2s;
        I(vde1, vss) <+ V(vde1, vss) - (vdde0 + kmen * n1s) / (1 + kmen);
        I(vde2, vss) <+ V(vde2, vss) - (vdde0 + kmen * n2s) / (1 + kmen);
        gmas = channel(n2, mas_beta, mas_vt, mas_n, mas_theta, ut);
        gmap = channel(n1, map_beta, map_vt, map_n, map_theta, ut);

        // attenuator: RA || MAS from RFIN to RFA, MAP from RFA to PB, RB from PB to VSS
        I(rfin, rfa) <+ (1 / ra + gmas) * V(rfin, rfa) + ddt((cra_0 + cra_1 * n1 + cra_2 * n2) * V(rfin, rfa));
        I(rfa, pb) <+ gmap * V(rfa, pb) + ddt((cmap_0 + cmap_1 * n1 + cmap_2 * n2) * V(rfa, pb));
        I(pb, vss) <+ V(pb, vss) / rb + ddt((cpb_0 + cpb_1 * n1 + cpb_2 * n2) * V(pb, vss));
        I(rfin, vss) <+ grfin * V(rfin, vss) + ddt((crfin_0 + crfin_1 * n1 + crfin_2 * n2) * V(rfin, vss));
        I(rfa, vss) <+ grfa * V(rfa, vss) + ddt((crfa_0 + crfa_1 * n1 + crfa_2 * n2) * V(rfa, vss));

        // DC blocks and the output node
        I(rfa, g1) <+ ddt(cin * V(rfa, g1));
        I(d2, rfout) <+ cout * ddt(V(d2, rfout));
        I(rfout, vss) <+ crfout * ddt(V(rfout, vss));

        // stage 1: g1 -> d1, with the saturating transconductance
        c3 = c3max + (c3min - c3max) * share;
        vs = 1 / sqrt(3 * c3);
        v1 = V(g1, vss);
        I(d1, vss) <+ on * gm1 * vs * tanh(v1 / vs) + ddt(cm1 * V(g1, vss));
        I(g1, vss) <+ gg1 * V(g1, vss) + cg1 * ddt(V(g1, vss));
        I(g1, f1) <+ V(g1, f1) / rs1;
        I(f1, d1) <+ (1 / rp1 + gmf1) * V(f1, d1) + ddt((cp1_0 + cp1_1 * u + cp1_2 * u * u) * V(f1, d1));
        I(g1, d1) <+ cgd1 * ddt(V(g1, d1));
        I(f1, vss) <+ gf1 * V(f1, vss) + ddt((cf1_0 + cf1_1 * u + cf1_2 * u * u) * V(f1, vss));
        I(d1, vss) <+ gd1 * V(d1, vss) + ddt((cd1_0 + cd1_1 * u + cd1_2 * u * u) * V(d1, vss));

        // stage 2: d1 -> d2
        I(d2, vss) <+ on * gm2 * V(d1, vss) + ddt(cm2 * V(d1, vss));
        I(d1, f2) <+ V(d1, f2) / rs2;
        I(f2, d2) <+ (1 / rp2 + gmf2) * V(f2, d2) + ddt((cp2_0 + cp2_1 * u + cp2_2 * u * u) * V(f2, d2));
        I(d1, d2) <+ gd12 * V(d1, d2) + cgd2 * ddt(V(d1, d2));
        I(f2, vss) <+ gf2 * V(f2, vss) + ddt((cf2_0 + cf2_1 * u + cf2_2 * u * u) * V(f2, vss));
        I(d2, vss) <+ gd2 * V(d2, vss) + ddt((cd2_0 + cd2_1 * u + cd2_2 * u * u) * V(d2, vss));

        // couplings between the stages in the drawing
        I(f1, f2) <+ cx12 * ddt(V(f1, f2));
        I(f1, d2) <+ cx1o * ddt(V(f1, d2));

        // noise: the attenuator's arms, drain current of each stage (device and load), thermal
        // noise of the feedback
        I(rfin, rfa) <+ white_noise(4 * `P_K * $temperature * (1 / ra + gmas), "ramas");
        I(rfa, pb) <+ white_noise(4 * `P_K * $temperature * gmap, "map");
        I(pb, vss) <+ white_noise(4 * `P_K * $temperature / rb, "rb");
        I(d1, vss) <+ white_noise(4 * `P_K * $temperature * gamma * gm1 * on, "stage1");
        I(d2, vss) <+ white_noise(4 * `P_K * $temperature * gamma * gm2 * on, "stage2");
        I(g1, f1) <+ white_noise(4 * `P_K * $temperature / rs1, "rs1");
        I(f1, d1) <+ white_noise(4 * `P_K * $temperature * (1 / rp1 + gmf1), "rp1mf1");
        I(d1, f2) <+ white_noise(4 * `P_K * $temperature / rs2, "rs2");
        I(f2, d2) <+ white_noise(4 * `P_K * $temperature * (1 / rp2 + gmf2), "rp2mf2");

        // supply current
        I(vdd, vss) <+ idd * on + idd_off;
    end
endmodule
