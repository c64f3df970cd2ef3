# Recorded runs

The sign-off rows hold Druvane at tt, ss_cold and ff_hot with a 100 pF rail load, a 2 kV discharge
with a 2 ns rise and the discharge-path estimates of `druvane_clamp` at their stated values.
Besides PS mode they zap the pad negative with VSS grounded (`hbm_ns`), positive with VDD grounded
(`hbm_pd`) and positive into a chip whose VDD is held at 1.98 V (`hbm_powered`), and every one of
those paths is drawn for the whole 1.33 A of a 2 kV discharge. The runs below move each of those
conditions, add a second discharge, the crossings of the specification's ranges and the string's
PNPs as whole devices. They sit outside CI. Each is a make target of `runs/recorded.mk`, and `make
recorded` runs them one after another in about 14 minutes on 3 ngspice runs at a time.

Every figure below comes from the extracted core, as the sign-off simulates it: Magic's extraction
with `rs_int=0` on the diodes, the SCR compact model and the estimated discharge-path resistances
of `druvane_clamp` (each `est_*` at 1 unless a table says otherwise). The split and units forms of
the PNP section are the only exception and run on the core's schematic. The figures are those of
`benches/figures.py` as `signoff sim` prints them, and each target prints its tables through
`runs/table.py`, which fails on a run that printed no figures and reads a long list of figures from
the run's folder. The rail-load sweep and the level scan run the hbm deck as `hbm_sweep` with
`rail_second=0`, which leaves out the sign-off's second discharge on 5 nF. Logs and run folders are
kept in `build/recorded/`. The tables were taken from one `make recorded` on the circuit and layout
as committed with them.

Every HBM deck prints each discharge path's peak current and I2t, and divides them by what
`layout/druvane_core.tcl` drew of that path (`build/gds/druvane_core.paths`). The tables below hold
these figures to the budgets that the sign-off applies at 2 kV.

| figure | meaning | budget |
|---|---|---|
| peak pad voltage (its magnitude in NS, PD and powered modes) | | at most 5.5 V |
| `device_max_v` | largest gate-source, gate-drain or drain-source voltage of any core device | at most 5.5 V |
| `*_ma_per_um` | peak current per um of the path's stripe edges | at most 10 mA/um |
| `*_rise_k` | adiabatic rise of the path's most loaded metal run over the discharge's I2t, from the corner's temperature | at most 150 K |
| `*_ma_per_cut` | peak current per cut on the path's cut layer with the fewest cuts | at most 10 mA |

## Rail load

`make rail-sweep` runs hbm_sweep and turn_on on the extracted core at tt, ss_cold and ff_hot with
the rail load `crail` from 2 pF to 10 nF. Every figure in this section comes from that target.

| rail load | peak, tt | peak, ss_cold | peak, ff_hot | SCR current at the current peak, ss_cold |
|---|---|---|---|---|
| 2 pF | 5.088 V | 5.003 V | 5.328 V | 1048 mA |
| 5 pF | 5.228 V | 5.181 V | 5.328 V | 1048 mA |
| 10 pF | 5.369 V | 5.340 V | 5.328 V | 1048 mA |
| 15 pF | 5.422 V | 5.403 V | 5.382 V | 1048 mA |
| 20 pF | 5.444 V | 5.427 V | 5.397 V | 1048 mA |
| 30 pF | 5.437 V | 5.430 V | 5.383 V | 1047 mA |
| 50 pF | 5.369 V | 5.383 V | 5.327 V | 1048 mA |
| 100 pF | 5.189 V | 5.229 V | 5.326 V | 1047 mA |
| 200 pF | 5.086 V | 4.996 V | 5.323 V | 1046 mA |
| 500 pF | 5.072 V | 4.876 V | 5.294 V | 1034 mA |
| 1 nF | 5.027 V | 4.850 V | 5.224 V | 894 mA |
| 2 nF | 4.943 V | 4.792 V | 5.101 V | 369 mA |
| 5 nF | 4.747 V | 4.653 V | 4.831 V | 0 |
| 10 nF | 4.512 V | 4.478 V | 4.515 V | 0 |

