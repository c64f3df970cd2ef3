# Recorded runs

The sign-off rows hold Druvane at tt, ss_cold and ff_hot with a 100 pF rail load, a 2 kV discharge
with a 2 ns rise and the discharge-path estimates of `druvane_clamp` at their stated values. The
runs below move each of those conditions, add a second discharge, the crossings of the
specification's ranges and the string's PNPs as whole devices. They sit outside CI. Each is a make
target of `runs/recorded.mk`, and `make recorded` runs them one after another in about 3 minutes
on 3 ngspice runs at a time.

Every figure below comes from the schematic: kit devices, the SCR compact model, the estimated
discharge-path resistances of `druvane_clamp` (each `est_*` at 1 unless a table says otherwise)
and the core's estimated wire loads, with no layout extracted. The figures are those of
`benches/figures.py` as `signoff sim` prints them, and each target prints its tables through
`runs/table.py`, which fails on a run that printed no figures. Logs and run folders are kept in
`build/recorded/`. The tables were taken from one `make recorded` on the circuit as committed with
them, before the core was drawn: d1 then had 20 stripes and d_up 10, and the core carried
estimated wire loads. They have not been rerun on the drawn core, whose sign-off figures are in
the README.

## Rail load

`make rail-sweep` runs hbm and turn_on at tt, ss_cold and ff_hot with the rail load `crail` from
2 pF to 10 nF.

| rail load | peak, tt | peak, ss_cold | peak, ff_hot | SCR current at the current peak, ss_cold |
|---|---|---|---|---|
| 2 pF | 4.723 V | 4.738 V | 4.657 V | 1043 mA |
| 5 pF | 4.962 V | 4.960 V | 4.869 V | 1043 mA |
| 10 pF | 5.119 V | 5.144 V | 5.017 V | 1043 mA |
| 15 pF | 5.173 V | 5.214 V | 5.067 V | 1043 mA |
| 20 pF | 5.193 V | 5.243 V | 5.085 V | 1043 mA |
| 30 pF | 5.190 V | 5.251 V | 5.067 V | 1043 mA |
| 50 pF | 5.124 V | 5.208 V | 4.970 V | 1043 mA |
| 100 pF | 4.936 V | 5.057 V | 4.746 V | 1043 mA |
| 200 pF | 4.662 V | 4.824 V | 4.436 V | 1041 mA |
| 500 pF | 4.336 V | 4.481 V | 4.136 V | 1035 mA |
| 1 nF | 4.319 V | 4.466 V | 4.115 V | 969 mA |
| 2 nF | 4.278 V | 4.428 V | 4.072 V | 436 mA |
| 5 nF | 4.178 V | 4.334 V | 3.966 V | 0 |
| 10 nF | 4.050 V | 4.213 V | 3.829 V | 0 |

The peak stays at or below 5.5 V at every corner for every load, and is highest at 20 to 30 pF
(5.251 V at ss_cold). A small rail charges to a high voltage early and fires the trigger early,
and a large one holds the pad down by itself, so the HBM peak sets no least rail load down to
2 pF, the smallest run. From 1 nF the rail takes more of the front of the pulse through d_up, and
from 5 nF the SCR has not latched yet at the current's peak.

| rail load | on-time, tt | ss_cold | ff_hot | pad at 1 us, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2 pF to 100 pF | 1031 to 1035 ns | 1030 to 1034 ns | 1032 to 1035 ns | 2.787 V | 3.104 V | 2.393 V |
| 1 nF | 1011 ns | 1006 ns | 1016 ns | 2.787 V | 3.104 V | 2.393 V |
| 2 nF | 988 ns | 977 ns | 999 ns | 2.787 V | 3.104 V | 2.393 V |
| 5 nF | 913 ns | 873 ns | 948 ns | 2.787 V | 3.104 V | 2.393 V |
| 10 nF | 0 | 0 | 0 | 4.413 V | 4.438 V | 4.381 V |

The time to below 3.3 V reads 0 ns at every load and corner. Up to 5 nF the clamp fires on the
turn-on step and the hold keeps it on for the whole microsecond. At 10 nF the rail rises over
500 ns behind the step's 50 ohm, det follows it within a threshold, and the detector does not
fire, so the pad sits at 4.4 V under the held 5 V step. The turn-on figure does not show this,
because the large rail alone holds the pad below 3.3 V for the first 50 ns.

## HBM level

`make level-scan` runs hbm at tt and ss_cold from 250 V to 4 kV, with the charge raised by 3% at
every level as at 2 kV, and with `lhbm` at 1.5 uH and 9 uH. `runs/hbm_rise.sp` measures the rise
of the pad current, 10 to 90% of its peak, at 2 kV: 2.02 ns with 1.5 uH, 8.63 ns with 7.5 uH and
10.09 ns with 9 uH, so 9 uH gives the 10 ns rise. With the slower rise the 2 kV level peaks at
1.24 A instead of 1.33 A.

