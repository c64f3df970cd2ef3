# Druvane datasheet

Druvane protects a 1.8 V SerDes pad against discharges in three of the four zap modes: positive
to VSS (PS), negative to VSS (NS) and positive to VDD (PD), and against a discharge into a
powered chip. A double-triggered SCR, 600 um wide, carries a PS discharge in series with two
P+/N-well diodes. An RC detector between VDD and VSS fires a three-stage driver on a fast rail
edge. The driver turns on a 240 um PMOS that pushes current into the SCR's P-well and a 600 um
NMOS that pulls current out of its N-well. A hold keeps the detector's output low for 2.4 to
2.9 us after a firing, and a 96 um NMOS ties the P-well to VSS whenever the trigger is off. In
PS mode VDD floats, and the pad charges it through the pad-to-VDD diode d_up, while a 20 Mohm
bleed empties the rail between discharges. NS mode is carried by the N+/P-well diode d_dn from
VSS to the pad, and PD mode and the powered chip by d_up. Every one of these paths is sized for
the whole 1.33 A of a 2 kV discharge. ND mode (negative to VDD) has no path yet: its rail clamp
is listed in `signoff/pending`.

```
           +------------------ d_up (P+/N-well) ------------------ vdd
           |                                                        |
  pad -----+---- d1 ---- n1 ---- d2 ---- anode                r_det (res_high_po)
           |                              |                        |
           +--- d_dn (N+/P-well) -- vss   |  SCR model      det ---+--- c_det (cap_mim_m3_1) --- vss
                                          |  a  nt  pt  k          |        ^
                                          +--+   |   |   +-- vss   |        | hold: det low for about
                                                 |   |             |        | 2.5 us after ngate rises
                                                 |   |        inv1 -> inv2 -> inv3
                                                 |   |               pgate    ngate
                             m_sink (nfet) ------+   +------ m_source (pfet) from vdd, gate pgate
                             gate ngate              +------ m_tie (nfet) to vss, gate pgate
```

The main figures come from the drawn core: Magic's extraction of `layout/druvane_core.tcl`,
with the SCR compact model and the estimated discharge-path resistances of `druvane_clamp`. The
column with the PNPs comes from the core's schematic, without wiring capacitance, with the
vertical PNP under each P+/N-well diode split in. Rows marked model come from the real-number
model (`models/druvane_clamp_model.sv`), whose parameters are taken from the schematic blocks and
from the clamp on the drawn core at the same corner. The tables are written by `make results`
from the values of `signoff run` on `signoff/druvane.toml` (tt, ss_cold and ff_hot),
`signoff/druvane_pnp.toml` (with the PNPs) and `signoff/druvane_core.toml` (area and wiring).

## Pins

| pin | description |
|---|---|
| pad | protected pad |
| vdd | I/O supply, 1.62 to 1.98 V, floating in PS mode |
| vss | ground; the SCR cathode and the substrate |

The core (`druvane_core`) is drawn as one cell of 685.4 x 54.2 um, long and low so that it runs
beside the 600 um SCR. The SCR faces its north edge. Each diode's pad side rises to its own met5
plate over the diode, which the pad route on met5 reaches from above, and the clamp joins the
three to the pad through each path's estimate. Positions are the label's, in um from the core's
lower-left corner.

| port | layer | label at (um) | description |
|---|---|---|---|
| pad_string | met5 | 3.4, 1.3 | plate over d1, 22.7 um wide |
| pad_up | met5 | 36.8, 30.0 | plate over d_up |
| pad_dn | met5 | 37.2, 4.2 | plate over d_dn |
| n1 | met2 | 1.6, 17.8 | between d1 and d2 |
| anode | met3 | 16.8, 52.1 | north edge, to the SCR's anode |
| pt | met2 | 100, 51.8 | north edge, to the SCR's P-well tap |
| nt | met2 | 169.6, 51.8 | north edge, to the SCR's N-well tap |
| vdd | met5 | 684.8, 18.0 | east edge of the vdd bus, which runs from d_up's riser east along the core |
| vss | met5 | 684.8, 6.0 | east edge of the vss bus, which runs from d_dn's riser east along the core |

d_up's and d_dn's currents leave the core on the vdd and vss met5 buses just east of the diodes,
so the chip's supply grid must strap the buses there.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| capacitance on VDD | at least 100 pF and at most 5 nF |
| time between discharges | at least 10 ms, so the bleed empties the rail |
| HBM level, every path within its robustness budget | 2 kV |
| pad route from the bond pad to the core | met5, at most 80 um long and at least 20 um wide |