Every peak is below 5.5 V at every corner for every load. The highest is 5.444 V at tt with 20 pF,
56 mV inside the limit, and ss_cold peaks at 5.430 V with 30 pF. At tt and ss_cold a small rail
charges to a high voltage early and fires the trigger early, and a large one holds the pad down by
itself, so the HBM peak sets no least rail load down to 2 pF, the smallest run. At ff_hot the peak
stays between 5.32 and 5.40 V from 2 pF to 200 pF. From 1 nF the rail takes more of the front of
the pulse through d_up, and at 5 nF and 10 nF the SCR carries no current at the current's peak. The
hold lasts 2.37 to 3.02 us over the whole sweep.

d_up charges the floating rail, so its load grows with `crail`. The table gives the largest of the
three corners for its current, I2t and device voltage, and each corner's metal rise.

| rail load | d_up peak current | d_up I2t (A2 us) | d_up per um and per cut | metal rise, tt | ss_cold | ff_hot | largest device voltage |
|---|---|---|---|---|---|---|---|
| 2 pF | 112 mA | 3.61e-4 | 0.80 | 0.22 K | 0.16 K | 0.31 K | 4.35 V |
| 5 pF | 160 mA | 3.63e-4 | 1.14 | 0.22 K | 0.16 K | 0.31 K | 4.35 V |
| 10 pF | 225 mA | 3.69e-4 | 1.61 | 0.22 K | 0.17 K | 0.31 K | 4.39 V |
| 15 pF | 276 mA | 3.75e-4 | 1.97 | 0.23 K | 0.17 K | 0.32 K | 4.44 V |
| 20 pF | 318 mA | 3.82e-4 | 2.27 | 0.23 K | 0.17 K | 0.33 K | 4.44 V |
| 30 pF | 385 mA | 3.99e-4 | 2.75 | 0.25 K | 0.18 K | 0.34 K | 4.40 V |
| 50 pF | 484 mA | 4.37e-4 | 3.46 | 0.27 K | 0.20 K | 0.37 K | 4.34 V |
| 100 pF | 642 mA | 5.50e-4 | 4.59 | 0.35 K | 0.27 K | 0.47 K | 4.34 V |
| 200 pF | 825 mA | 8.09e-4 | 5.89 | 0.53 K | 0.41 K | 0.69 K | 4.34 V |
| 500 pF | 1076 mA | 1.75e-3 | 7.68 | 1.16 K | 0.90 K | 1.49 K | 4.31 V |
| 1 nF | 1234 mA | 3.48e-3 | 8.81 | 2.33 K | 1.81 K | 2.97 K | 4.24 V |
| 2 nF | 1320 mA | 7.03e-3 | 9.43 | 4.75 K | 3.70 K | 6.02 K | 4.13 V |
| 5 nF | 1334 mA | 1.72e-2 | 9.53 | 11.87 K | 9.31 K | 14.88 K | 3.87 V |
| 10 nF | 1335 mA | 3.28e-2 | 9.54 | 22.95 K | 18.18 K | 28.32 K | 3.56 V |

The per-um figure is in mA/um and the per-cut figure in mA. They are equal because d_up's sparsest
cut layer (via4) holds 140 cuts against 140 um of stripe edge. From 5 nF d_up carries the whole
1.33 A, 9.54 mA/um and 9.54 mA per cut at 10 nF, 0.46 inside each budget. Its metal rises at most
28.3 K (ff_hot, 10 nF), and the largest core device voltage is 4.44 V (ff_hot, 15 and 20 pF), so
every load is within every budget. The largest device voltage comes at ff_hot at every load.

| rail load | on-time, tt | ss_cold | ff_hot | pad at 1 us, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2 pF to 100 pF | 1030.8 to 1034.4 ns | 1030.2 to 1033.9 ns | 1031.6 to 1035.1 ns | 2.832 V | 3.133 V | 2.460 V |
| 200 pF | 1028.5 ns | 1027.5 ns | 1029.5 ns | 2.832 V | 3.133 V | 2.460 V |
| 500 pF | 1021.6 ns | 1019.2 ns | 1023.9 ns | 2.832 V | 3.133 V | 2.460 V |
| 1 nF | 1010.0 ns | 1005.2 ns | 1014.8 ns | 2.832 V | 3.133 V | 2.460 V |
| 2 nF | 986.6 ns | 975.5 ns | 997.2 ns | 2.832 V | 3.133 V | 2.460 V |
| 5 nF | 911.0 ns | 871.8 ns | 945.1 ns | 2.832 V | 3.133 V | 2.460 V |
| 10 nF | 0 | 0 | 6.6 ns | 4.412 V | 4.438 V | 2.460 V |

