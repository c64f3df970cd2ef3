# Recorded runs

The sign-off rows hold Druvane at tt, ss_cold and ff_hot with a 100 pF rail load, a 2 kV discharge
with a 2 ns rise and the discharge-path estimates of `druvane_clamp` at their stated values. The
runs below move each of those conditions, add a second discharge, the crossings of the
specification's ranges and the string's PNPs as whole devices. They sit outside CI. Each is a make
target of `runs/recorded.mk`, and `make recorded` runs them one after another in about 30 minutes
on 3 ngspice runs at a time.

Every figure below comes from the drawn core, as the sign-off simulates it: Magic's extraction
with `rs_int=0` on the diodes, the SCR compact model and the estimated discharge-path resistances
of `druvane_clamp` (each `est_*` at 1 unless a table says otherwise). The split and units forms
of the PNP section run on the core's schematic instead. The figures are those of
`benches/figures.py` as `signoff sim` prints them, and each target prints its tables through
`runs/table.py`, which fails on a run that printed no figures. Logs and run folders are kept in
`build/recorded/`. The tables were taken from one `make recorded` on the circuit and layout as
committed with them.

## Rail load

`make rail-sweep` runs hbm and turn_on at tt, ss_cold and ff_hot with the rail load `crail` from
2 pF to 10 nF.

| rail load | peak, tt | peak, ss_cold | peak, ff_hot | SCR current at the current peak, ss_cold |
|---|---|---|---|---|
| 2 pF | 4.989 V | 5.008 V | 4.896 V | 1042 mA |
| 5 pF | 5.176 V | 5.177 V | 5.071 V | 1042 mA |
| 10 pF | 5.308 V | 5.326 V | 5.197 V | 1042 mA |
| 15 pF | 5.353 V | 5.384 V | 5.237 V | 1042 mA |
| 20 pF | 5.366 V | 5.407 V | 5.250 V | 1042 mA |
| 30 pF | 5.352 V | 5.408 V | 5.225 V | 1042 mA |
| 50 pF | 5.282 V | 5.359 V | 5.133 V | 1041 mA |
| 100 pF | 5.097 V | 5.209 V | 4.908 V | 1041 mA |
| 200 pF | 4.845 V | 4.995 V | 4.622 V | 1040 mA |
| 500 pF | 4.509 V | 4.699 V | 4.297 V | 1029 mA |
| 1 nF | 4.467 V | 4.611 V | 4.268 V | 933 mA |
| 2 nF | 4.415 V | 4.561 V | 4.212 V | 510 mA |
| 5 nF | 4.290 V | 4.444 V | 4.082 V | 0 |
| 10 nF | 4.136 V | 4.297 V | 3.919 V | 0 |

The peak stays at or below 5.5 V at every corner for every load, and is highest at 20 to 30 pF
(5.408 V at ss_cold, 92 mV inside the limit). A small rail charges to a high voltage early and
fires the trigger early, and a large one holds the pad down by itself, so the HBM peak sets no
least rail load down to 2 pF, the smallest run. From 1 nF the rail takes more of the front of
the pulse through d_up, and from 5 nF the SCR has not latched yet at the current's peak.

| rail load | on-time, tt | ss_cold | ff_hot | pad at 1 us, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2 pF to 100 pF | 1031 to 1034 ns | 1030 to 1034 ns | 1032 to 1035 ns | 2.808 V | 3.120 V | 2.418 V |
| 1 nF | 1010 ns | 1005 ns | 1015 ns | 2.808 V | 3.120 V | 2.418 V |
| 2 nF | 986 ns | 975 ns | 997 ns | 2.808 V | 3.120 V | 2.418 V |
| 5 nF | 910 ns | 871 ns | 945 ns | 2.808 V | 3.120 V | 2.418 V |
| 10 nF | 0 | 0 | 7 ns | 4.413 V | 4.437 V | 2.418 V |

The time to below 3.3 V reads 0 ns at every load and corner. Up to 5 nF the clamp fires on the
turn-on step and the hold keeps it on for the whole microsecond. At 10 nF the rail rises over
500 ns behind the step's 50 ohm, and at tt and ss_cold det follows it within a threshold and the
detector does not fire, so the pad sits at 4.4 V under the held 5 V step. At ff_hot it fires
briefly (7 ns of on-time) and the SCR stays latched, so the pad sits at the latched 2.42 V. The
turn-on figure does not show the difference, because the large rail alone holds the pad below
3.3 V for the first 50 ns.

## HBM level

`make level-scan` runs hbm at tt and ss_cold from 250 V to 4 kV, with the charge raised by 3% at
every level as at 2 kV, and with `lhbm` at 1.5 uH and 9 uH. `runs/hbm_rise.sp` measures the rise
of the pad current, 10 to 90% of its peak, at 2 kV: 2.02 ns with 1.5 uH, 8.63 ns with 7.5 uH and
10.09 ns with 9 uH, so 9 uH gives the 10 ns rise. With the slower rise the 2 kV level peaks at
1.24 A instead of 1.33 A.