Up to 5 nF on VDD the detector fires under the turn-on step (0 to 5 V through 50 ohm, 10 ns rise)
at tt, ss_cold and ff_hot, the corners of the rail-load sweep below. At 5 nF on the fast, cold
crossing (ff, -40 C, low resistance and capacitance) it does not fire, and under a held step the
pad rises above 3.3 V. Behind the 50 ohm the 5 nF rail is at 1.19 V at 100 ns; with low
res_high_po and MIM the detector's time constant is at its shortest, and at -40 C inv1 needs the
most lag, so det lags the rail by at most 0.96 V and the driver never flips. The pad follows the
rail through d_up, passes 3.3 V about 217 ns after the step starts and is at 4.16 V and rising at
400 ns. The turn-on row still holds there (0 ns), because the rail alone keeps the pad below 3.3 V
for the first 50 ns. A 10 ns rise taken 10-90 % does not fire either. At that crossing 1 to 4 nF
fire, and 5 nF fires at tt at -40 C and at the hot crossings. These figures come from turn_on
runs on the extracted core with the clamp's estimates, outside the recorded targets: no make
target repeats them, and `make crossings` runs 100 pF only.

Every PS-mode row is signed off with 100 pF on VDD, the least rail load that the chip must
provide. The recorded rail-load sweep (`make rail-sweep`, extracted core, plot under Discharge)
shows margin below it: the HBM peak stays at or below 5.5 V from 2 pF, the smallest load run, to
10 nF, highest at 5.44 V with 20 pF at tt. From 5 nF d_up carries the whole 1.33 A into the rail,
within its junction, metal and cut budgets. At 10 nF the rail rises so slowly behind the turn-on
step's 50 ohm that the detector does not fire at tt and ss_cold, and the pad sits at 4.4 V under a
held 5 V step.

## Results

Sign-off simulates one extraction of the core, Magic's nominal style, at every corner, so a
corner's cap = "high" reaches the kit's devices but not the extracted wiring. The core is also
extracted in Magic's high-capacitance style, ngspice(hrhc), and `signoff/druvane_hrhc.toml`
simulates the pad capacitance on that netlist at ss_cold (row pad capacitance, high-capacitance
extraction). The robustness rows name the mode that loads each path most. Their figures divide
by what the layout script drew, from its tally (`build/gds/druvane_core.paths`).