The time to below 3.3 V reads 0 ns at every load and corner of the sweep. Up to 5 nF the clamp fires
on the turn-on step at tt, ss_cold and ff_hot, the only corners that the sweep runs, and the hold
keeps it on for the whole microsecond. At 10 nF the rail rises over 500 ns behind the step's 50 ohm,
and at tt and ss_cold det follows it within a threshold and the detector does not fire, so the pad
sits at 4.4 V under the held 5 V step. At ff_hot it fires briefly (6.6 ns of on-time) and the SCR
stays latched, so the pad sits at the latched 2.46 V. The turn-on figure does not show the
difference, because the large rail alone holds the pad below 3.3 V for the first 50 ns.

## HBM level

`make level-scan` runs hbm_sweep on the extracted core at tt and ss_cold from 250 V to 4 kV, with
the charge raised by 3% at every level as at 2 kV, and with `lhbm` at 1.5 uH and 9 uH. It runs
hbm_pd and hbm_powered from 1 to 4 kV and hbm_ns from -1 to -4 kV, at tt and ss_cold with the 2 ns
rise. ff_hot, where the metal starts at 105 C and rises furthest, is not scanned. Every figure in
this section comes from that target. `runs/hbm_rise.sp` measures the rise of the pad current, 10 to
90% of its peak, at 2 kV: 2.01 ns with 1.5 uH, 8.63 ns with 7.5 uH and 10.08 ns with 9 uH at tt
(ss_cold within 2 ps), so 9 uH gives the 10 ns rise. With the slower rise the 2 kV level peaks at
1.24 A instead of 1.33 A.

| level | charged to | 2 ns, tt | 2 ns, ss_cold | 10 ns, tt | 10 ns, ss_cold | SCR current, 2 ns, ss_cold |
|---|---|---|---|---|---|---|
| 250 V | 257.5 V | 3.385 V | 3.613 V | 3.241 V | 3.436 V | 12 mA |
| 500 V | 515 V | 3.813 V | 4.005 V | 3.589 V | 3.712 V | 142 mA |
| 750 V | 772.5 V | 4.122 V | 4.283 V | 3.857 V | 3.922 V | 288 mA |
| 1 kV | 1030 V | 4.377 V | 4.513 V | 4.097 V | 4.109 V | 438 mA |
| 1.5 kV | 1545 V | 4.814 V | 4.894 V | 4.542 V | 4.458 V | 741 mA |
| 2 kV | 2060 V | 5.189 V | 5.229 V | 4.965 V | 4.787 V | 1047 mA |
| 3 kV | 3090 V | 5.952 V | 5.808 V | 5.773 V | 5.420 V | 1661 mA |
| 4 kV | 4120 V | 6.794 V | 6.316 V | 6.559 V | 6.034 V | 2276 mA |

There is no fail window (overview paper, Section III-A). The peak rises steadily with the level at
both rises and both corners, and every level up to 2 kV stays below 5.5 V. At 250 V the SCR carries
12 mA of the 165 mA pulse at ss_cold with the pad at 3.61 V, and the rest charges the rail through
d_up and feeds the trigger paths. Above 2 kV, where no row applies, the 2 ns pulse passes 5.5 V at
3 kV at both corners (5.95 V at tt). The 10 ns pulse passes it at 3 kV at tt (5.77 V) and stays
below it at ss_cold (5.42 V) until 4 kV (6.03 V).

The PS-mode path figures at the 2 ns rise follow. Junction and cut figures are the larger of tt and
ss_cold, and the metal rise is given at each corner.