| level | charged to | 2 ns, tt | 2 ns, ss_cold | 10 ns, tt | 10 ns, ss_cold | SCR current, 2 ns, ss_cold |
|---|---|---|---|---|---|---|
| 250 V | 257.5 V | 3.301 V | 3.551 V | 3.133 V | 3.370 V | 11 mA |
| 500 V | 515 V | 3.696 V | 3.922 V | 3.397 V | 3.603 V | 141 mA |
| 750 V | 772.5 V | 3.976 V | 4.182 V | 3.580 V | 3.769 V | 287 mA |
| 1 kV | 1030 V | 4.209 V | 4.395 V | 3.737 V | 3.913 V | 436 mA |
| 1.5 kV | 1545 V | 4.600 V | 4.750 V | 4.014 V | 4.173 V | 739 mA |
| 2 kV | 2060 V | 4.936 V | 5.057 V | 4.267 V | 4.414 V | 1043 mA |
| 3 kV | 3090 V | 5.519 V | 5.588 V | 4.741 V | 4.871 V | 1654 mA |
| 4 kV | 4120 V | 6.045 V | 6.063 V | 5.192 V | 5.310 V | 2266 mA |

There is no fail window (overview paper, Section III-A). The peak rises steadily with the level at
both rises and both corners, and below 2 kV it stays under the 2 kV figure. At 250 V the SCR
carries 11 mA of the 165 mA pulse at ss_cold and the trigger paths the rest, with the pad at
3.55 V. Above 2 kV, where no row applies, the 2 ns pulse passes 5.5 V at 3 kV (5.59 V at
ss_cold), and the 10 ns pulse stays below it up to 4 kV.

## Time step

`make step-check` runs hbm with the tester's breakpoint grid `tgrid` at 5 ps (the bench's value)
and at 2.5 ps, at each corner, and at 20, 10 and 1.25 ps at ss_cold.

| corner | peak, tgrid 5 ps | peak, tgrid 2.5 ps | difference |
|---|---|---|---|
| tt | 4.9359 V | 4.9326 V | 3.3 mV |
| ss_cold | 5.0566 V | 5.0566 V | 0.0 mV |
| ff_hot | 4.7463 V | 4.7423 V | 4.0 mV |

Halving the step moves the peak by less than 10 mV at every corner. At ss_cold the 20, 10 and
1.25 ps grids read 5.0569, 5.0569 and 5.0567 V. The tester sets reltol to 1e-4, without which
the same grids scattered the peak over 30 mV (see the design notes).

## Discharge-path estimates

`make estimate-sweep` runs hbm at ss_cold with each estimate of `druvane_clamp` alone at half and
twice its value (`runs/hbm_estimates.sp`), then with all of them together. The nominal peak is
5.057 V.

| estimate | what it stands for | peak at 0.5 | peak at 2 |
|---|---|---|---|
| est_d1 | d1 spreading, 0.167 ohm | 5.042 V | 5.087 V |
| est_d2 | d2 spreading, 0.083 ohm | 5.049 V | 5.071 V |
| est_up | d_up spreading, 0.333 ohm | 5.051 V | 5.095 V |
| est_dn | d_dn spreading, 1.4 ohm | 5.057 V | 5.057 V |
| est_anode | SCR anode stripe, 0.117 ohm | 5.046 V | 5.077 V |
| est_cathode | SCR cathode stripe, 0.117 ohm | 5.054 V | 5.063 V |
| est_pad | pad metal, 0.05 ohm | 5.035 V | 5.099 V |
| est_vss | VSS metal, 0.05 ohm | 5.056 V | 5.059 V |
| est_n1 | n1 route, 0.034 ohm | 5.054 V | 5.062 V |
| est_route | anode route, 0.035 ohm | 5.054 V | 5.063 V |
| est_pt | p-trigger line, 1.9 ohm | 5.056 V | 5.058 V |
| est_nt | n-trigger line, 1.9 ohm | 5.011 V | 5.170 V |
| est_pw | P-well spreading, 7.8 ohm | 5.221 V | 4.938 V |
| all together | | 5.085 V | 5.308 V |

The P-well spreading estimate moves the peak most, and the other way from the rest: a lower
P-well resistance asks for more trigger current before the SCR latches. Next come the n-trigger
line and the pad metal. With every estimate doubled the peak is 5.31 V, inside the 5.5 V limit.
The tail stays between 3.20 V and 3.47 V in every case.

## Vertical PNPs as whole devices

`make pnp-units` runs hbm at tt and ss_cold and holding at 105 C in three forms of the P+/N-well
diodes: the whole kit diodes (`signoff/druvane.toml`), the split of `signoff/druvane_pnp.toml`
(PNP units for the drawn P+ area and a sidewall diode, each junction counted once), and
`runs/pnp_units.toml`, where d1, d2 and d_up are the kit's `pnp_05v5_W3p40L3p40` units alone (9,
17 and 4 units, one per 11.56 um2 of drawn P+), with no sidewall diode and no well junction.