<!-- results: generated by make results (doc/results.py) from the sign-off's values; edit the generator, not this table -->
| row | limit | tt | ss_cold | ff_hot | with the PNPs, worst | netlist |
|---|---|---|---|---|---|---|
| peak pad voltage, 2 kV HBM | at most 5.5 V | 5.19 | 5.23 | 5.33 | 5.31 | extracted |
| turn-on, pad below 3.3 V | at most 15 ns | 0 | 0 | 0 | 0 | extracted |
| holding voltage at 105 C | at least 2.3 V | 2.83 | 2.83 | 2.82 | 2.86 | extracted |
| trigger current, 0.5 V supply step | at most 100 uA |  | 9.12 | 8.98 | 7.54 | extracted |
| SCR current, 0.5 V supply step | at most 1 mA |  | 1.35e-13 | 1.59e-06 | 1.58e-06 | extracted |
| trigger current, 1 us power-up | at most 100 uA |  | 8.63 | 6.9 | 7.24 | extracted |
| SCR current, 1 us power-up | at most 1 mA |  | 1.33e-13 | 1.57e-06 | 1.57e-06 | extracted |
| trigger current, 1 GHz pad data | at most 100 uA |  | 6.25 | 39.1 | 29.7 | extracted |
| SCR current, 1 GHz pad data | at most 1 mA |  | 2.06e-09 | 0.121 | 0.0633 | extracted |
| pad capacitance at 0.9 V, 1 GHz | at most 250 fF | 236 | 247 | 226 | 249 | extracted |
| quiescent current, 27 C | at most 200 nA | 107 |  |  | 107 | extracted |
| SCR latched under HBM, tt | at least 100 mA | 1090 |  |  | 1014 | extracted |
| SCR latched under HBM | at least 100 mA | 1090 | 1047 | 1117 | 947 | extracted |
| real-number model against transistors | at most 15 % | 0.566 | 0.559 | 2.39 | 2.36 | model |
| peak pad voltage, 1 ns rise (stretch) | at most 6 V | 5.78 | 5.75 | 5.74 | 5.66 | extracted |
| turn-on within 8 ns (stretch) | at most 8 ns | 0 | 0 | 0 | 0 | extracted |
| SCR current after a latch-up kick | at most 1 mA |  | 1.57e-06 | 1.57e-06 | 1.57e-06 | extracted |
| hold time, fast corner | at least 1 us |  |  | 2.39 | 2.22 | extracted |
| hold time, slow corner | at most 5 us |  | 2.9 |  | 2.49 | extracted |
| idle current of the hold at 1.98 V | at most 20 nA | 0.0111 | 0.00594 | 0.764 | 0.764 | schematic |
| ramps where the model's trigger state or flag disagrees | at most 0 ramps | 0 | 0 | 0 | 0 | model |
| peak pad voltage, 2 kV HBM, model | at most 5.5 V | 5.22 | 5.26 | 5.2 | 5.18 | model |
| peak pad voltage magnitude, NS mode | at most 5.5 V | 1.91 | 1.72 | 2.12 |  | extracted |
| peak pad voltage, PD mode | at most 5.5 V | 1.97 | 1.86 | 2.11 |  | extracted |
| peak pad voltage, powered chip | at most 5.5 V | 4.61 | 4.51 | 4.75 |  | extracted |
| largest core device voltage, PS mode | at most 5.5 V | 3.99 | 3.95 | 4.34 |  | extracted |
| largest core device voltage, 1 ns rise | at most 5.5 V | 4.51 | 4.42 | 4.56 |  | extracted |
| largest core device voltage, NS mode | at most 5.5 V | 0.0149 | 0.0151 | 0.0145 |  | extracted |
| largest core device voltage, PD mode | at most 5.5 V | 0.47 | 0.0853 | 1.06 |  | extracted |
| largest core device voltage, powered chip | at most 5.5 V | 3.12 | 2.65 | 3.74 |  | extracted |
| d1 current per um of junction, PS mode | at most 10 mA/um | 8.02 | 8.05 | 7.97 |  | extracted |
| d1 metal rise, PS mode | at most 150 K | 95.8 | 76.1 | 118 |  | extracted |
| d1 current per cut, PS mode | at most 10 mA | 9.16 | 9.2 | 9.11 |  | extracted |
| d2 current per um of junction, PS mode | at most 10 mA/um | 1.6 | 1.61 | 1.59 |  | extracted |
| d2 metal rise, PS mode | at most 150 K | 64 | 50.8 | 79.1 |  | extracted |
| d2 current per cut, PS mode | at most 10 mA | 1.19 | 1.19 | 1.18 |  | extracted |
| d_up current per um of junction, PD mode | at most 10 mA/um | 9.54 | 9.54 | 9.53 |  | extracted |
| d_up metal rise, PD mode | at most 150 K | 113 | 88.7 | 140 |  | extracted |
| d_up current per cut, PD mode | at most 10 mA | 9.54 | 9.54 | 9.53 |  | extracted |
| d_up current per um of junction, powered chip | at most 10 mA/um | 9.52 | 9.53 | 9.52 |  | extracted |
| d_up metal rise, powered chip | at most 150 K | 112 | 88.5 | 140 |  | extracted |
| d_up current per cut, powered chip | at most 10 mA | 9.52 | 9.53 | 9.52 |  | extracted |
| d_up current per um of junction, PS mode on 5 nF | at most 10 mA/um | 9.53 | 9.53 | 9.53 |  | extracted |
| d_up metal rise, PS mode on 5 nF | at most 150 K | 11.9 | 9.31 | 14.9 |  | extracted |
| d_up current per cut, PS mode on 5 nF | at most 10 mA | 9.53 | 9.53 | 9.53 |  | extracted |
| d_dn current per um of junction, NS mode | at most 10 mA/um | 9.71 | 9.72 | 9.71 |  | extracted |
| d_dn metal rise, NS mode | at most 150 K | 114 | 89.4 | 142 |  | extracted |
| d_dn current per cut, NS mode | at most 10 mA | 9.55 | 9.55 | 9.55 |  | extracted |
| pad capacitance at 0.9 V, 1 GHz, high-capacitance extraction | at most 250 fF |  | 262 |  |  | extracted, high capacitance |
| core area, drawn | no limit | 37273 um2 | 37273 um2 | 37273 um2 |  | drawn layout |
| core wiring capacitance | no limit | 1984 fF | 1984 fF | 1984 fF |  | extracted |
<!-- results: end -->

## Normal operation

With VDD powered, det sits at VDD, so the source gate is high and the sink gate low, and both
trigger devices are off while the tie holds the P-well at VSS. The string floats and the SCR is
off. A 500 mV supply step with 2 ns edges, a 1 us power-up ramp and 1 GHz pad data with 50 ps
edges leave the trigger current and the SCR current below their limits in every one of 40
mismatch samples at ss_cold and ff_hot. Trigger current counts only current into the P-well tap
and out of the N-well tap, averaged over 10 ns, because the tie's current out of the P-well tap
is a shunt. The idle hold draws at most 20 nA at 1.98 V (row hold_idle).

A fast power-up (0 to 1.98 V in 50 ns) fires the clamp. The trigger then draws about 10 to 14 mA
from the supply into the P-well for the hold's time and lets go, and the SCR does not latch,
because the pad's 1.98 V lies below the holding voltage. The real-number model asserts its
false-trigger flag on the same ramp and stays quiet on the 1 us one, as the transistors do
(row model_states). The bleed draws 90 nA at 1.8 V, most of
the quiescent current.

