# Recorded runs

The sign-off rows hold Druvane at tt, ss_cold and ff_hot with a 100 pF rail load, a 2 kV discharge
with a 2 ns rise and the discharge-path estimates of `druvane_clamp` at their drawn values. The runs
here move each of those conditions and add a second discharge, the crossings of the ranges and
the string's PNPs. They sit outside CI, and each is a make target of `runs/recorded.mk`
(`make recorded` runs them one after another).

Every figure below comes from the schematic: kit devices, the SCR compact model and the estimated
discharge-path resistances of `druvane_clamp` (each `est_*` at 1 unless a table says otherwise),
with no layout extracted. The figures are those of `benches/figures.py` as `signoff sim` prints
them. Each target keeps its log and run folders in `build/recorded/` and prints its tables through
`runs/table.py`, which fails when a run printed no figures or the log is short of runs.

| configuration | cells | corners |
|---|---|---|
| `runs/recorded.toml` | as `signoff/druvane.toml` | the sign-off corners |
| `runs/pnp_units.toml` | d1, d2 and d_up as vertical PNP units alone (`runs/pnp_units/`) | the sign-off corners |
| `runs/crossings.toml` | as `signoff/druvane.toml` | the crossings of the supply and temperature ranges |

## Rail load

`make rail-sweep` runs hbm and turn_on at tt, ss_cold and ff_hot with the rail load `crail` from
2 pF to 10 nF.

| rail load | peak pad voltage, tt | ss_cold | ff_hot | SCR current at the current peak, ss_cold |
|---|---|---|---|---|
| 2 pF | 4.988 V | 4.961 V | 4.908 V | 1077 mA |
| 5 pF | 5.220 V | 5.224 V | 5.134 V | 1078 mA |
| 10 pF | 5.364 V | 5.380 V | 5.279 V | 1077 mA |
| 15 pF | 5.375 V | 5.422 V | 5.310 V | 1078 mA |
| 20 pF | 5.406 V | 5.416 V | 5.314 V | 1076 mA |
| 30 pF | 5.357 V | 5.397 V | 5.240 V | 1075 mA |
| 50 pF | 5.246 V | 5.336 V | 5.073 V | 1073 mA |
| 100 pF | 4.992 V | 5.136 V | 4.843 V | 1074 mA |
| 200 pF | 4.716 V | 4.853 V | 4.467 V | 1073 mA |
| 500 pF | 4.594 V | 4.731 V | 4.402 V | 1065 mA |
| 1 nF | 4.569 V | 4.711 V | 4.375 V | 913 mA |
| 2 nF | 4.518 V | 4.661 V | 4.320 V | 368 mA |
| 5 nF | 4.394 V | 4.543 V | 4.188 V | 0 |
| 10 nF | 4.234 V | 4.391 V | 4.020 V | 0 |

The peak pad voltage stays at or below 5.5 V at every corner for every load run, down to 2 pF, the
least load run. It is highest between 15 and 20 pF (5.422 V at ss_cold) and falls on either side,
so the HBM peak sets no least rail load in this range. From 1 nF the rail takes more of the front
of the pulse through d_up and the SCR less (913 mA at 1 nF and 368 mA at 2 nF at ss_cold). From
5 nF the SCR is not yet latched at the current peak. The records show it passing 100 mA at 8 to
9 ns with 5 nF and at 15 to 17 ns with 10 nF.

| rail load | detector on-time, tt | ss_cold | ff_hot | pad at 1 us, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2 pF | 1035 ns | 1034 ns | 1036 ns | 2.808 V | 3.120 V | 2.454 V |
| 5 pF | 1035 ns | 1034 ns | 1035 ns | 2.808 V | 3.120 V | 2.454 V |
| 10 pF | 1034 ns | 1034 ns | 1035 ns | 2.808 V | 3.120 V | 2.454 V |
| 15 pF | 1034 ns | 1034 ns | 1035 ns | 2.808 V | 3.120 V | 2.454 V |
| 20 pF | 1034 ns | 1033 ns | 1035 ns | 2.808 V | 3.120 V | 2.454 V |
| 30 pF | 1034 ns | 1033 ns | 1034 ns | 2.808 V | 3.120 V | 2.454 V |
| 50 pF | 1033 ns | 1032 ns | 1033 ns | 2.808 V | 3.120 V | 2.454 V |
| 100 pF | 1031 ns | 1031 ns | 1032 ns | 2.808 V | 3.120 V | 2.454 V |
| 200 pF | 1029 ns | 1028 ns | 1030 ns | 2.808 V | 3.120 V | 2.454 V |
| 500 pF | 1023 ns | 1020 ns | 1025 ns | 2.808 V | 3.120 V | 2.454 V |
| 1 nF | 1012 ns | 1007 ns | 1016 ns | 2.808 V | 3.120 V | 2.454 V |
| 2 nF | 833 ns | 980 ns | 96 ns | 3.923 V | 3.120 V | 4.982 V |
| 5 nF | 47 ns | 333 ns | 60 ns | 4.886 V | 4.726 V | 4.870 V |
| 10 nF | 0 | 0 | 12 ns | 4.413 V | 4.438 V | 4.379 V |