| level | charged to | 2 ns, tt | 2 ns, ss_cold | 10 ns, tt | 10 ns, ss_cold | SCR current, 2 ns, ss_cold |
|---|---|---|---|---|---|---|
| 250 V | 257.5 V | 3.353 V | 3.598 V | 3.166 V | 3.399 V | 12 mA |
| 500 V | 515 V | 3.768 V | 3.983 V | 3.447 V | 3.649 V | 141 mA |
| 750 V | 772.5 V | 4.066 V | 4.260 V | 3.647 V | 3.832 V | 286 mA |
| 1 kV | 1030 V | 4.313 V | 4.488 V | 3.820 V | 3.992 V | 435 mA |
| 1.5 kV | 1545 V | 4.730 V | 4.874 V | 4.131 V | 4.286 V | 738 mA |
| 2 kV | 2060 V | 5.097 V | 5.209 V | 4.417 V | 4.561 V | 1041 mA |
| 3 kV | 3090 V | 5.725 V | 5.786 V | 4.957 V | 5.083 V | 1652 mA |
| 4 kV | 4120 V | 6.281 V | 6.301 V | 5.476 V | 5.588 V | 2264 mA |

There is no fail window (overview paper, Section III-A). The peak rises steadily with the level at
both rises and both corners, and below 2 kV it stays under the 2 kV figure. At 250 V the SCR
carries 12 mA of the 165 mA pulse at ss_cold and the trigger paths the rest, with the pad at
3.60 V. Above 2 kV, where no row applies, the 2 ns pulse passes 5.5 V at 3 kV (5.79 V at
ss_cold), and the 10 ns pulse passes it only at 4 kV at ss_cold (5.59 V).

## Time step

`make step-check` runs hbm with the tester's breakpoint grid `tgrid` at 5 ps (the bench's value)
and at 2.5 ps, at each corner, and at 20, 10 and 1.25 ps at ss_cold.

| corner | peak, tgrid 5 ps | peak, tgrid 2.5 ps | difference |
|---|---|---|---|
| tt | 5.0970 V | 5.0938 V | 3.2 mV |
| ss_cold | 5.2085 V | 5.2085 V | 0.0 mV |
| ff_hot | 4.9079 V | 4.9069 V | 1.0 mV |

Halving the step moves the peak by less than 10 mV at every corner. At ss_cold the 20, 10 and
1.25 ps grids read 5.2084, 5.2085 and 5.2085 V. The tester sets reltol to 1e-4, without which
the same grids scattered the peak over 30 mV (see the design notes).

## Discharge-path estimates

`make estimate-sweep` runs hbm at ss_cold with each estimate of `druvane_clamp` alone at half and
twice its value (`runs/hbm_estimates.sp`), then with all of them together. The nominal peak is
5.209 V.

| estimate | what it stands for | peak at 0.5 | peak at 2 |
|---|---|---|---|
| est_d1 | d1 spreading, 0.278 ohm | 5.189 V | 5.252 V |
| est_d2 | d2 spreading, 0.083 ohm | 5.202 V | 5.218 V |
| est_up | d_up spreading, 0.667 ohm | 5.164 V | 5.368 V |
| est_dn | d_dn spreading, 1.4 ohm | 5.206 V | 5.209 V |
| est_anode | SCR anode stripe, 0.117 ohm | 5.199 V | 5.224 V |
| est_cathode | SCR cathode stripe, 0.117 ohm | 5.206 V | 5.214 V |
| est_pad | pad metal, 0.05 ohm | 5.187 V | 5.251 V |
| est_vss | VSS metal, 0.05 ohm | 5.207 V | 5.207 V |
| est_n1 | n1 route, 0.034 ohm | 5.206 V | 5.213 V |
| est_route | anode route, 0.035 ohm | 5.206 V | 5.213 V |
| est_pt | p-trigger line, 1.9 ohm | 5.206 V | 5.207 V |
| est_nt | n-trigger line, 1.9 ohm | 5.174 V | 5.295 V |
| est_pw | P-well spreading, 7.8 ohm | 5.347 V | 5.099 V |
| all together | | 5.190 V | 5.597 V |

d_up's spreading estimate now moves the peak most: since d_up went to 5 stripes for the pad
capacitance, its 0.667 ohm sits in the path that charges the rail while the SCR latches, and at
twice its value it lifts the peak by 160 mV. The P-well spreading estimate comes next, the other
way from the rest, because a lower P-well resistance asks for more trigger current before the
SCR latches. With every estimate doubled the peak is 5.60 V, 97 mV above the 5.5 V limit; this
case gates nothing and is listed in `signoff/pending`. The tail stays between 3.21 V and 3.51 V
in every case.