## Discharge

The HBM bench charges 100 pF and discharges it through 1.5 kohm and 1.5 uH, a 2 ns rise, with the
charge set so that 1.33 A peaks in the pad. The rail and the trigger paths carry the pad for the
first nanosecond, the SCR latches near 1 ns, and the pad then follows the latched clamp's I-V.
The hold keeps the trigger on until the HBM capacitor is spent, so the clamp never lets go with
charge left on the source. Late in the discharge the SCR itself drops out at tens of mA, and the
rest flows through the string into the N-well tap and the held sink.

<!-- discharge: generated by make results (doc/results.py) from the sign-off's values; edit the generator, not this table -->
| bench | figure | tt | ss_cold | ff_hot | tt with the PNPs | ss_cold with the PNPs | ff_hot with the PNPs |
|---|---|---|---|---|---|---|---|
| hbm | peak_pad_v (V) | 5.19 | 5.23 | 5.33 | 5.09 | 5.12 | 5.31 |
| hbm | scr_ma (mA) | 1090 | 1047 | 1117 | 1014 | 947 | 1071 |
| hbm | release_ma (mA) | 85 | 124 | 52.3 | 119 | 198 | 59.2 |
| hbm | tail_peak_v (V) | 2.99 | 3.37 | 2.47 | 3.04 | 3.43 | 2.51 |
| hbm | hold_us (us) | 2.7 | 2.9 | 2.39 | 2.41 | 2.49 | 2.22 |
| hbm_fast | peak_pad_v (V) | 5.78 | 5.75 | 5.74 | 5.66 | 5.64 | 5.65 |
| turn_on | below_3v3_ns (ns) | 0 | 0 | 0 | 0 | 0 | 0 |
| turn_on | on_time_ns (ns) | 1031 | 1030 | 1032 | 1030 | 1029 | 1032 |
| turn_on | pad_1us_v (V) | 2.83 | 3.13 | 2.46 | 2.77 | 2.93 | 2.45 |
| holding | hold_v (V) | 2.83 | 2.83 | 2.82 | 2.86 | 2.87 | 2.86 |
| holding | hold_ma (mA) | 89.2 | 88.4 | 90 | 99 | 97.5 | 101 |
| holding | hold_scr_ma (mA) | 85 | 84.2 | 85.9 | 84.9 | 84.1 | 85.7 |
| holding | hold_trigger_ua (uA) | 0.0494 | 0.046 | 0.0584 | 0.0414 | 0.0397 | 0.0486 |
<!-- discharge: end -->

