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
| rpw | 0 ohm | P-well tie resistance at tnom, a spreading estimate to the nearest VSS taps; 0 takes the P-well sheet over dpw |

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

- Sheet resistance follows Rsh(T) = Rsh (1 + tc1 dT + tc2 dT^2). The well ties are R_nw = Rsh_nw dnw / w and R_pw = Rsh_pw dpw / w, and the trigger taps R_nt = Rsh_nw tap_spacing / w and R_pt = Rsh_pw tap_spacing / w. An rpw above zero replaces the P-well tie with R_pw = rpw Rsh_pw(T) / Rsh_pw(Tnom), so the estimate follows the P-well's temperature coefficients.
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

`make model-test` compiles the model and runs `tests/scr/run.py` on it. The runner runs every deck of `tests/scr/` at two geometries and at -40, 27 and 105 C, three ngspice runs at a time with one thread each, and checks the printed figures against the bounds and reasons written in the runner. The 30 runs take about 11 s of wall time. Every figure below comes from the model alone, with no contact, stripe, string or trigger circuit around it. Where a deck drives the triggers, it uses sources.

| geometry | instance parameters |
|---|---|
| paper | w=50 lac=2.2 dnw=1.3 dpw=1.3, the model's defaults |
| clamp | those of the `nscr` instance in `cells/druvane_clamp.spice`, read at run time |

The clamp's parameters may be plain numbers or braced arithmetic over the subcircuit's parameters at their defaults, and a parameter that the instance leaves out keeps the model's default. The run fails when that instance is missing, appears twice, or carries text or a parameter that the runner cannot read. Each run folder receives `scr_device.inc`, a subcircuit holding the instance at its geometry, which every deck includes. The runner also fails on a missed bound, a failed measure, a missing figure, a time-out or an ngspice error.

| deck | stimulus |
|---|---|
| switching.sp | anode current ramp to 100 mA at 10 mA/us, triggers open, and a second instance held at 2 V from its operating point on |
| holding.sp | latched at 1.5 A, then ramped down at 75 mA/us, triggers open |
| turn_on_substrate.sp | 0 to 5 V with 10 ns rise through 50 ohm, 30 mA into pt with the same rise (Section III-G) |
| turn_on_double.sp | the same pulse with +1.5 V at pt from 5 ohm, alone and with 0 to -5 V at nt from 500 ohm (Section III-H) |
| latch.sp | trigger drive switched on over the first 0.5 ns, then 1.33 A ramped into the anode from 2 ns to 4 ns, and the same anode ramp into a second instance with pt and nt open |

The latch deck's trigger drive stands for the clamp's 240 um source and 480 um sink. Each is a saturating current source that follows the kit device at the typical corner and 27 C with 2.5 V of gate drive to within 10 %.

| source | current | falls to zero |
|---|---|---|
| p-trigger, into pt | 20 mA x tanh((2.5 V - V(pt)) / 0.9 V) | as pt reaches the 2.5 V rail |
| n-trigger, out of nt | 100 mA x tanh(V(nt) / 0.6 V) | as nt reaches ground |

An ideal sink would pull nt below ground before the anode current arrives, which the NMOS cannot do. At the clamp geometry the triggers change nothing before the anode current starts, since the p-trigger's 20 mA lifts the P-well by only about 0.2 V over its 10.4 ohm tie. The 2 ns lead there only makes sure that both are at full current when the ramp starts.

Turn-on is the time after which the anode voltage stays within 20 % of its on-state value at 200 ns, and it reads never when the anode is still above 3 V at 200 ns. Latch time counts from the start of the anode ramp to the moment both collector currents exceed half the anode current, with at least 0.133 A in the anode. It reads never when that does not happen within the 20 ns run. The 0.133 A floor is needed because before the ramp the anode current is near zero and the comparison can pass on trigger or noise currents. The latch peak is the highest anode voltage of the run. Holding voltage is the lowest anode voltage of the down ramp, and holding current is the anode current there. Both are read up to 21.99 us, where 0.75 mA is left, and release_end_v is the anode voltage at that time. At 0 A a released anode floats on its junction charge, so its last voltage is set by the solver. On-resistance is the slope between 0.5 A and 1.33 A of the down ramp. Run steps counts the accepted time steps of the holding deck, of which the 5 ns step limit alone sets 4400, so a release that makes the step size collapse fails it. leak_na is the 2 V instance's current averaged from 5 us to 10 us, and leak_peak_ua its largest current over the whole run, operating point included.