| form | hbm peak, tt | ss_cold | hold_v at 105 C, tt | ss_cold | ff_hot | pad current at the holding point |
|---|---|---|---|---|---|---|
| whole diodes | 4.936 V | 5.057 V | 2.690 V | 2.688 V | 2.692 V | 87 to 89 mA |
| split | 4.895 V | 5.009 V | 2.723 V | 2.720 V | 2.725 V | 97 to 101 mA |
| units alone | 7.910 V | 8.002 V | 4.425 V | no figure | 4.313 V | 398 to 443 mA |

The SCR's own current at the holding point is 83 to 85 mA in all three forms, and the PNPs raise
the pad current there by their gain. With the units alone the string carries ampere currents
through the kit PNP's 73 ohm base and past its 0.39 mA high-injection knee, far outside its fit,
so the 8 V peak says more about that fit than about the silicon. At ss_cold the units carry most
of the 0.5 A latching current into the substrate, the SCR carries 7 mA of it and lets go when the
hold ends, and the holding bench reports no holding point. The split form, which the sign-off
judges at every corner, leaves the peak on the spreading estimates and changes the figures little.

## Second discharge

`make second-zap` zaps twice with 2 kV (`runs/hbm_second.sp`), the second zap from the state that
the first leaves, a second later and, as a stress case, 20 us later. A second step on the
tester's source recharges its capacitor, and the tester's breakpoint grid is repeated for it.

| corner | gap | first peak | second peak | difference | rail before the second zap |
|---|---|---|---|---|---|
| ss_cold | 1 s | 5.0567 V | 5.0635 V | +6.8 mV | 0.06 mV |
| tt | 1 s | 4.9358 V | 4.9297 V | -6.1 mV | 0.05 mV |
| ss_cold | 20 us | 5.0566 V | 5.7163 V | +660 mV | 0.92 V |
| tt | 20 us | 4.9359 V | 5.4546 V | +519 mV | 0.75 V |

After a discharge the HBM capacitor keeps about 1.5 V, which holds the floating rail near 0.9 V
through d_up. A second zap from that rail fires the driver late, because det starts at the rail.
The 20 Mohm bleed of `druvane_bleed` empties the rail with a 2 ms time constant, so zaps a second
apart peak alike. Zaps 20 us apart still find the rail charged, and the second passes 5.5 V at
ss_cold, which is listed in `signoff/pending`.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the
specification's supply and temperature ranges and with the passives set against the
transistors, with no mismatch (`runs/crossings.toml`). The PS-mode benches (hbm, turn_on,
holding) leave VDD floating, so only process and temperature change them, and the holding bench
runs at 105 C at every crossing.

| block | bench and figure |
|---|---|
| detector and driver | turn_on (fires), power_up (stays quiet) |
| hold | hbm, hold_us |
| trigger devices | latchup, holding at 105 C |
| string and rails | pad_cap, hbm |

| crossing | process, temperature, supply, passives | peak | hold_us | on-time | hold_v | power-up trigger | pad cap | latch-up SCR |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, -40 C, 1.62 V, high | 5.057 V | 2.54 us | 1030 ns | 2.688 V | 6.0 uA | 188 fF | 1.3e-13 mA |
| ff_cold | ff, -40 C, 1.62 V, low | 4.960 V | 1.80 us | 1031 ns | 2.692 V | 4.6 uA | 167 fF | 1.3e-13 mA |
| ss_hot | ss, 105 C, 1.98 V, high | 4.884 V | 2.88 us | 1032 ns | 2.688 V | 6.4 uA | 184 fF | 1.6e-6 mA |
| ff_hot | ff, 105 C, 1.98 V, low | 4.746 V | 2.20 us | 1032 ns | 2.692 V | 5.6 uA | 164 fF | 1.6e-6 mA |
| ff_rc_high | ff, 27 C, 1.8 V, high | 4.816 V | 2.96 us | 1031 ns | 2.692 V | 5.1 uA | 166 fF | 1.7e-9 mA |
| ss_rc_low | ss, 27 C, 1.8 V, low | 5.068 V | 1.75 us | 1031 ns | 2.688 V | 4.6 uA | 184 fF | 1.7e-9 mA |

Every crossing meets every limit: the peak at most 5.5 V, the hold from 1 to 5 us, the turn-on 0
ns against 15 ns, holding above 2.3 V, the power-up trigger current below 100 uA with its SCR
current below 1.6e-6 mA, the pad capacitance below 250 fF and the latch-up SCR current below 1 mA.
The shortest hold, 1.75 us, comes with the low passives and the slow transistors, whose higher
threshold lets the hold device go at a higher timer voltage.