In the turn-on step the trigger fires while the pad is still rising, so the pad never passes
3.3 V, and the hold keeps the trigger on for the whole 1 us that the step is held (on_time_ns
reaches the record's end). pad_1us_v is the sustained on-voltage with the trigger still on. Under
a source that stays at 5 V beyond the hold, the clamp lets go once the hold ends, because a clamp
with the tie on needs about 90 mA to stay latched. The clamp is sized for discharges, not for a
sustained overvoltage.

The holding voltage is taken with the clamp latched at 0.5 A, the hold let go and the tie on,
and the trigger current at the holding point is printed beside it (hold_trigger_ua). A 20 mA,
10 ns kick into the P-well with the pad and VDD at 1.98 V leaves no SCR current behind at 105 C.

![HBM discharge at tt](plots/hbm_tt.png)

![Turn-on step at tt](plots/turn_on_tt.png)

![HBM peak against the rail load](plots/rail_sweep.png)

## Zap modes

Every HBM deck uses the same tester: 100 pF discharged through 1.5 kohm and 1.5 uH (0.7 uH for
the 1 ns rise), charged so that 1.33 A peaks in the pad. The floating supply carries 100 pF,
and the powered chip holds VDD at 1.98 V through 0.5 ohm with 1 nF. Each deck prints the pad's
peak, each path's peak current and I2t, and the largest gate-source, gate-drain and drain-source
voltage of any MOS in the core, which the g5v0d10v5 devices' 5.5 V rating bounds. The table
gives the peak and that voltage at tt, ss_cold and ff_hot (`signoff run signoff/druvane.toml`,
extracted core).

<!-- modes: generated by make results (doc/results.py) from the sign-off's values; edit the generator, not this table -->
| bench | mode | peak pad voltage, tt, ss_cold, ff_hot (V) | largest core device voltage, tt, ss_cold, ff_hot (V) |
|---|---|---|---|
| hbm | PS, vdd floating on 100 pF | 5.19 / 5.23 / 5.33 | 3.99 / 3.95 / 4.34 |
| hbm_fast | PS, 1 ns rise | 5.78 / 5.75 / 5.74 | 4.51 / 4.42 / 4.56 |
| hbm_ns | NS, vdd floating on 100 pF | 1.91 / 1.72 / 2.12 | 0.0149 / 0.0151 / 0.0145 |
| hbm_pd | PD, vss floating on 100 pF | 1.97 / 1.86 / 2.11 | 0.47 / 0.0853 / 1.06 |
| hbm_powered | PS on a powered chip, 1.98 V | 4.61 / 4.51 / 4.75 | 3.12 / 2.65 / 3.74 |
<!-- modes: end -->

In NS mode d_dn conducts forward from VSS and the pad sits about 1.7 to 2.1 V below it. In PD
mode and on the powered chip d_up conducts into VDD, and on the powered chip VDD itself rises
through the supply's 0.5 ohm. The detector does not fire on the powered chip, so the SCR takes
no part there.

## Robustness

Every path is held to three budgets at 2 kV, each in the mode that loads it most:

| item | budget | how it is figured |
|---|---|---|
| junction | at most 10 mA per um | peak current over the stripes' long edges that face a tap, ends left out |
| metal run | at most 150 K of adiabatic rise | I2t of the run's share of the current, its drawn cross-section, the kit's sheet resistance and temperature coefficients (generic metal models, referred to 30 C), layer thickness from the Magic technology file, 2.43 J/(cm3 K) for aluminium, starting from the corner's temperature |
| via and contact | at most 10 mA per cut | peak current over the fewest cuts of any cut layer in the path's series, on either side of the junction |

The junction and cut figures are the design's budget. No published pulsed rating of SKY130's
junctions and cuts was read here, so neither is cited yet (`signoff/pending`). The metal's rise
is adiabatic, each stacked layer heating on its own, and ignores the heat that the oxide takes
during the discharge, so it errs high. The SCR is a compact model and not drawn, so only its
current and I2t are printed.

The table gives each path at its worst corner, and the HBM level at which its junction reaches
the budget and half of it, scaled from 2 kV by the peak current (`signoff run
signoff/druvane.toml`, extracted core).

<!-- paths: generated by make results (doc/results.py) from the sign-off's values; edit the generator, not this table -->
| path | bench | peak current (mA) | I2t (A2 us) | junction (mA/um) | metal rise (K) | per cut (mA) | HBM level at 10 mA/um (kV) | at 5 mA/um (kV) |
|---|---|---|---|---|---|---|---|---|
| d1 | hbm | 1288 | 0.129 | 8.05 | 118 | 9.2 | 2.48 | 1.24 |
| d2 | hbm | 1288 | 0.129 | 1.61 | 79.1 | 1.19 | 12.4 | 6.21 |
| d_up, PD | hbm_pd | 1336 | 0.141 | 9.54 | 140 | 9.54 | 2.1 | 1.05 |
| d_up, powered chip | hbm_powered | 1334 | 0.141 | 9.53 | 140 | 9.53 | 2.1 | 1.05 |
| d_up, PS on 5 nF | hbm | 1334 | 0.0172 | 9.53 | 14.9 | 9.53 | 2.1 | 1.05 |
| d_dn, NS | hbm_ns | 1337 | 0.141 | 9.72 | 142 | 9.55 | 2.06 | 1.03 |
<!-- paths: end -->

The junction figures sit close to the budget by design: every extra um of stripe adds about
0.45 fF (d_up, d1) or 0.3 fF (d_dn) to the pad, which sits 2.6 fF under its 250 fF limit at
ss_cold. Above 2 kV the recorded level scan (`make level-scan`) prints each level's figures
and claims nothing beyond them.

The discharge path's resistance is estimated beside each instance of `druvane_clamp`, because
the extraction is capacitance only. Each diode carries its silicon's spreading, 70 ohm um over
its drawn perimeter, with the carriers' mobility law (tc1 5.0e-3, tc2 8.3e-6 about 27 C), and
its drawn metal from the layout's tally as the kit's met3 model, which follows the corner's
sheet resistance and the metal's temperature coefficient. At 30 C the drawn metal is 0.067 ohm
on d1, 0.163 ohm on d2, 0.054 ohm on d_up and 0.053 ohm on d_dn (set at 0.056 ohm, from its
first and longer stripes), and the li across each tap's
gap adds about 0.03 ohm on d1, d_up and d_dn. The pad route is 80 um of met5, 20 um wide:
0.11 ohm, and 17.9 fF at nominal and 21.5 fF at high capacitance, from the same route.

## Real-number model

`models/druvane_clamp_model.sv` models the macro in real numbers for the chip's power-up and I/O
simulations. It maps the current into the pad to the pad voltage through the clamp's states,
fires on a fast rail edge, holds, latches and lets go as the transistors do, charges a floating
rail through d_up, and reports the trigger state and a false-trigger flag. It compiles with
Icarus Verilog (`iverilog -g2012`) without warnings. `make model` runs its bench at tt, which
leaves the corner's parameters as one `` `define DRUVANE_PARAMETERS `` line in
`druvane_clamp_parameters.svh` in its run folder, ready to pass to the module's parameter list.

| port | direction | type | unit | description |
|---|---|---|---|---|
| rst_n | input | logic | | asynchronous reset, low active: clamp off, det at the rail, hold released, a floating rail at 0 V |
| pad_i | input | real | A | Norton current that the pad's network drives into the pad |
| pad_g | input | real | S | Norton conductance of that network, 0 for a current source |
| pad_v | output | real | V | pad voltage |
| vdd_powered | input | logic | | asserted while a supply holds VDD |
| vdd_in | input | real | V | the supply's voltage while vdd_powered is asserted |
| vdd_v | output | real | V | rail voltage: vdd_in when powered, otherwise the model's own rail on C_RAIL and C_VDD |
| vdd_i | output | real | A | current that the macro draws from VDD, negative while d_up feeds the rail |
| scr_i | output | real | A | current of the SCR path (string and SCR) |
| state | output | logic [1:0] | | 0 off, 1 triggered, 2 latched, 3 released |
| trigger | output | logic | | trigger state: the driver has fired and the rail gives at least 100 uA of trigger current |
| false_trigger | output | logic | | asserted with VDD powered while trigger is asserted or scr_i exceeds 1 mA |

Two parameters belong to the user. C_RAIL is the rail load on VDD while it floats (100 pF, the
least rail load of the operating conditions), and T_STEP is the longest step that the model takes
while its inputs are quiet (1 ns). The model steps at every change of an input, so the pad's
network sets the resolution; the hbm bench steps 5 ps over the first 50 ns.

The detector's output det follows the rail with the time constant TAU_DET, and the driver fires
while det lags the rail by more than V_LAG. A firing starts the hold's kick, which charges the
timer to the rail for T_KICK; the timer then decays with TAU_HOLD, and det is held at VSS while
the timer stays above V_RELEASE. While fired, the source drives K_TRIG (vdd - VT_TRIG)^2 into
the P-well, which drains a floating rail, and trigger is asserted once the rail reaches
V_TRIG_ON. d_up conducts (v_pad - vdd - VT_UP) / R_UP above its knee, of which F_RAIL charges
the rail, and d_dn conducts (-v_pad - VT_DN) / R_DN. The latched clamp follows the larger of
(v - V_ON) / R_ON and I_HOLD + (v - V_HOLD) / R_HOLD, so it meets the holding point below the
on-line's knee. The pad node carries C_PAD and is settled at each step, backward Euler.

| state | clamp current | leaves |
|---|---|---|
| off | d_up and d_dn only | to triggered when the driver fires |
| triggered | the SCR path takes the share Q / Q_ON of what reaches the clamp, at most its latched I-V, where Q is the trigger charge delivered since firing | to latched when Q reaches Q_ON; to off if the trigger lets go first |
| latched | latched I-V | to released when the trigger lets go |
| released | latched I-V, trigger off | to off when scr_i falls below I_HOLD; to latched on a new firing |

The turn-on is charge-controlled: the SCR takes over the discharge once the trigger has
delivered enough charge, which it does faster from a higher rail. Q_ON is fitted over 100 ns
pulses with a 1 ns rise at five levels from 0.5 to 1.7 A, on the part of each pulse where the
SCR path's share of the clamp current first rises from 0.1 to 0.9. Fitted level by level it
runs from 15 pC at the lowest level to 25 pC at the highest (drawn core, tt). Pulses with a
10 ns rise let the rail and the trigger settle before the SCR takes over, and gave 13.9 pC
against 20.7 pC; in one Icarus run with that Q_ON and the tt bench's other parameters, the
model's hbm peak was 4.73 V against the transistors' 5.10 V.

The model bench (`benches/model/run.py`, bench model) takes every parameter at each corner from
its own runs. The detector, driver, trigger devices, hold and bleed are simulated as their
schematic blocks, with the rail at 1.98 V unless the table says otherwise. The rest is taken from
`druvane_clamp` on the drawn core: the diodes from a DC sweep with the rail held at 0 V, the
latched I-V and Q_ON from the pulses, the holding point from the holding bench, and the
capacitances from an AC run. The bench then runs the model in Icarus on the 2 kV HBM network and
the transistor hbm deck at the same corner, and prints hbm_error_pct for the row
model_agreement. It drives both with a firing supply ramp (0 to 1.98 V in 50 ns) and a quiet one
(1 us), with the pad following the supply through 50 ohm, and counts the ramps on which the
trigger state or the flag is asserted in one and not the other (row model_states). A reset bench
fails on any unknown output after reset, and so does the ramp bench at every step.

<!-- model: generated by make results (doc/results.py) from the sign-off's values; edit the generator, not this table -->
| parameter | unit | meaning | taken from | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| TAU_DET | ns | detector time constant | schematic, detector, loaded by the driver | 173 | 202 | 146 |
| V_LAG | V | lag of det behind the rail that fires the driver | schematic, driver, det swept at 1.98 V | 0.977 | 1.04 | 0.879 |
| K_TRIG | mA/V2 | source current k (rail - VT_TRIG)^2 once fired | schematic, driver and trigger, rail swept | 5.66 | 6.95 | 4.72 |
| VT_TRIG | V | threshold of that square law | schematic, driver and trigger, rail swept | 0.702 | 0.897 | 0.5 |
| V_TRIG_ON | V | rail at which the fired source reaches 100 uA | schematic, driver and trigger, rail swept | 1 | 1.16 | 0.829 |
| T_KICK | ns | kick that charges the hold's timer to the rail | schematic, hold, 1.98 V rail edge | 178 | 220 | 151 |
| TAU_HOLD | us | timer decay | schematic, hold, 1.98 V and 3.3 V rail edges | 1.7 | 2.1 | 1.34 |
| V_RELEASE | V | timer level at which the hold lets det go | schematic, hold, 1.98 V and 3.3 V rail edges | 0.793 | 0.922 | 0.65 |
| R_BLEED | Mohm | rail bleed | schematic, bleed at 1.98 V | 19.9 | 21.3 | 18.4 |
| VT_UP | V | d_up knee, pad to rail | extracted, clamp, rail at 0 V, 0.2 to 1.33 A | 1.01 | 1.14 | 0.849 |
| R_UP | ohm | d_up slope | extracted, clamp, rail at 0 V, 0.2 to 1.33 A | 0.72 | 0.547 | 0.949 |
| F_RAIL |  | share of d_up's current that reaches the rail | extracted, clamp, rail at 0 V, 0.2 to 1.33 A | 1 | 1 | 1 |
| VT_DN | V | d_dn knee, vss to pad | extracted, clamp, -0.2 to -1.33 A | 0.942 | 0.991 | 0.842 |
| R_DN | ohm | d_dn slope | extracted, clamp, -0.2 to -1.33 A | 0.728 | 0.552 | 0.959 |
| V_ON | V | latched I-V intercept, trigger on | extracted, clamp, 100 ns pulses from 0.5 A, 70 to 90 ns | 3.25 | 3.45 | 2.99 |
| R_ON | ohm | latched I-V slope, trigger on | extracted, clamp, 100 ns pulses from 0.5 A, 70 to 90 ns | 1.37 | 1.07 | 1.75 |
| Q_ON | pC | trigger charge at which the SCR takes the whole current | extracted, clamp, the same pulses' first 20 ns | 22.2 | 21.8 | 23.1 |
| V_HOLD | V | holding voltage, trigger off, at the corner's temperature | extracted, clamp, holding bench | 3.24 | 3.53 | 2.82 |
| I_HOLD | mA | holding current, trigger off, at the corner's temperature | extracted, clamp, holding bench | 133 | 181 | 90 |
| R_HOLD | ohm | I-V slope from the holding point to twice its current | extracted, clamp, holding bench | 2.37 | 1.57 | 3.66 |
| C_PAD | fF | pad capacitance at 0.9 V, 1 GHz | extracted, clamp, vdd powered | 236 | 247 | 226 |
| C_VDD | pF | the macro's own rail capacitance | extracted, clamp, 1 MHz | 2.19 | 2.27 | 2.12 |
| model_peak_pad_v | V | model's hbm peak | model in Icarus | 5.22 | 5.26 | 5.2 |
| transistor_peak_pad_v | V | transistors' hbm peak | extracted, hbm deck, same corner | 5.19 | 5.23 | 5.33 |
| hbm_error_pct | % | difference against the transistors | model, model_agreement row | 0.566 | 0.559 | 2.39 |
| firing_trigger_model_us | us | model's trigger state on the 50 ns ramp | model in Icarus | 1.85 | 1.95 | 1.76 |
| firing_trigger_transistors_us | us | transistors' trigger state on the 50 ns ramp | extracted, ramp deck, same corner | 2.14 | 2.23 | 2.08 |
<!-- model: end -->

The model holds no mismatch and no leakage but the bleed's. Its latched I-V is two straight
lines, so it carries no current below V_HOLD - I_HOLD R_HOLD (about 2.9 V at tt), where the
transistors' string and held sink still conduct; late in an HBM discharge its pad therefore
stays up to 0.8 V above the transistors' (HBM plot above), which the peak does not see. On the
firing ramp its trigger state ends 0.27 to 0.32 us before the transistors' (the firing_trigger
figures above).