| level | d1 per um | d1 per cut | d1 rise, tt | d1 rise, ss_cold | d2 rise, tt | d2 rise, ss_cold | d_up per um | largest device voltage |
|---|---|---|---|---|---|---|---|---|
| 250 V | 0.99 mA/um | 1.14 mA | 1.1 K | 0.8 K | 0.7 K | 0.6 K | 1.04 mA/um | 2.51 V |
| 500 V | 1.95 mA/um | 2.23 mA | 4.8 K | 3.7 K | 3.3 K | 2.6 K | 1.78 mA/um | 2.86 V |
| 750 V | 2.95 mA/um | 3.37 mA | 11.3 K | 8.8 K | 7.8 K | 6.1 K | 2.38 mA/um | 3.11 V |
| 1 kV | 3.97 mA/um | 4.54 mA | 20.8 K | 16.4 K | 14.4 K | 11.3 K | 2.90 mA/um | 3.31 V |
| 1.5 kV | 6.01 mA/um | 6.87 mA | 50.0 K | 39.6 K | 34.1 K | 27.0 K | 3.80 mA/um | 3.66 V |
| 2 kV | 8.05 mA/um | 9.20 mA | 95.8 K | 76.1 K | 64.0 K | 50.8 K | 4.59 mA/um | 3.99 V |
| 3 kV | 12.13 mA/um | 13.86 mA | 263.5 K | 208.6 K | 165.7 K | 131.7 K | 5.97 mA/um | 4.72 V |
| 4 kV | 16.21 mA/um | 18.52 mA | 630.2 K | 492.6 K | 358.6 K | 282.5 K | 7.20 mA/um | 5.47 V |

Up to 2 kV every path is within its budgets at both corners. d1 is the closest, with 8.05 mA/um,
9.20 mA per cut and 95.8 K at 2 kV. At 3 kV d1 exceeds all three budgets and d2's metal exceeds 150
K at tt, so PS mode is not robust at 3 kV or 4 kV whatever its peak voltage. With the 10 ns rise
d1's junction and cut figures are about 7% lower from 500 V up, its metal rise is the same within
0.1 K and the device voltages are lower (5.26 V at 4 kV and tt), so the slower rise moves no level
across a budget. d_up carries only the rail's share here, under 1 K of rise at 4 kV. The largest
core device voltage stays below 5.5 V at every level, and 5.47 V at 4 kV and tt is the closest.

In PD mode (hbm_pd) d_up carries the discharge into the grounded VDD.

| level | peak, tt | peak, ss_cold | d_up peak current | d_up per um and per cut | metal rise, tt | metal rise, ss_cold | device voltage, tt | device voltage, ss_cold |
|---|---|---|---|---|---|---|---|---|
| 1 kV | 1.496 V | 1.504 V | 668 mA | 4.77 | 24.9 K | 19.6 K | 0.155 V | 0.050 V |
| 2 kV | 1.967 V | 1.861 V | 1336 mA | 9.54 | 112.6 K | 88.7 K | 0.470 V | 0.085 V |
| 3 kV | 2.427 V | 2.209 V | 2004 mA | 14.31 | 313.9 K | 245.1 K | 0.814 V | 0.269 V |
| 4 kV | 2.883 V | 2.555 V | 2672 mA | 19.09 | 780.1 K | 598.4 K | 1.164 V | 0.517 V |

On the powered chip (hbm_powered) d_up carries the discharge into VDD at 1.98 V.

| level | peak, tt | peak, ss_cold | d_up peak current | d_up per um and per cut | metal rise, tt | metal rise, ss_cold | device voltage, tt | device voltage, ss_cold |
|---|---|---|---|---|---|---|---|---|
| 1 kV | 3.807 V | 3.816 V | 666 mA | 4.76 | 24.8 K | 19.6 K | 2.44 V | 2.31 V |
| 2 kV | 4.611 V | 4.506 V | 1334 mA | 9.53 | 112.3 K | 88.5 K | 3.12 V | 2.65 V |
| 3 kV | 5.404 V | 5.188 V | 2002 mA | 14.30 | 313.2 K | 244.7 K | 3.81 V | 3.24 V |
| 4 kV | 6.192 V | 5.866 V | 2670 mA | 19.07 | 778.0 K | 597.2 K | 4.50 V | 3.84 V |

In NS mode (hbm_ns, the pad zapped negative) d_dn carries the discharge from VSS.