The time to below 3.3 V reads 0 ns at every load and corner. Up to 1 nF the clamp fires and holds
the step as it does at 100 pF. From 2 nF at tt and ff_hot, and from 5 nF at ss_cold, the detector's
on-time shortens and the pad sits at 3.9 to 5.0 V after 1 us. The turn-on figure does not show
this, because the large rail alone holds the pad below 3.3 V for the first 50 ns.

## HBM level

`make level-scan` runs hbm at tt and ss_cold from 250 V to 4 kV, with the charge raised by 3% at
every level as at 2 kV, and with `lhbm` at 1.5 uH and 9 uH. It also measures the rise of the pad
current (10 to 90% of its peak) with `runs/hbm_rise.sp` at 2 kV.

| lhbm | rise, tt and ss_cold | peak pad current at 2 kV |
|---|---|---|
| 1.5 uH | 2.02 ns | 1334 mA |
| 7.5 uH | 8.63 ns | 1254 mA |
| 9 uH | 10.09 ns | 1240 mA |

9 uH gives the 10 ns rise, and 7.5 uH only 8.6 ns. With the slower rise the capacitor loses more
charge before the peak, so the 2 kV level peaks at 1.24 A rather than 1.33 A.

| level | charged to | peak pad voltage, 2 ns, tt | 2 ns, ss_cold | 10 ns, tt | 10 ns, ss_cold |
|---|---|---|---|---|---|
| 250 V | 257.5 V | 3.332 V | 3.593 V | 3.206 V | 3.436 V |
| 500 V | 515 V | 3.714 V | 3.952 V | 3.486 V | 3.684 V |
| 750 V | 772.5 V | 4.005 V | 4.216 V | 3.693 V | 3.875 V |
| 1 kV | 1030 V | 4.253 V | 4.428 V | 3.874 V | 4.044 V |
| 1.5 kV | 1545 V | 4.656 V | 4.802 V | 4.204 V | 4.356 V |
| 2 kV | 2060 V | 4.992 V | 5.136 V | 4.511 V | 4.652 V |
| 3 kV | 3090 V | 5.643 V | 5.711 V | 5.094 V | 5.216 V |
| 4 kV | 4120 V | 6.201 V | 6.201 V | 5.652 V | 5.758 V |

| level | pad current, 2 ns, ss_cold | SCR current, 2 ns, ss_cold | pad current, 10 ns, ss_cold | SCR current, 10 ns, ss_cold |
|---|---|---|---|---|
| 250 V | 165 mA | 35 mA | 153 mA | 27 mA |
| 500 V | 332 mA | 174 mA | 309 mA | 155 mA |
| 750 V | 499 mA | 323 mA | 465 mA | 292 mA |
| 1 kV | 666 mA | 472 mA | 620 mA | 431 mA |
| 1.5 kV | 1001 mA | 773 mA | 930 mA | 711 mA |
| 2 kV | 1335 mA | 1074 mA | 1242 mA | 993 mA |
| 3 kV | 2004 mA | 1679 mA | 1866 mA | 1560 mA |
| 4 kV | 2671 mA | 2294 mA | 2484 mA | 2123 mA |

There is no fail window in the sense of "Overview of On-Chip Electrostatic Discharge Protection
Design With SCR-Based Devices in CMOS Integrated Circuits" (Section III-A). The peak rises steadily
with the level at both rises and both corners, every level below 2 kV stays below the 2 kV figure,
and the SCR conducts at every level (at 250 V it carries 27 to 55 mA of the 153 to 165 mA peak
while the pad stays below 3.6 V). Above the 2 kV rating the peak passes 5.5 V at 3 kV with the
2 ns rise (5.643 V at tt, 5.711 V at ss_cold) and at 4 kV with either rise. No row applies there,
but with the 2 ns rise the peak reaches 5.5 V between 2 and 3 kV.

## Time step

`make step-check` runs hbm at ss_cold with the tester's breakpoint grid `tgrid` at the default
10 ps and at 5 ps, and then at 20, 2.5 and 1.25 ps.