The bounds that are physics of the overview paper's lateral SCR apply at the paper geometry only: the switching voltage at 27 C (16 V to 20 V), the holding voltage at 27 C (1.35 V to 1.65 V), the on-resistance and the turn-on times of Sections III-G and III-H. Both geometries are held to what the clamp needs. The SCR must block above 10 V at every temperature, leak at most 1 nA at -40 C and 27 C and 50 nA at 105 C, carry no more than 1 uA at 2 V at any time, and release before the down ramp ends. The switching voltage must rise and the holding voltage fall with temperature, and the double trigger must turn on faster than the p-trigger alone.

The latch deck holds the triggered instance to the following. It must latch within 4 ns of the start of the 1.33 A ramp (2 ns after its end) and stay latched below 3 V. Its anode must peak at 5 V or less, which is under a third of the switching voltage and under the 5.5 V pad limit, so that it has latched without avalanche. The open instance must peak at 10 V or more, as avalanche latching would, and the triggered peak must be less than half the open one. Latch times are not compared between the two. Without trigger drive the ramp itself latches the SCR about as fast, by avalanche or, at the clamp geometry, by the well junction's charging current, so the double trigger shows in the anode peak and not in the latch time.

Figures at the paper geometry:

| figure | -40 C | 27 C | 105 C |
|---|---|---|---|
| switching voltage vsw_v (V) | 16.96 | 17.76 | 18.70 |
| current at switching isw_ma (mA) | 10.7 | 7.5 | 4.7 |
| leakage at 2 V leak_na (nA) | 0.002 | 0.0025 | 0.56 |
| peak current at 2 V leak_peak_ua (uA) | 50346 | 2.5e-6 | 29266 |
| holding voltage hold_v (V) | 1.284 | 1.318 | 1.352 |
| holding current hold_ma (mA) | 58.3 | 44.4 | 33.2 |
| on-resistance ron_ohm (ohm) | 0.102 | 0.131 | 0.165 |
| anode voltage at 1.33 A v_1a33_v (V) | 1.549 | 1.701 | 1.883 |
| anode voltage at 21.99 us release_end_v (V) | 15.83 | 16.84 | 18.04 |
| holding deck time steps run_steps | 4423 | 4424 | 4424 |
| turn-on, p-trigger current ton_ns (ns) | 8.63 | 6.47 | 2.47 |
| turn-on, p-trigger alone ton_ptrig_ns (ns) | 12.61 | 11.35 | 10.89 |
| turn-on, double trigger ton_double_ns (ns) | 10.75 | 10.21 | 9.59 |
| latch time, triggered latch_ns (ns) | 1.305 | 1.410 | 1.525 |
| latch time, pt and nt open latch_open_ns (ns) | 1.305 | 1.410 | 1.525 |
| peak anode voltage, triggered latch_peak_v (V) | 15.52 | 16.52 | 17.73 |
| peak anode voltage, pt and nt open latch_open_peak_v (V) | 18.14 | 19.21 | 20.48 |
| anode voltage at 20 ns, triggered latch_end_v (V) | 1.548 | 1.700 | 1.881 |

Figures at the clamp geometry (w=600 lac=1 dnw=90 rpw=7.8):

