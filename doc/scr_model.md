# SCR compact model

The kit has no SCR, so the lateral P+/N-well/P-well/N+ SCR of the clamp is the Verilog-A module `druvane_scr` in `models/druvane_scr.va`, compiled by OpenVAF and loaded into ngspice as an OSDI device. It holds a vertical NPN (N+ cathode, P-well base, N-well collector) and a lateral PNP (P+ anode, N-well base, P-well collector), both with high-injection roll-off. The N-well is tied to the anode and the P-well to the cathode through the well resistances, and both trigger taps reach their wells through a short stretch of well. The N-well/P-well junction carries the avalanche, and every junction carries its depletion charge and each base its diffusion charge. Every physics figure comes from the kit's model files or from textbook silicon data, and none was fitted to a figure of the specification. The turn-on figures of M.-D. Ker and K.-C. Hsu, "Overview of On-Chip Electrostatic Discharge Protection Design With SCR-Based Devices in CMOS Integrated Circuits" (Sections III-G and III-H) bound the model from above.

## Instance

```
nscr anode ntrig ptrig vss scrmod w=50 lac=2.2 dnw=1.3 dpw=1.3
.model scrmod druvane_scr
```

The .osdi file is loaded with `pre_osdi` in `.control` or with `osdi` in `.spiceinit`.

| port | region | role |
|---|---|---|
| a | P+ anode | PNP emitter |
| nt | N+ n-trigger tap in the N-well | PNP base, NPN collector |
| pt | P+ p-trigger tap in the P-well | NPN base, PNP collector |
| k | N+ cathode | NPN emitter |

| instance parameter | default | meaning |
|---|---|---|
| w | 50 um | SCR width |
| lac | 2.2 um | anode-to-cathode spacing, with the N-well edge midway |
| dnw | 1.3 um | inner edge of the anode to the N-well tie |
| dpw | 1.3 um | inner edge of the cathode to the P-well tie |

The defaults follow a compact layout under the kit's rules, with each trigger tap one diff-to-tap spacing from its emitter.

| operating-point variable | meaning |
|---|---|
| ia | current into a |
| ik | current out of k |
| ipt | current into pt |
| int | current into nt |
| ic_npn | NPN transport current, nt to k |
| ic_pnp | PNP transport current, a to pt |

The terminal currents include displacement current. ic_npn and ic_pnp are transport currents only, so they carry neither displacement nor trigger current. In transient they are saved with `save @n.xdut.nscr[name]`.

## Equations