| tgrid | peak pad voltage | SCR current at the current peak | tail peak |
|---|---|---|---|
| 20 ps | 5.1210 V | 1073.4 mA | 3.378 V |
| 10 ps | 5.1363 V | 1074.0 mA | 3.382 V |
| 5 ps | 5.1242 V | 1073.7 mA | 3.384 V |
| 2.5 ps | 5.1265 V | 1072.8 mA | 3.379 V |
| 1.25 ps | 5.1275 V | 1077.4 mA | 3.324 V |

Halving the grid from 10 to 5 ps moves the peak by 12.1 mV, which misses the 10 mV bound. The
three finer grids agree within 3.3 mV, near 5.126 V, so the default grid reads about 10 mV high.
The sign-off figure is therefore on the safe side, but its convergence is not shown at 10 ps.

## Discharge-path estimates

`make estimate-sweep` runs hbm at ss_cold through `runs/hbm_estimates.sp`, which passes each
`est_*` parameter to `druvane_clamp`. Each estimate is set alone to 0.5 and 2, and then all of them
together.

| estimate | element | value at 1 | peak at 0.5 | peak at 2 | tail peak at 0.5 | tail peak at 2 |
|---|---|---|---|---|---|---|
| none | | | 5.136 V | | 3.382 V | |
| est_d1 | rpar_d1 | 0.167 ohm | 5.119 V | 5.165 V | 3.349 V | 3.387 V |
| est_d2 | rpar_d2 | 0.083 ohm | 5.128 V | 5.151 V | 3.373 V | 3.381 V |
| est_up | rpar_up | 0.333 ohm | 5.107 V | 5.169 V | 3.299 V | 3.355 V |
| est_dn | rpar_dn | 1.4 ohm | 5.136 V | 5.136 V | 3.383 V | 3.382 V |
| est_anode | rpar_anode | 0.156 ohm | 5.120 V | 5.161 V | 3.352 V | 3.367 V |
| est_cathode | rpar_cathode | 0.156 ohm | 5.130 V | 5.139 V | 3.345 V | 3.320 V |
| est_pad | rpar_pad | 0.1 ohm | 5.094 V | 5.222 V | 3.377 V | 3.393 V |
| est_vss | rpar_vss | 0.1 ohm | 5.133 V | 5.133 V | 3.372 V | 3.325 V |
| est_n1 | rpar_n1 | 0.034 ohm | 5.133 V | 5.143 V | 3.355 V | 3.380 V |
| est_route | rpar_anode_route | 0.035 ohm | 5.133 V | 5.143 V | 3.376 V | 3.380 V |
| est_pt | rpar_pt | 1.9 ohm | 5.139 V | 5.125 V | 3.309 V | 3.345 V |
| est_nt | rpar_nt | 1.9 ohm | 5.084 V | 5.205 V | 3.291 V | 3.299 V |
| est_pw | SCR rpw | 10.4 ohm | 5.337 V | 4.971 V | 3.488 V | 3.222 V |
| all | | | 5.212 V | 5.772 V | 3.389 V | 3.287 V |

The P-well spreading estimate moves the peak most, and in the opposite sense to most others. At
half its value the peak rises by 0.20 V and the SCR releases at 201 mA instead of 111 mA, which fits
a P-well that needs more trigger current to bias the NPN. Of the series resistances, the pad metal
(est_pad) and the n-trigger line (est_nt) move it most, by up to 0.09 V. With every estimate at twice its value
the peak is 5.772 V, which passes the 5.5 V limit by 0.27 V. With every estimate at half, it is
5.212 V, above the nominal peak because of the P-well term.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the specification's
supply and temperature ranges, with no mismatch samples. The slow process keeps high passives and
the fast process low ones, as in the sign-off corners, and the last two crossings set the passives
against the process. `runs/crossings.toml` holds each figure to the limit of the row it belongs to.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.62 V | -40 C | low |
| ss_hot | ss | 1.98 V | 105 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

| block | bench |
|---|---|
| detector and driver | turn_on (firing), power_up (staying quiet) |
| hold | hbm (hold_us) |
| trigger | latchup, holding at 105 C |
| string and rails | pad_cap, hbm |

The PS-mode benches (hbm, turn_on and holding) leave VDD floating, so only process and temperature
reach them. Holding runs at 105 C at every crossing, which is why the cold crossings repeat the
hot ones. The powered benches run at the crossing's own supply and temperature.