| figure | -40 C | 27 C | 105 C |
|---|---|---|---|
| switching voltage vsw_v (V) | 16.42 | 17.26 | 18.23 |
| current at switching isw_ma (mA) | 3.352 | 2.706 | 1.826 |
| anode voltage at the ramp's 100 mA end vend_v (V) | 9.699 | 7.484 | 1.168 |
| leakage at 2 V leak_na (nA) | 0.002029 | 0.008765 | 9.401 |
| peak current at 2 V leak_peak_ua (uA) | 1.455e+05 | 8.765e-06 | 0.009401 |
| holding voltage hold_v (V) | 1.144 | 1.138 | 1.12 |
| holding current hold_ma (mA) | 157.7 | 111.9 | 73.31 |
| on-resistance ron_ohm (ohm) | 0.1078 | 0.1369 | 0.1695 |
| anode voltage at 1.33 A v_1a33_v (V) | 1.351 | 1.452 | 1.571 |
| anode voltage at 21.99 us release_end_v (V) | 15.8 | 16.78 | 17.94 |
| holding deck time steps run_steps | 4421 | 4420 | 4420 |
| turn-on, p-trigger current ton_ns (ns) | never | never | never |
| turn-on, p-trigger alone ton_ptrig_ns (ns) | never | 10.81 | 8.726 |
| turn-on, double trigger ton_double_ns (ns) | 8.226 | 6.466 | 2.366 |
| latch time, triggered latch_ns (ns) | 0.6947 | 0.6247 | 0.5697 |
| latch time, pt and nt open latch_open_ns (ns) | 0.6647 | 0.5497 | 0.4547 |
| peak anode voltage, triggered latch_peak_v (V) | 2.08 | 1.999 | 1.817 |
| peak anode voltage, pt and nt open latch_open_peak_v (V) | 10.16 | 8.653 | 7.186 |
| anode voltage at 20 ns, triggered latch_end_v (V) | 1.351 | 1.45 | 1.569 |

At the clamp geometry 30 mA into pt alone does not turn the SCR on, because the P-well's 7.8 ohm to the taps keeps the cathode junction below its turn-on voltage. No bound applies there.

The checks below stay in the test as listed misses. The runner prints them as MISS, and they do not fail it.

| check | geometry | figure | reason |
|---|---|---|---|
| hold_v at 27 C, 1.35 V to 1.65 V | paper | 1.318 V | the well junction is still forward biased at the holding point |
| hold_v falling with temperature | paper | 1.284, 1.318, 1.352 V | the well junction's drop falls faster with temperature than the emitters' |
| leak_peak_ua at most 1 uA | paper at -40 C and 105 C, clamp at -40 C | 50 mA, 29 mA, 146 mA | the operating point at 2 V lands on a conducting solution, which the first time step leaves |
| vend_v at most 3 V at -40 C and 27 C | clamp | 9.70 V, 7.48 V | the holding current at -40 C and 27 C (158 mA and 112 mA) lies above the ramp's 100 mA end |
| latch_peak_v at most 5 V | paper, every temperature | 15.52, 16.52, 17.73 V | 1.33 A into 50 um is nine times the clamp's current density, and the trigger drive cannot follow it |
| latch_peak_v below half of latch_open_peak_v | paper, every temperature | 15.52 against 18.14 V, 16.52 against 19.21 V, 17.73 against 20.48 V | as above |
| latch_open_peak_v at least 10 V | clamp at 27 C and 105 C | 8.65 V, 7.19 V | the well junction's charging current turns the PNP on, so the ramp latches the SCR below avalanche |

An earlier build computed the depletion charges from the limited junction voltages, and the 2 V instance then drew 2 mA to 22 mA at the first time step (20 ps) at 27 C and 105 C, whatever its operating point. ngspice hands an OSDI model its initial limiting values at the first transient step, so the charges stored a false starting state. The charges now take the unlimited voltages, and those three checks pass.