![TLP I-V of the latched clamp at tt](plots/tlp_tt.png)

## Layout

From west to east the core holds the diodes, the trigger devices (source, tie and sink, each in
its own ring, with an N-well ring on VDD between the PMOS and the NMOS), the detector, hold and
driver, and the bleed as one serpentine of 470 poly bars. d1 lies at the south-west corner with
d2 above it, and d_dn and d_up east of them. d1, d_up and d_dn are drawn stripe by stripe: every
0.5 um stripe lies between two taps, and the taps' metal keeps 0.8 um from the stripe's stack.
Each stripe takes the pad from above through two zones of stacked cuts (via1 to via3) into a
met4 and met5 plate that holds at least 140 via4, and each tap carries the far side on a finger
of met1 and met2, with met3 added beyond the last zone, into a bus. d_up's and d_dn's buses rise
to met5 through a riser of at least 140 via4 and join the vdd and vss buses, which run east
along the core. d2 is the kit's generated comb, with met3 on its anode fingers. Pad metal keeps clear of
every VSS and VDD bus and ring, except where d_up's and d_dn's plates cross their own tap
fingers (about 65 um2 of VDD metal under pad_up and 61 um2 of VSS metal under pad_dn), which a
plate big enough for 140 via4 cannot avoid. The trigger row
lies along the SCR edge, so pt and nt leave straight north. The GDS is drawn by `make gds` with
the kit's device generators, checked by `signoff run signoff/druvane_core.toml` (DRC in KLayout
and Magic, LVS, and the core's own row on its firing current) and extracted twice by `make
build`, in Magic's nominal style for sign-off and in its high-capacitance style for the
pad_cap_hrhc row. Density and antenna rules are not run. The layout script also writes the
paths' tally beside the GDS, a line for each junction, cut array, metal run and stack of squares
that it draws, which the robustness rows read. `make layout-plot` draws the two pictures below
from the GDS.

![The drawn core](plots/layout.png)

![Diodes, trigger devices and control block](plots/layout_active.png)

## Limitations

The discharge-path resistances are estimates, stated beside each instance in `druvane_clamp` and
swept at half and twice their value in the recorded runs (`make estimate-sweep`, extracted core).
With all of them doubled, the drawn metal among them, the peak is 6.06 V at ss_cold, above the
5.5 V limit, and the largest alone are the P-well spreading at half (5.39 V) and d1's estimate at
twice (5.36 V). That case gates nothing and is listed in `signoff/pending`. So is the slow, hot
crossing of the specification's ranges (ss process, 105 C, 1.98 V, high resistance and
capacitance), where the 2 kV peak reaches 5.59 V (`make crossings`): the estimates follow the
silicon's and the metal's temperature coefficients, and the slow process fires late. A second
discharge within a few ms of the first finds the rail still charged and fires late: 20 us after
the first it peaks at 5.88 V at ss_cold (`make second-zap`), also listed.

The SCR compact model's own test (`make model-test`) runs it at the overview paper's geometry
and at the clamp's. Five of its checks miss and are listed in `signoff/pending`: at the paper's
geometry the holding voltage is 1.32 V at 27 C against 1.35 to 1.65 V and rises with
temperature, and 1.33 A in 2 ns latches it by avalanche, above the 5 V that the check allows; at
the clamp's geometry the untriggered ramp latches at 7.2 to 8.7 V against 10 V or more, the
operating point of an SCR held at 2 V lands on a conducting solution at -40 C and 105 C, and the
switching ramp ends below the holding current at -40 C and 27 C.

The paths meet their robustness budgets at 2 kV with little margin, because the pad
capacitance leaves none: the locked pad_cap row reads 247.4 fF at ss_cold against 250 fF, and on
the high-capacitance extraction the pad reads 261.7 fF, which is listed in `signoff/pending`
after three recorded attempts. The 2 kV peak at ss_cold is 5.23 V, 30 mV above the 5.2 V that
the design aimed at, and the hot corner's is now the highest, 5.33 V at ff_hot, because the
estimates follow the silicon's and the metal's temperature coefficients. The junction and cut budgets are not yet backed by a cited source.

ND mode (negative to VDD, VSS floating) has no path: VSS follows the pad down through d_dn, and
the core sees the whole discharge. The rail clamp that carries it is listed in
`signoff/pending` and is not built.

The vertical PNPs under the P+/N-well diodes are missing from the kit's diode models, so they are
judged in their own configuration, on the core's schematic, whose column the results table
gives. That schematic has no wiring, so its pad carries the drawn core's pad-net wiring as
stated capacitors taken from the high-capacitance extraction (`cells/pnp`). The plots are made by `make plots` (`doc/plots/plot.py`)
from the runs named in their titles.