## Vertical PNPs as whole devices

`make pnp-units` runs hbm at tt and ss_cold and holding at 105 C in three forms of the P+/N-well
diodes: the whole kit diodes of the drawn core (`signoff/druvane.toml`), the split of
`signoff/druvane_pnp.toml` on the schematic (PNP units for the drawn P+ area and a sidewall
diode, each junction counted once), and `runs/pnp_units.toml`, also on the schematic, where d1,
d2 and d_up are the kit's `pnp_05v5_W3p40L3p40` units alone (5, 17 and 2 units, one per
11.56 um2 of drawn P+), with no sidewall diode and no well junction.

| form | hbm peak, tt | ss_cold | hold_v at 105 C, tt | ss_cold | ff_hot | pad current at the holding point |
|---|---|---|---|---|---|---|
| whole diodes, extracted | 5.097 V | 5.209 V | 2.723 V | 2.721 V | 2.726 V | 87 to 89 mA |
| split, schematic | 4.989 V | 5.092 V | 2.758 V | 2.755 V | 2.760 V | 97 to 101 mA |
| units alone, schematic | 10.64 V | 10.38 V | no figure | no figure | no figure | |

The SCR's own current at the holding point is 83 to 85 mA in the first two forms, and the PNPs
raise the pad current there by their gain. With the units alone the string carries ampere
currents through the kit PNP's 73 ohm base and past its 0.39 mA high-injection knee, far outside
its fit, so the 10 V peak says more about that fit than about the silicon. The units carry most
of the 0.5 A latching current into the substrate, the SCR lets go when the hold ends, and the
holding bench reports no holding point at any corner. The split form, which the sign-off judges
at every corner, leaves the peak on the spreading estimates and changes the figures little.

## Second discharge

`make second-zap` zaps twice with 2 kV (`runs/hbm_second.sp`), the second zap from the state that
the first leaves, a second later and, as a stress case, 20 us later. A second step on the
tester's source recharges its capacitor, and the tester's breakpoint grid is repeated for it.

| corner | gap | first peak | second peak | difference | rail before the second zap |
|---|---|---|---|---|---|
| ss_cold | 1 s | 5.2084 V | 5.2118 V | +3.4 mV | 0.06 mV |
| tt | 1 s | 5.0972 V | 5.0971 V | -0.02 mV | 0.05 mV |
| ss_cold | 20 us | 5.2085 V | 5.9174 V | +709 mV | 0.91 V |
| tt | 20 us | 5.0970 V | 5.6581 V | +561 mV | 0.73 V |

After a discharge the HBM capacitor keeps about 1.5 V, which holds the floating rail near 0.9 V
through d_up. A second zap from that rail fires the driver late, because det starts at the rail.
The 20 Mohm bleed of `druvane_bleed` empties the rail with a 2 ms time constant, so zaps a second
apart peak alike. Zaps 20 us apart still find the rail charged, and the second passes 5.5 V at
both corners, which is listed in `signoff/pending`.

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
| ss_cold | ss, -40 C, 1.62 V, high | 5.209 V | 2.84 us | 1030 ns | 2.721 V | 7.4 uA | 215 fF | 1.3e-13 mA |
| ff_cold | ff, -40 C, 1.62 V, low | 5.089 V | 2.04 us | 1030 ns | 2.726 V | 5.8 uA | 201 fF | 1.3e-13 mA |
| ss_hot | ss, 105 C, 1.98 V, high | 5.070 V | 3.12 us | 1031 ns | 2.721 V | 7.7 uA | 211 fF | 1.6e-6 mA |
| ff_hot | ff, 105 C, 1.98 V, low | 4.908 V | 2.37 us | 1032 ns | 2.726 V | 7.0 uA | 199 fF | 1.6e-6 mA |
| ff_rc_high | ff, 27 C, 1.8 V, high | 4.954 V | 3.20 us | 1031 ns | 2.725 V | 6.1 uA | 200 fF | 1.7e-9 mA |
| ss_rc_low | ss, 27 C, 1.8 V, low | 5.245 V | 1.99 us | 1031 ns | 2.721 V | 5.7 uA | 212 fF | 1.7e-9 mA |

Every crossing meets every limit: the peak at most 5.5 V, the hold from 1 to 5 us, the turn-on 0
ns against 15 ns, holding above 2.3 V, the power-up trigger current below 100 uA with its SCR
current below 1.6e-6 mA, the pad capacitance below 250 fF and the latch-up SCR current below 1 mA.
The shortest hold, 1.99 us, comes with the low passives and the slow transistors, whose higher
threshold lets the hold device go at a higher timer voltage. The same crossing gives the highest
peak, 5.245 V.