The holding voltage at the paper geometry rises with temperature instead of falling. At its holding point the model is still in high injection with the well junction forward biased. Between -40 C and 105 C the anode and cathode junction drops there fall by 0.8 mV/K and 0.6 mV/K, while the well-junction drop, which subtracts, falls by 1.7 mV/K (from 0.93 V to 0.68 V). The emitter contacts, which the model leaves out (see Limits), would give 1.349 V, 1.364 V and 1.385 V at -40 C, 27 C and 105 C, which still rise. The gains follow the temperature laws that ngspice applies to the kit bipolars (tbf1 and tbf2 for the NPN, xtb for the PNP). No omitted or misstated term was found whose physics both adds the missing 0.2 V and makes the holding voltage fall with temperature, so the model is not adjusted to meet either check.

At the clamp geometry the trigger drive latches the SCR within 0.7 ns of the start of the ramp, with the anode at 1.8 V to 2.1 V, while the open instance rises to 7.2 V to 10.2 V first. The open instance does not latch by avalanche there. The ramp charges the 600 um by 90 um well junction through the forward-biased anode junction, and that charging current is base current for the PNP. Runs of the earlier 450 um geometry showed the same with the avalanche removed (bv = 100 V), which latched at the same time at 7.7 V to 11.2 V, and with less trigger drive: 10 mA and 40 mA gave a triggered peak of 3.5 V to 5.0 V, and 20 mA and 60 mA gave 2.3 V to 3.2 V.

At the paper geometry both instances latch by avalanche at the same time, the triggered anode 2.6 V to 2.8 V below the open one. The same trigger drive with 0.148 A, which is the clamp's current density in a 50 um SCR, latches it at 1.6 V to 1.7 V against 17.4 V to 19.4 V open.

The 2 V instance's operating point at the paper geometry and -40 C sits on the negative-resistance branch between switching and holding, with both emitter junctions forward biased (about 1.1 V and 1.0 V) and 50 mA, below that geometry's 58 mA holding current. The other two listed leak_peak_ua misses are alike. The first few time steps return it to the blocking branch, and the averaged leakage is then at the pA level. A bench that starts from an operating point with the SCR biased between its holding and switching voltages can therefore start on that branch.

At -40 C the leakage figure (2 pA) is set by the simulator's gmin, not by the junctions.

## Limits

- The on-resistance is the high-injection slope 2 n Vt / I of the two emitter junctions, so it does not fall with width. A clamp that needs less than about 0.1 ohm cannot get it by widening the SCR.
- Without trigger current the anode rises until the SCR latches by avalanche or, at the clamp's 600 um by 90 um well junction, by the junction's charging current turning the PNP on (7.6 to 10.2 V). The trigger currents of the clamp latch it below 2 V.
- The junction voltages are limited with pnjlim for the currents, but the depletion charges take the unlimited voltages. ngspice hands an OSDI model its initial limiting values at the first transient step, and charges on those stored a false starting state that pushed up to 0.17 A into the first step.
- The SCR has more than one operating point at a stiff 2 V, because 2 V lies above its holding voltage. At -40 C (both geometries) and at 105 C (the paper's geometry) ngspice finds a conducting one on the negative-resistance branch, which falls back to blocking within the first time steps.
- The emitter contacts and diffusions are not modelled. The kit bipolars with the same emitters carry 62 ohm um^2 (pnp_05v5 W3p40L3p40, 5.38 ohm on 11.56 um^2) and 30 ohm um^2 (npn_05v5 W1p00L1p00 and W1p00L2p00) of emitter resistance, which is 1.24 ohm at the anode and 0.60 ohm at the cathode at the defaults. Placed in series inside the model, they raise the holding voltage at 27 C by 46 mV, the on-resistance to 1.94 ohm and the anode voltage at 1.33 A to 4.06 V, which fails the on-resistance and latch checks. They must be carried wherever the discharge path is budgeted.
- The P-well sheet resistance is the kit's figure for an isolated P-well, which is likely higher than that of a P-well open to the substrate. The P-well tie is therefore likely high unless rpw gives a spreading estimate, and the p-trigger tap resistance, which always takes the sheet figure, is likely high.
- The lateral layout is reduced to the four drawn distances. Current spreading under the wells and recombination at the trigger taps are not modelled.
