`include "constants.vams"
`include "disciplines.vams"

// SPICE depletion charge, linear in capacitance above pb/2
`define QDEP(v, cj0, pb, mj) \
    ((v) < 0.5 * (pb) \
        ? (cj0) * (pb) / (1.0 - (mj)) * (1.0 - pow(1.0 - (v) / (pb), 1.0 - (mj))) \
        : (cj0) * ((pb) / (1.0 - (mj)) * (1.0 - pow(0.5, 1.0 - (mj))) \
            + pow(0.5, -1.0 - (mj)) * ((1.0 - 0.5 * (1.0 + (mj))) * ((v) - 0.5 * (pb)) \
            + (mj) / (2.0 * (pb)) * ((v) * (v) - 0.25 * (pb) * (pb)))))

module druvane_scr(a, nt, pt, k);
    inout a, nt, pt, k;
    electrical a, nt, pt, k;
    electrical ai, ki, nb, pb;

    // drawn geometry, um
    (* type = "instance" *) parameter real w = 50.0 from (0:inf);
    (* type = "instance" *) parameter real lac = 2.2 from (0:inf);
    (* type = "instance" *) parameter real dnw = 1.3 from (0:inf);
    (* type = "instance" *) parameter real dpw = 1.3 from (0:inf);
    // P-well to the cathode's taps at tnom, ohm; 0 takes the well sheet over dpw. A P-well that is
    // the substrate reaches every VSS tap nearby, so the instance gives its spreading estimate.
    (* type = "instance" *) parameter real rpw = 0.0 from [0:inf);
    parameter real lanode = 1.0 from (0:inf);
    parameter real lcathode = 1.0 from (0:inf);
    parameter real tap_spacing = 0.27 from (0:inf);   // trigger tap to emitter, the kit's diff-to-tap spacing

    parameter real tnom = 30.0;                        // C, tref of the kit's junction, resistor and bipolar data

    // well sheet resistances, ohm/sq
    parameter real rsh_nw = 1700.0;        // kit rnw, typical corner
    parameter real tc1_nw = 1.483e-3;      // 1/K, kit tc1rsnw
    parameter real tc2_nw = 7.824e-6;      // 1/K^2, kit tc2rsnw
    parameter real rsh_pw = 3816.0;        // kit rspwres of res_iso_pw, the kit's only P-well sheet figure
    parameter real tc1_pw = 3.531e-3;      // 1/K, res_iso_pw local_vt
    parameter real tc2_pw = 7.238e-6;      // 1/K^2, res_iso_pw ut

    // anode junction, P+/N-well, from diode_pd2nw_05v5
    parameter real js_a = 2.1483e-17;      // A/um^2, kit js
    parameter real jsw_a = 8.04e-16;       // A/um, kit jsw
    parameter real n_a = 1.3632;           // kit n
    parameter real eg_a = 1.05;            // eV, kit eg
    parameter real xti_a = 5.2;            // kit xti
    parameter real cj_a = 7.4079e-16;      // F/um^2, kit cj
    parameter real mj_a = 0.34629;         // kit mj
    parameter real pb_a = 0.6587;          // V, kit pb
    parameter real cjsw_a = 9.88e-17;      // F/um, kit cjsw
    parameter real mjsw_a = 0.29781;       // kit mjsw
    parameter real php_a = 0.7418;         // V, kit php
    parameter real cta_a = 1.2407e-3;      // 1/K, kit cta
    parameter real ctp_a = 3.7357e-4;      // 1/K, kit ctp
    parameter real tpb_a = 2.0386e-3;      // V/K, kit tpb
    parameter real tphp_a = 1.246e-3;      // V/K, kit tphp

    // cathode junction, N+/P-well, from diode_pw2nd_05v5
    parameter real js_k = 2.75e-15;        // A/um^2, kit js
    parameter real jsw_k = 6.0e-16;        // A/um, kit jsw
    parameter real n_k = 1.2928;           // kit n
    parameter real eg_k = 1.05;            // eV, kit eg
    parameter real xti_k = 2.0;            // kit xti
    parameter real cj_k = 1.3459e-15;      // F/um^2, kit cj
    parameter real mj_k = 0.44;            // kit mj
    parameter real pb_k = 0.729;           // V, kit pb
    parameter real cjsw_k = 3.6001e-17;    // F/um, kit cjsw
    parameter real mjsw_k = 0.0009;        // kit mjsw
    parameter real php_k = 0.2;            // V, kit php
    parameter real cta_k = 7.92e-4;        // 1/K, kit cta
    parameter real ctp_k = 1.0e-5;         // 1/K, kit ctp
    parameter real tpb_k = 1.2287e-3;      // V/K, kit tpb
    parameter real tphp_k = 0.0;           // V/K, kit tphp

    // well junction, N-well/P-well, from the parasitic diode_ps2nw
    parameter real js_w = 4.21e-18;        // A/um^2, kit js
    parameter real jsw_w = 4.94e-18;       // A/um, kit jsw
    parameter real n_w = 1.0791;           // kit n
    parameter real eg_w = 1.17;            // eV, kit eg
    parameter real xti_w = 5.2;            // kit xti
    parameter real cj_w = 9.155e-17;       // F/um^2, kit cj
    parameter real mj_w = 0.4509;          // kit mj
    parameter real pb_w = 0.5348;          // V, kit pb
    parameter real cjsw_w = 5.822e-16;     // F/um, kit cjsw
    parameter real mjsw_w = 0.2433;        // kit mjsw
    parameter real php_w = 0.5348;        // V, kit php
    parameter real cta_w = 1.65e-3;        // 1/K, kit cta
    parameter real ctp_w = 8.0e-4;         // 1/K, kit ctp
    parameter real tpb_w = 2.2563e-3;      // V/K, kit tpb
    parameter real tphp_w = 1.65e-3;       // V/K, kit tphp

    // avalanche of the well junction
    parameter real bv = 16.848;            // V, kit ps2nw bv at tref
    parameter real jbv = 8.2e-5;           // A/um^2, kit ps2nw in ngspice 45 carries 8.2 mA per 100 um^2 at bv
    parameter real tcbv = 9.0e-4;          // 1/K, silicon avalanche near 17 V rises about 0.09 %/K (phonon scattering)
    parameter real mexp = 4.0;             // Miller exponent, 3 to 6 for silicon junctions
    parameter real mfloor = 1.0e-3;        // smallest 1 - (V/bv)^m, so M - 1 stays below about x / mfloor

    // carriers at the well dopings, P-well 1.6e17 and N-well 4.4e16 cm^-3 from kit cj and pb
    parameter real dn_pw = 14.4;           // cm^2/s, electrons in the P-well, Caughey-Thomas 557 cm^2/Vs x kT/q
    parameter real dp_nw = 7.8;            // cm^2/s, holes in the N-well, Caughey-Thomas 302 cm^2/Vs x kT/q
    parameter real mup_pw = 196.0;         // cm^2/Vs, holes in the P-well, Caughey-Thomas
    parameter real mun_nw = 847.0;         // cm^2/Vs, electrons in the N-well, Caughey-Thomas
    parameter real xmu = -1.5;             // mobility near 1e17 cm^-3 varies about as T^-1.5

    // base lifetime bf x tf from the kit bipolars with the same emitter and base
    parameter real bf_npn = 39.28;         // kit npn_05v5 W1p00L1p00 bf
    parameter real tf_npn = 9.24e-11;      // s, kit npn_05v5 tf
    parameter real tbf1_npn = 7.76e-3;     // 1/K, kit npn_05v5 tbf1
    parameter real tbf2_npn = 6.48e-6;     // 1/K^2, kit npn_05v5 tbf2
    parameter real br_npn = 1.0;           // kit npn_05v5 br
    parameter real bf_pnp = 16.603;        // kit pnp_05v5 W3p40L3p40 bf
    parameter real tf_pnp = 6.15385e-10;   // s, kit pnp_05v5 tf
    parameter real xtb_pnp = 1.692;        // kit pnp_05v5 xtb
    parameter real br_pnp = 0.2675;        // kit pnp_05v5 br

    // operating point
    (* desc = "anode current, into a", units = "A" *) real ia;
    (* desc = "cathode current, out of k", units = "A" *) real ik;
    (* desc = "current into pt", units = "A" *) real ipt;
    (* desc = "current into nt", units = "A" *) real int;
    (* desc = "npn transport current, nt to k", units = "A" *) real ic_npn;
    (* desc = "pnp transport current, a to pt", units = "A" *) real ic_pnp;

    real t, tn, dt, ratio, vt, gmin;
    real wn, wp, area_a, perim_a, area_k, perim_k, area_w, perim_w;
    real rsh_nw_t, rsh_pw_t, gnw, gpw, gnt, gpt;
    real dn, dp, mupw, munw, tau_n, tau_p, beta_n, beta_p;
    real is_a, is_k, is_w, is_n, is_p, ikf_n, ikf_p;
    real cja, cjswa, pba, phpa, cjk, cjswk, pbk, phpk, cjw, cjsww, pbw, phpw;
    real v1, v2, v3, vr, vrp, x, y, mult, bvt, ibd0, xbd, xlin, iav;
    real e1, e2p, e2n, e3, q2, qb_p, qb_n;
    real itf_p, itr_p, itf_n, itr_n, ib1, ib2, ib3, ij2;
    real qf_p, qr_p, qf_n, qr_n, ga, gk, qj1, qj2, qj3;
    real i_rnw, i_rpw, i_sa, i_sk;

    analog begin
        // temperature
        t = $temperature;
        tn = tnom + `P_CELSIUS0;
        dt = t - tn;
        ratio = t / tn;
        vt = $vt(t);
        gmin = $simparam("gmin", 1e-12);

        // geometry, N-well edge midway between anode and cathode
        wp = 0.5 * lac;
        wn = 0.5 * lac;
        area_a = w * lanode;
        perim_a = 2.0 * (w + lanode);
        area_k = w * lcathode;
        perim_k = 2.0 * (w + lcathode);
        area_w = w * (dnw + wp);
        perim_w = 2.0 * (w + dnw + wp);

        // well ties and trigger taps
        rsh_nw_t = rsh_nw * (1.0 + tc1_nw * dt + tc2_nw * dt * dt);
        rsh_pw_t = rsh_pw * (1.0 + tc1_pw * dt + tc2_pw * dt * dt);
        gnw = w / (rsh_nw_t * dnw);
        if (rpw > 0.0)
            gpw = rsh_pw / (rpw * rsh_pw_t);
        else
            gpw = w / (rsh_pw_t * dpw);
        gnt = w / (rsh_nw_t * tap_spacing);
        gpt = w / (rsh_pw_t * tap_spacing);

        // transit times W^2/(2D) from the drawn base widths
        dn = dn_pw * pow(ratio, 1.0 + xmu);
        dp = dp_nw * pow(ratio, 1.0 + xmu);
        mupw = mup_pw * pow(ratio, xmu);
        munw = mun_nw * pow(ratio, xmu);
        tau_n = (wn * 1e-4) * (wn * 1e-4) / (2.0 * dn);
        tau_p = (wp * 1e-4) * (wp * 1e-4) / (2.0 * dp);

        // gains, kit base lifetime over this transit time at tnom, kit temperature law
        beta_n = bf_npn * (1.0 + tbf1_npn * dt + tbf2_npn * dt * dt)
            * tf_npn * 2.0 * dn_pw / ((wn * 1e-4) * (wn * 1e-4));
        beta_p = bf_pnp * pow(ratio, xtb_pnp)
            * tf_pnp * 2.0 * dp_nw / ((wp * 1e-4) * (wp * 1e-4));

        // saturation currents
        is_a = (js_a * area_a + jsw_a * perim_a)
            * exp((ratio - 1.0) * eg_a / (n_a * vt)) * pow(ratio, xti_a / n_a);
        is_k = (js_k * area_k + jsw_k * perim_k)
            * exp((ratio - 1.0) * eg_k / (n_k * vt)) * pow(ratio, xti_k / n_k);
        is_w = (js_w * area_w + jsw_w * perim_w)
            * exp((ratio - 1.0) * eg_w / (n_w * vt)) * pow(ratio, xti_w / n_w);
        is_p = is_a * beta_p / (1.0 + beta_p);
        is_n = is_k * beta_n / (1.0 + beta_n);

        // high-injection knee, where the injected density reaches the well doping (q N t = 1 / (mu Rsh))
        ikf_p = (w / wp) * dp / (munw * rsh_nw_t);
        ikf_n = (w / wn) * dn / (mupw * rsh_pw_t);

        // junction capacitance data
        cja = cj_a * (1.0 + cta_a * dt);
        cjswa = cjsw_a * (1.0 + ctp_a * dt);
        pba = pb_a - tpb_a * dt;
        phpa = php_a - tphp_a * dt;
        cjk = cj_k * (1.0 + cta_k * dt);
        cjswk = cjsw_k * (1.0 + ctp_k * dt);
        pbk = pb_k - tpb_k * dt;
        phpk = php_k - tphp_k * dt;
        cjw = cj_w * (1.0 + cta_w * dt);
        cjsww = cjsw_w * (1.0 + ctp_w * dt);
        pbw = pb_w - tpb_w * dt;
        phpw = php_w - tphp_w * dt;

        // junction voltages
        v1 = $limit(V(ai, nb), "pnjlim", n_a * vt, n_a * vt * ln(n_a * vt / (`M_SQRT2 * is_a)));
        v2 = $limit(V(pb, nb), "pnjlim", n_w * vt, n_w * vt * ln(n_w * vt / (`M_SQRT2 * (is_a + is_k))));
        v3 = $limit(V(pb, ki), "pnjlim", n_k * vt, n_k * vt * ln(n_k * vt / (`M_SQRT2 * is_k)));
        vr = -v2;

        // transport with high-injection roll-off
        e1 = limexp(v1 / (n_a * vt));
        e2p = limexp(v2 / (n_a * vt));
        e2n = limexp(v2 / (n_k * vt));
        e3 = limexp(v3 / (n_k * vt));
        q2 = is_p * (e1 - 1.0) / ikf_p + is_p * (e2p - 1.0) / ikf_p;
        qb_p = 0.5 * (1.0 + sqrt(1.0 + 4.0 * max(q2, 0.0)));
        q2 = is_n * (e3 - 1.0) / ikf_n + is_n * (e2n - 1.0) / ikf_n;
        qb_n = 0.5 * (1.0 + sqrt(1.0 + 4.0 * max(q2, 0.0)));
        itf_p = is_p * (e1 - 1.0) / qb_p;
        itr_p = is_p * (e2p - 1.0) / qb_p;
        itf_n = is_n * (e3 - 1.0) / qb_n;
        itr_n = is_n * (e2n - 1.0) / qb_n;
        ic_pnp = itf_p - itr_p;
        ic_npn = itf_n - itr_n;

        // base currents recombine the stored charge, so they follow the transport into high injection
        ib1 = itf_p / beta_p;
        ib3 = itf_n / beta_n;
        ib2 = itr_p / br_pnp + itr_n / br_npn;
        ij2 = is_w * (limexp(v2 / (n_w * vt)) - 1.0);

        // avalanche, junction breakdown plus Miller multiplication of the transport
        // The breakdown exponential turns linear above 1 A so a wild Newton step cannot overflow.
        bvt = bv * (1.0 + tcbv * dt);
        ibd0 = jbv * area_w;
        xbd = (vr - bvt) / vt;
        xlin = ln(1.0 / ibd0);
        vrp = 0.5 * (vr + sqrt(vr * vr + 1e-4));
        x = pow(vrp / bvt, mexp);
        // M - 1 = x / max(1 - x, mfloor), smoothed over 0.1 mfloor. Smoothing against zero
        // instead lets M grow as x (x - 1) / mfloor^2 above bv.
        y = 1.0 - x - mfloor;
        mult = x / (mfloor + 0.5 * (y + sqrt(y * y + 0.04 * mfloor * mfloor)));
        iav = ibd0 * limexp(min(xbd, xlin)) + max(xbd - xlin, 0.0)
            + mult * (max(ic_pnp, 0.0) + max(ic_npn, 0.0) + is_w);

        // diffusion charges
        qf_p = tau_p * itf_p;
        qr_p = tau_p * itr_p;
        qf_n = tau_n * itf_n;
        qr_n = tau_n * itr_n;

        // well regions between anode and cathode, modulated by the stored charge
        ga = w / (rsh_nw_t * wp)
            + (munw + dp / vt) * max(qf_p + qr_p, 0.0) / ((wp * 1e-4) * (wp * 1e-4));
        gk = w / (rsh_pw_t * wn)
            + (mupw + dn / vt) * max(qf_n + qr_n, 0.0) / ((wn * 1e-4) * (wn * 1e-4));

        // Depletion charges take the junction voltages as they are, not as limited. At the
        // first transient step ngspice hands the model its initial limiting values, and a
        // charge on those stored a false starting state that pushed mA into the first step.
        qj1 = area_a * `QDEP(V(ai, nb), cja, pba, mj_a) + perim_a * `QDEP(V(ai, nb), cjswa, phpa, mjsw_a);
        qj2 = area_w * `QDEP(V(pb, nb), cjw, pbw, mj_w) + perim_w * `QDEP(V(pb, nb), cjsww, phpw, mjsw_w);
        qj3 = area_k * `QDEP(V(pb, ki), cjk, pbk, mj_k) + perim_k * `QDEP(V(pb, ki), cjswk, phpk, mjsw_k);

        // branches
        i_rnw = V(a, nb) * gnw;
        i_rpw = V(pb, k) * gpw;
        i_sa = V(a, ai) * ga;
        i_sk = V(ki, k) * gk;
        I(a, nb) <+ i_rnw;
        I(pb, k) <+ i_rpw;
        I(nt, nb) <+ V(nt, nb) * gnt;
        I(pt, pb) <+ V(pt, pb) * gpt;
        I(a, ai) <+ i_sa;
        I(ki, k) <+ i_sk;
        I(ai, nb) <+ ib1 + gmin * v1 + ddt(qj1 + qf_p);
        I(ai, pb) <+ ic_pnp;
        I(pb, nb) <+ ib2 + ij2 - iav + gmin * v2 + ddt(qj2 + qr_p + qr_n);
        I(nb, ki) <+ ic_npn;
        I(pb, ki) <+ ib3 + gmin * v3 + ddt(qj3 + qf_n);

        // Terminal currents come from resistive branches only, because a ddt() held in a
        // variable adds implicit equations that left ngspice with singular matrices.
        ia = i_rnw + i_sa;
        ik = i_sk + i_rpw;
        int = V(nt, nb) * gnt;
        ipt = V(pt, pb) * gpt;
    end
endmodule