| figure | limit | ss_cold | ff_cold | ss_hot | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| peak pad voltage | at most 5.5 V | 5.136 V | 5.026 V | 4.974 V | 4.843 V | 4.892 V | 5.131 V |
| SCR current at the current peak | at least 100 mA | 1074 mA | 1073 mA | 1166 mA | 1157 mA | 1123 mA | 1132 mA |
| hold time | 1 to 5 us | 2.82 us | 1.97 us | 2.91 us | 2.23 us | 3.00 us | 1.93 us |
| time to below 3.3 V | at most 15 ns | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns | 0 ns |
| detector on-time | | 1031 ns | 1031 ns | 1032 ns | 1032 ns | 1031 ns | 1031 ns |
| pad at 1 us | | 3.120 V | 3.105 V | 2.465 V | 2.454 V | 2.801 V | 2.814 V |
| holding voltage, 105 C | at least 2.3 V | 2.674 V | 2.679 V | 2.674 V | 2.679 V | 2.679 V | 2.675 V |
| holding current, 105 C | | 69.8 mA | 71.3 mA | 69.8 mA | 71.3 mA | 71.3 mA | 69.8 mA |
| trigger current, power-up | at most 100 uA | 5.95 uA | 4.09 uA | 5.36 uA | 4.79 uA | 5.02 uA | 4.12 uA |
| SCR current, power-up | at most 1 mA | 1.0e-13 mA | 1.0e-13 mA | 1.2e-6 mA | 1.2e-6 mA | 1.3e-9 mA | 1.3e-9 mA |
| pad capacitance | at most 250 fF | 186.5 fF | 165.2 fF | 181.6 fF | 162.2 fF | 163.9 fF | 182.2 fF |
| SCR current, latch-up | at most 1 mA | 1.0e-13 mA | 1.0e-13 mA | 1.2e-6 mA | 1.2e-6 mA | 1.3e-9 mA | 1.3e-9 mA |

Every figure meets its limit at every crossing, and no block stops working there. The peak pad
voltage is highest at ss_cold (5.136 V) and ss_rc_low (5.131 V), and the hold time runs from
1.93 us (ss_rc_low) to 3.00 us (ff_rc_high).

## Second discharge

`make second-zap` runs `runs/hbm_second.sp` at ss_cold and tt. The deck takes the hbm tester
unchanged and adds a second step of the same height to its source 20 us after the first, so the
second 2 kV discharge starts from the state that the first leaves. The record is read by the
hbm_second figures of `benches/figures.py`.

| corner | first peak | second peak | second less first | rail before the second | SCR current at the current peak, first and second |
|---|---|---|---|---|---|
| ss_cold | 5.136 V | 5.693 V | 0.557 V | 0.914 V | 1074 mA, 1081 mA |
| tt | 4.992 V | 5.391 V | 0.399 V | 0.748 V | 1126 mA, 1132 mA |

The second peak exceeds the first by more than 0.2 V at both corners, and at ss_cold it passes the
5.5 V limit. The rail still holds 0.75 to 0.91 V when the second discharge arrives. The circuit
has no bleed on VDD to empty the rail between discharges, so this stays open.

## Vertical PNPs as whole diodes

`make pnp-units` runs hbm at tt and ss_cold and holding at 105 C in three configurations: the
whole diodes of `signoff/druvane.toml`, the split of `signoff/druvane_pnp.toml` (PNP units for the
area and a plain diode for the sidewall), and `runs/pnp_units.toml`. The last replaces each of d1,
d2 and d_up by the kit's `sky130_fd_pr__pnp_05v5_W3p40L3p40` units alone, one unit per 11.56 um2
of drawn P+ to the nearest whole unit (9 for d1, 17 for d2 and 4 for d_up). The emitter is on the
pad side, the base on the N-well node and the collector on vss, with no sidewall diode and no
separate well junction.

| circuit | peak pad voltage, tt | ss_cold | SCR current at the current peak, tt | holding voltage, 105 C, tt | ss_cold | ff_hot | holding current, 105 C |
|---|---|---|---|---|---|---|---|
| whole diodes | 4.992 V | 5.136 V | 1126 mA | 2.677 V | 2.674 V | 2.679 V | 69.8 to 71.3 mA |
| split | 4.971 V | 5.075 V | 1030 mA | 2.709 V | 2.707 V | 2.712 V | 78.3 to 81.8 mA |
| PNP units alone | 8.063 V | 8.152 V | 387 mA | 4.250 V | 4.385 V | 4.145 V | 350 to 448 mA |

With the units alone the peak is near 8.1 V, about 3 V above the split, and the clamp holds at
4.1 to 4.4 V with 350 to 448 mA at the pad, while the SCR carries the same 66 to 69 mA at its
holding point as in the other two circuits. The rest of the pad current leaves through the units'
collectors into the substrate. At 1.33 A each unit of d1 carries up to about 150 mA, against the model's
0.39 mA knee (ikf) and behind its 73 ohm base resistance (rb), so this peak rests on how the
Gummel-Poon fit extends far beyond its range, not on measured transport. The split keeps the peak
within 65 mV of the whole diodes, and the sign-off judges it beside them.