| level | peak magnitude, tt | ss_cold | d_dn peak current | d_dn per um | d_dn per cut | metal rise, tt | metal rise, ss_cold | device voltage, tt | device voltage, ss_cold |
|---|---|---|---|---|---|---|---|---|---|
| -1 kV | 1.433 V | 1.363 V | 668 mA | 4.86 mA/um | 4.77 mA | 25.1 K | 19.8 K | 0.012 V | 0.012 V |
| -2 kV | 1.909 V | 1.725 V | 1337 mA | 9.72 mA/um | 9.55 mA | 113.5 K | 89.4 K | 0.015 V | 0.015 V |
| -3 kV | 2.376 V | 2.079 V | 2006 mA | 14.58 mA/um | 14.33 mA | 317.1 K | 247.5 K | 0.018 V | 0.018 V |
| -4 kV | 2.837 V | 2.429 V | 2675 mA | 19.44 mA/um | 19.11 mA | 790.2 K | 606.1 K | 0.021 V | 0.020 V |

The path currents are the larger of tt and ss_cold, and the per-um and per-cut figures of d_up are
in mA/um and mA. In each of these modes a single diode carries the whole discharge. At 2 kV every
path is within its budgets, with d_up at 9.54 mA/um and per cut and 112.6 K (PD, tt) and d_dn at
9.72 mA/um, 9.55 mA per cut and 113.5 K (tt). At 3 kV every path exceeds all three budgets, so
these modes are not robust above 2 kV. The PD and NS peaks stay far below 5.5 V at every level (at
most 2.88 V). The powered chip stays below 5.5 V up to 3 kV (5.40 V at tt) and passes it at 4 kV
(6.19 V at tt, 5.87 V at ss_cold). Every core device voltage in these modes is below 5.5 V, at most
4.50 V on the powered chip at 4 kV.

## Time step