T is `$temperature`, Tnom is 30 C (the kit's tref) and dT = T - Tnom.

- Sheet resistance follows Rsh(T) = Rsh (1 + tc1 dT + tc2 dT^2). The well ties are R_nw = Rsh_nw dnw / w and R_pw = Rsh_pw dpw / w, and the trigger taps R_nt = Rsh_nw tap_spacing / w and R_pt = Rsh_pw tap_spacing / w.
- The base widths are W_p = W_n = lac / 2 and the transit time is tau = W^2 / (2 D), with D(T) = D (T / Tnom)^(1 + xmu).
- The gains are beta_n = bf_npn (1 + tbf1_npn dT + tbf2_npn dT^2) tf_npn / tau_n(Tnom) and beta_p = bf_pnp (T / Tnom)^xtb_pnp tf_pnp / tau_p(Tnom). The kit bipolar's base lifetime bf x tf is divided by the transit time of the drawn base.
- Each junction has Is = (js A + jsw P) (T / Tnom)^(xti / n) exp((T / Tnom - 1) eg / (n Vt)). The anode junction has A = w lanode, the cathode junction A = w lcathode, and the well junction A = w (dnw + lac / 2).
- The transport saturation currents are Is_p = Is_a beta_p / (1 + beta_p) and Is_n = Is_k beta_n / (1 + beta_n), so the emitter junction alone reproduces the kit diode.
- The high-injection knee Ikf = (w / W) D / (mu_majority Rsh(T)) is the current at which the injected density reaches the well doping.
- The transport current is I_T = Is (exp(V_E / n Vt) - exp(V_C / n Vt)) / qb, with qb = (1 + sqrt(1 + 4 q2)) / 2 and q2 = Is (exp(V_E / n Vt) + exp(V_C / n Vt) - 2) / Ikf.
- The base currents are I_B = I_TF / beta + I_TR / br. They follow the stored charge, so the gains hold in high injection.
- The well junction at reverse bias V_R carries the avalanche current I_av = jbv A_w exp((V_R - BV(T)) / Vt) + (M - 1)(ic_npn + ic_pnp + Is_w), with BV(T) = bv (1 + tcbv dT), M - 1 = x / max(1 - x, mfloor) and x = (V_R / BV)^mexp. The max is smoothed over 0.1 mfloor, so M - 1 stays below about x / mfloor above BV. The exponential turns linear above 1 A so that a Newton step cannot overflow.
- Each base stores Q_F = tau I_TF and Q_R = tau I_TR, and each junction carries the SPICE depletion charge with the kit's cj, pb, mj, cjsw, php, mjsw and their temperature coefficients.
- The well region between each emitter and the well junction is a conductance G = w / (Rsh(T) W) + (mu_n + mu_p) Q / W^2 in series with the emitter, where Q is that base's stored charge. Their drop levels off near 2 D / (mu_n + mu_p) once the SCR is latched.

## Parameters

| parameter | value | unit | derivation |
|---|---|---|---|
| tnom | 30 | C | tref of the kit's junction, resistor and bipolar data |
| rsh_nw, tc1_nw, tc2_nw | 1700, 1.483e-3, 7.824e-6 | ohm/sq, 1/K, 1/K^2 | kit rnw (typical), tc1rsnw, tc2rsnw |
| rsh_pw, tc1_pw, tc2_pw | 3816, 3.531e-3, 7.238e-6 | ohm/sq, 1/K, 1/K^2 | kit rspwres and res_iso_pw temperature terms, the kit's only P-well sheet figure |
| js_a, jsw_a, n_a, eg_a, xti_a | 2.1483e-17, 8.04e-16, 1.3632, 1.05, 5.2 | A/um^2, A/um, -, eV, - | kit diode_pd2nw_05v5 |
| js_k, jsw_k, n_k, eg_k, xti_k | 2.75e-15, 6.0e-16, 1.2928, 1.05, 2.0 | A/um^2, A/um, -, eV, - | kit diode_pw2nd_05v5 |
| js_w, jsw_w, n_w, eg_w, xti_w | 4.21e-18, 4.94e-18, 1.0791, 1.17, 5.2 | A/um^2, A/um, -, eV, - | kit parasitic diode_ps2nw |
| cj_a, cjsw_a | 7.4079e-16, 9.88e-17 | F/um^2, F/um | kit diode_pd2nw_05v5, with its mj, pb, mjsw, php, cta, ctp, tpb, tphp |
| cj_k, cjsw_k | 1.3459e-15, 3.6001e-17 | F/um^2, F/um | kit diode_pw2nd_05v5, likewise |
| cj_w, cjsw_w | 9.155e-17, 5.822e-16 | F/um^2, F/um | kit diode_ps2nw, likewise |
| bv | 16.848 | V | kit diode_ps2nw bv at tref |
| jbv | 8.2e-5 | A/um^2 | kit diode_ps2nw in ngspice 45 carries 8.2 mA per 100 um^2 at bv |
| tcbv | 9.0e-4 | 1/K | silicon avalanche near 17 V rises about 0.09 %/K |
| mexp | 4 | - | Miller exponent, 3 to 6 for silicon junctions |
| mfloor | 1e-3 | - | floor of 1 - x near BV, numerical |
| dn_pw | 14.4 | cm^2/s | electrons in the P-well, 557 cm^2/Vs (Caughey-Thomas at 1.6e17 cm^-3 from the kit's N+/P-well cj and pb) x kT/q |
| dp_nw | 7.8 | cm^2/s | holes in the N-well, 302 cm^2/Vs (Caughey-Thomas at 4.4e16 cm^-3 from the kit's P+/N-well cj and pb) x kT/q |
| mup_pw, mun_nw | 196, 847 | cm^2/Vs | majority carriers at the same dopings, Caughey-Thomas |
| xmu | -1.5 | - | mobility near 1e17 cm^-3 varies about as T^-1.5 |
| bf_npn, tf_npn, br_npn | 39.28, 9.24e-11, 1.0 | -, s, - | kit npn_05v5 W1p00L1p00 (N+ emitter in P-well) |
| tbf1_npn, tbf2_npn | 7.76e-3, 6.48e-6 | 1/K, 1/K^2 | kit npn_05v5 |
| bf_pnp, tf_pnp, br_pnp, xtb_pnp | 16.603, 6.154e-10, 0.2675, 1.692 | -, s, -, - | kit pnp_05v5 W3p40L3p40 (P+ emitter in N-well, substrate collector) |
| lanode, lcathode | 1.0, 1.0 | um | drawn emitter lengths |
| tap_spacing | 0.27 | um | the kit's diff-to-tap spacing |

At the defaults and 27 C the gains are about 9 (NPN) and 13 (PNP), the transit times 0.42 ns and 0.78 ns, the ties 44 ohm (N-well) and 98 ohm (P-well), and the knees 0.9 mA and 0.25 mA.

## Test

`tests/scr/run.py` takes the compiled model and a run directory, runs each deck of `tests/scr/` at -40, 27 and 105 C (three runs at a time, one thread each), and checks the printed figures against the bounds written in the runner. It fails on a missed bound, a failed measure, a missing figure or an ngspice error.

```
openvaf models/druvane_scr.va -o /tmp/druvane_scr/druvane_scr.osdi
python3 tests/scr/run.py /tmp/druvane_scr/druvane_scr.osdi /tmp/druvane_scr/run
```

| deck | stimulus |
|---|---|
| switching.sp | anode current ramp to 100 mA at 10 mA/us, triggers open, and a second instance held at 2 V |
| holding.sp | latched at 1.5 A, then ramped down at 75 mA/us, triggers open |
| turn_on_substrate.sp | 0 to 5 V with 10 ns rise through 50 ohm, 30 mA into pt with the same rise (Section III-G) |
| turn_on_double.sp | the same pulse with +1.5 V at pt from 5 ohm, alone and with 0 to -5 V at nt from 500 ohm (Section III-H) |
| latch.sp | 1.33 A in 2 ns into the anode, 10 mA into pt and out of nt with the same ramp |

Turn-on is the time after which the anode voltage stays within 20 % of its on-state value at 200 ns. Latch time is the time until both collector currents exceed half the anode current. Holding voltage is the lowest anode voltage of the down ramp, and holding current is the anode current there. On-resistance is the slope between 0.5 A and 1.33 A of the down ramp. Run steps counts the accepted time steps of the holding deck, of which the 5 ns step limit alone sets 4400, so a release that makes the step size collapse fails it.

Figures from the model test, last run:

| figure | -40 C | 27 C | 105 C |
|---|---|---|---|
| switching voltage vsw_v (V) | 16.96 | 17.76 | 18.70 |
| current at switching isw_ma (mA) | 10.7 | 7.5 | 4.7 |
| leakage at 2 V leak_na (nA) | 0.002 | 0.0025 | 0.56 |
| holding voltage hold_v (V) | 1.284 | 1.318 | 1.352 |
| holding current hold_ma (mA) | 58.3 | 44.4 | 33.2 |
| on-resistance ron_ohm (ohm) | 0.102 | 0.131 | 0.165 |
| anode voltage at 1.33 A v_1a33_v (V) | 1.549 | 1.701 | 1.883 |
| holding deck time steps run_steps | 4423 | 4424 | 4424 |
| turn-on, p-trigger current ton_ns (ns) | 8.63 | 6.47 | 2.47 |
| turn-on, p-trigger alone ton_ptrig_ns (ns) | 12.61 | 11.35 | 10.89 |
| turn-on, double trigger ton_double_ns (ns) | 10.75 | 10.21 | 9.59 |
| latch time latch_ns (ns) | 1.30 | 1.41 | 1.52 |
| peak anode voltage while latching latch_peak_v (V) | 18.08 | 19.18 | 20.48 |

Every check passes except two, which stay in the test as misses. The holding voltage at 27 C is 1.318 V, below the runner's bound of 1.35 V to 1.65 V, and it rises with temperature instead of falling. At its holding point the model is still in high injection with the well junction forward biased. Between -40 C and 105 C the anode and cathode junction drops there fall by 0.8 mV/K and 0.6 mV/K, while the well-junction drop, which subtracts, falls by 1.7 mV/K (from 0.93 V to 0.68 V). The emitter contacts, which the model leaves out (see Limits), would give 1.349 V, 1.364 V and 1.385 V at -40 C, 27 C and 105 C, which still rise. The gains follow the temperature laws that ngspice applies to the kit bipolars (tbf1 and tbf2 for the NPN, xtb for the PNP). No omitted or misstated term was found whose physics both adds the missing 0.2 V and makes the holding voltage fall with temperature, so the model is not adjusted to meet either check.

## Limits

- The on-resistance is the high-injection slope 2 n Vt / I of the two emitter junctions, so it does not fall with width. A clamp that needs less than about 0.1 ohm cannot get it by widening the SCR.
- The latching peak is set by the avalanche. With 10 mA of trigger current and no other path the anode passes the breakdown voltage before the SCR latches.
- The emitter contacts and diffusions are not modelled. The kit bipolars with the same emitters carry 62 ohm um^2 (pnp_05v5 W3p40L3p40, 5.38 ohm on 11.56 um^2) and 30 ohm um^2 (npn_05v5 W1p00L1p00 and W1p00L2p00) of emitter resistance, which is 1.24 ohm at the anode and 0.60 ohm at the cathode at the defaults. Placed in series inside the model, they raise the holding voltage at 27 C by 46 mV, the on-resistance to 1.94 ohm and the anode voltage at 1.33 A to 4.06 V, which fails the on-resistance and latch checks. They must be carried wherever the discharge path is budgeted.
- The P-well sheet resistance is the kit's figure for an isolated P-well, which is likely higher than that of a P-well open to the substrate, so the P-well tie and tap resistances are likely high.
- The lateral layout is reduced to the four drawn distances. Current spreading under the wells and recombination at the trigger taps are not modelled.