`make step-check` runs hbm on the extracted core with the tester's breakpoint grid `tgrid` at 5 ps
(the bench's value) and at 2.5 ps at each corner, and at 20, 10 and 1.25 ps at ss_cold. Every
figure in this section comes from that target.

| corner | peak, tgrid 5 ps | peak, tgrid 2.5 ps | difference |
|---|---|---|---|
| tt | 5.1889 V | 5.1844 V | 4.6 mV |
| ss_cold | 5.2288 V | 5.2306 V | 1.9 mV |
| ff_hot | 5.3261 V | 5.3261 V | 0.0 mV |

Halving the step moves the peak by less than 5 mV at every corner. At ss_cold the 20, 10 and 1.25
ps grids read 5.2297, 5.2283 and 5.2284 V, within 1 mV of the 5 ps figure. The tester sets reltol
to 1e-4, without which the same grids scattered the peak over 30 mV (see the design notes).

## Discharge-path estimates

`make estimate-sweep` runs hbm on the extracted core at ss_cold with each estimate of
`druvane_clamp` alone at half and twice its value (`runs/hbm_estimates.sp`), then with all of them
together. Every figure in this section comes from that target. The nominal peak is 5.229 V. The
path estimates scale each diode's silicon spreading together with its drawn metal, whose values are
given at 30 C.

| estimate | what it stands for | peak at 0.5 | peak at 2 |
|---|---|---|---|
| est_d1 | d1 spreading and metal, 0.417 + 0.097 ohm | 5.193 V | 5.356 V |
| est_d2 | d2 spreading and metal, 0.083 + 0.162 ohm | 5.207 V | 5.268 V |
| est_up | d_up spreading and metal, 0.473 + 0.084 ohm | 5.218 V | 5.290 V |
| est_dn | d_dn spreading and metal, 0.481 + 0.086 ohm | 5.230 V | 5.225 V |
| est_anode | SCR anode stripe, 0.117 ohm | 5.220 V | 5.244 V |
| est_cathode | SCR cathode stripe, 0.117 ohm | 5.228 V | 5.235 V |
| est_pad | pad route, 0.11 ohm | 5.186 V | 5.314 V |
| est_vss | VSS metal, 0.046 ohm | 5.229 V | 5.228 V |
| est_n1 | n1 route, 0.035 ohm | 5.226 V | 5.235 V |
| est_route | anode route, 0.031 ohm | 5.226 V | 5.234 V |
| est_pt | p-trigger line, 1.9 ohm | 5.228 V | 5.228 V |
| est_nt | n-trigger line, 1.9 ohm | 5.190 V | 5.328 V |
| est_pw | P-well spreading, 7.8 ohm | 5.389 V | 5.115 V |
| all together | | 5.205 V | 6.060 V |

Every single estimate at half or twice its value keeps the peak below 5.5 V. Of the doubled
estimates d1's moves the peak most, by 127 mV to 5.356 V, because d1 carries nearly the whole
discharge in PS mode through its 0.51 ohm. The n-trigger line and the pad route come next (99 and
85 mV). The P-well spreading estimate moves the peak most of all and the other way from the rest,
because a lower P-well resistance asks for more trigger current before the SCR latches, and at half
its value it lifts the peak by 160 mV. With every estimate doubled the peak is 6.060 V, 0.56 V
above the 5.5 V limit and well above the sum of the single changes (about 0.32 V). This case gates
nothing and is listed in `signoff/pending`. The tail stays between 3.24 V and 3.57 V in every case.

## Vertical PNPs as whole devices

`make pnp-units` runs hbm at tt and ss_cold and holding at 105 C in three forms of the P+/N-well
diodes. The whole kit diodes run on the extracted core (`signoff/druvane.toml`). The split of
`signoff/druvane_pnp.toml` runs on the schematic, with PNP units for the drawn P+ area and a
sidewall diode, each junction counted once. `runs/pnp_units.toml` also runs on the schematic, with
d1, d2 and d_up as the kit's `pnp_05v5_W3p40L3p40` units alone and no sidewall diode and no well
junction, one unit for each 11.56 um2 of drawn P+ to the nearest whole unit (3, 17 and 3). Every
figure in this section comes from that target.

| form | hbm peak, tt | ss_cold | hold_v at 105 C, tt | ss_cold | ff_hot | pad current at the holding point |
|---|---|---|---|---|---|---|
| whole diodes, extracted | 5.189 V | 5.229 V | 2.826 V | 2.832 V | 2.820 V | 88 to 90 mA |
| split, schematic | 5.086 V | 5.123 V | 2.864 V | 2.869 V | 2.858 V | 97 to 101 mA |
| units alone, schematic | 12.02 V | 10.54 V | no figure | no figure | no figure | |

The SCR's own current at the holding point is 84 to 86 mA in the first two forms, and the PNPs
raise the pad current there by their gain. With the units alone the string carries ampere currents
through the kit PNP's 73 ohm base and past its 0.39 mA high-injection knee, far outside its fit, so
the 10.5 to 12.0 V peak says more about that fit than about the silicon. It passes 5.5 V at both
corners. The units carry most of the latching current into the substrate, the SCR is not conducting
when the holding bench's ramp starts, and the bench reports no holding point at any corner. The
split form, which the sign-off judges at every corner, leaves the peak on the spreading estimates
and lowers it by about 0.1 V.

## Second discharge

`make second-zap` zaps the extracted core twice with 2 kV (`runs/hbm_second.sp`), the second zap
from the state that the first leaves, a second later and, as a stress case, 20 us later. A second
step on the tester's source recharges its capacitor, and the tester's breakpoint grid is repeated
for it. Every figure in this section comes from that target.

| corner | gap | first peak | second peak | difference | rail before the second zap |
|---|---|---|---|---|---|
| ss_cold | 1 s | 5.2290 V | 5.2340 V | +5.0 mV | 0.07 mV |
| tt | 1 s | 5.1889 V | 5.1861 V | -2.8 mV | 0.05 mV |
| ss_cold | 20 us | 5.2273 V | 5.8796 V | +652 mV | 0.91 V |
| tt | 20 us | 5.1890 V | 5.7149 V | +526 mV | 0.73 V |

After a discharge the HBM capacitor keeps about 1.5 V, which holds the floating rail at 0.7 to 0.9
V through d_up. A second zap from that rail fires the driver late, because det starts at the rail.
The 20 Mohm bleed of `druvane_bleed` empties the rail with a 2 ms time constant, so zaps a second
apart peak alike and below 5.5 V. Zaps 20 us apart still find the rail charged, and the second
passes 5.5 V at both corners (5.88 V at ss_cold, 5.71 V at tt). This case is listed in
`signoff/pending`.

## Crossings

`make crossings` runs the shortest bench of each block on the extracted core once at the crossings
of the specification's supply and temperature ranges and with the passives set against the
transistors, with no mismatch (`runs/crossings.toml`). The PS-mode benches (hbm, turn_on, holding)
and hbm_ns leave VDD floating and hbm_pd grounds it, so only process and temperature change them.
hbm_powered holds VDD at 1.98 V at every crossing, and the holding bench runs at 105 C at every
crossing. Every deck keeps its 100 pF rail load at every crossing (on VSS in hbm_pd; hbm_powered
has 1 nF of decoupling), so no crossing ran the turn-on step on a larger rail. Every figure in this
section comes from that target.

| block | bench and figure |
|---|---|
| detector and driver | turn_on (fires), power_up (stays quiet) |
| hold | hbm, hold_us |
| trigger devices | latchup, holding at 105 C |
| string and rails | pad_cap, hbm, hbm_ns, hbm_pd, hbm_powered |

| crossing | process, temperature, supply, passives | PS peak | NS peak | PD peak | powered peak | largest device voltage | SCR current at the current peak | hold_us |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, -40 C, 1.62 V, high | 5.229 V | 1.725 V | 1.861 V | 4.506 V | 3.95 V | 1047 mA | 2.90 us |
| ff_cold | ff, -40 C, 1.62 V, low | 5.050 V | 1.653 V | 1.791 V | 4.436 V | 3.80 V | 1044 mA | 2.07 us |
| ss_hot | ss, 105 C, 1.98 V, high | 5.589 V | 2.233 V | 2.224 V | 4.866 V | 4.54 V | 1124 mA | 3.13 us |
| ff_hot | ff, 105 C, 1.98 V, low | 5.326 V | 2.116 V | 2.107 V | 4.750 V | 4.34 V | 1117 mA | 2.39 us |
| ff_rc_high | ff, 27 C, 1.8 V, high | 5.182 V | 1.953 V | 2.010 V | 4.654 V | 4.01 V | 1091 mA | 3.22 us |
| ss_rc_low | ss, 27 C, 1.8 V, low | 5.293 V | 1.861 V | 1.919 V | 4.563 V | 4.11 V | 1092 mA | 2.09 us |

| crossing | on-time | pad at 1 us | hold_v | power-up trigger | power-up SCR | pad cap | latch-up SCR |
|---|---|---|---|---|---|---|---|
| ss_cold | 1030.2 ns | 3.133 V | 2.832 V | 7.3 uA | 1.3e-13 mA | 247 fF | 1.3e-13 mA |
| ff_cold | 1030.3 ns | 3.113 V | 2.820 V | 5.8 uA | 1.3e-13 mA | 226 fF | 1.3e-13 mA |
| ss_hot | 1031.5 ns | 2.481 V | 2.832 V | 7.6 uA | 1.6e-6 mA | 246 fF | 1.6e-6 mA |
| ff_hot | 1031.6 ns | 2.460 V | 2.820 V | 6.8 uA | 1.6e-6 mA | 226 fF | 1.6e-6 mA |
| ff_rc_high | 1031.1 ns | 2.828 V | 2.838 V | 6.0 uA | 1.7e-9 mA | 226 fF | 1.7e-9 mA |
| ss_rc_low | 1030.5 ns | 2.835 V | 2.815 V | 5.7 uA | 1.7e-9 mA | 246 fF | 1.7e-9 mA |

One crossing misses a limit. At ss_hot, which no sign-off corner covers, the PS peak is 5.589 V, 89
mV above 5.5 V. The hot crossings peak 0.28 V (ff) and 0.36 V (ss) above the cold ones of the same
process, and the slow, hot crossing is the one that passes the limit. This case gates nothing and
is listed in `signoff/pending`. Every other figure meets its limit at every crossing. The NS, PD
and powered peaks are at most 4.87 V, the SCR carries at least 1044 mA against 100 mA, the hold
lasts 2.07 to 3.22 us against 1 to 5 us, and the turn-on reads 0 ns against 15 ns. The holding
voltage is at least 2.815 V against 2.3 V, the power-up trigger current stays below 100 uA with its
SCR current below 1 mA, and the latch-up SCR current is below 1 mA. The pad capacitance is at most
247.4 fF (ss_cold) against 250 fF. The largest core device voltage is 4.54 V (ss_hot, PS mode),
which `runs/crossings.toml` prints but does not judge, against the 5.5 V of the sign-off's device
rows. The shortest hold, 2.07 us, comes with the fast transistors at -40 C and the low passives.
