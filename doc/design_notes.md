# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic with the SCR model and the estimates of `druvane_clamp`, at the corner named, run with
`signoff sim` unless stated.

## Kit diodes stall ngspice at small currents

The quiescent and pad capacitance benches stopped with "timestep too small" at the pad, and the
HBM run stalled for minutes once the SCR current fell towards its holding current. A DC sweep of
one `diode_pd2nw_05v5` showed its current in steps of 15 uA (2^-16 A). The kit's subcircuit adds
a series resistance `rs_int` so small that the diode current is the difference of two nearly
equal node voltages divided by it, which leaves the current quantized and its derivative useless
to Newton. Every kit diode is instantiated with `rs_int=0`, and the spreading resistance of each
diode is estimated separately in `druvane_clamp`.

## Floating string nodes drift

Before the quantized diode current was found, n1 and the SCR anode grew from femtovolts to 1.2 V
in alternating steps over about 1 us with the pad held low. The string wells had no path to
ground but their diodes. Each string well now carries its N-well to substrate junction, taken
from the kit's vertical PNP with emitter and base tied. Once `rs_int=0` removed the drift, the
wells were left to the drawn core: Magic's extraction carries their area capacitance to the
substrate but not the junction's forward conduction, which only a well pulled below VSS would
need. The PNP configuration keeps them as the units' base to collector junctions.

## Transistor bin with a negative Pclm

`nfet_g5v0d10v5` with w=20 and nf=4 picked the 15 to 20 um bin, whose Pclm is negative at that
edge, and ngspice stopped in parameter checking. Finger widths are kept at 6 um, clear of bin
edges.

## Overshoot of 12 V before the SCR latches

With the SCR at the model's default geometry (anode to cathode 2.2 um) and trigger devices of 120
and 80 um, the pad reached 12 V 2 ns into the HBM pulse at tt. The SCR needed about 2 ns to latch
after the trigger fired, and the 100 pF rail took the pulse until then. The anode and cathode are
now 1.0 um apart, near the minimum for 5 V diffusion, which shortens both transit times by about
five.

## The HBM tail and the holding voltage pulled against each other

The first circuit chose the SCR's well ties 90 um from its emitters, so that it held down to about
1 mA and released with little charge left on the HBM capacitor. That left the holding voltage at
1.93 V at 105 C against 2.3 V, after three attempts (tie distance, a detector that fires again,
and the far ties). With the string's vertical PNPs the same clamp released at 32 mA at the pad
and left the pad at 8.7 V. Both were open. The hold and the P-well tie (`druvane_hold`, m_tie in
`druvane_trigger`) resolve the conflict: the trigger stays on for 2.2 to 2.6 us after a firing,
so the clamp carries the discharge to its end whatever its holding current, and once the trigger
is off m_tie holds the P-well near VSS, so the clamp needs about 88 mA to stay latched and holds
at 2.69 V at 105 C.

## Resized clamp peaked at 6.42 V at ss_cold

With the SCR at 450 um, its stripes estimated on the facing edge and its P-well as a 10.4 ohm
spreading estimate, the first run with the hold peaked at 6.42 V at 1.09 ns. At 0.6 ns the rail
was at 2.0 V but ngate only at 0.43 V. On a rail rising from zero, pgate rides up with the rail
through the source's gate capacitance (240 um of pfet gate to its own well), so inv3's pfet sees
little drive, and the sink starts late. Two changes cut the peak:

1. A bypass pfet on ngate, gated by det, which lifts ngate as soon as the rail passes a threshold
   above det. 96, 192 and 384 um gave 5.80, 5.71 and 5.10 V (the last with the larger sink).
2. The sink at 480 um. With an ideal driver (ngate equal to the rail) the 240 um sink still
   peaked at 5.31 V and the 480 um one at 4.83 V, so the sink, not the driver alone, set the
   floor. The n-trigger works through the SCR's PNP, whose gain (about 60 at this spacing)
   makes it the faster path into the P-well.

That brought the 450 um clamp to 5.14 V at ss_cold. These runs used the model build described
below under "Conditional in the SCR model" and the default tolerance (see "Peak read low at the
default tolerance"), so their figures are a few tens of mV off the final ones. The clamp was
later widened (see "Doubled estimates passed the limit").

## Doubled estimates passed the limit

With every discharge-path estimate doubled together, the 450 um clamp peaked at 5.77 V at
ss_cold (limit 5.5 V), although no estimate alone moved the peak by more than 0.2 V. Doubled,
the peak is no longer the overshoot but the latched clamp at the current's peak, where the
stripes, the string's spreading and the metal add about 1.1 V. A 720 um sink cut the nominal
peak to 5.01 V but left the doubled one at 5.76 V. Two changes worked: the pad and VSS bus
metal at twice the width (0.05 ohm each, doubled 5.52 V), and the SCR at 600 um, whose stripes
carry 0.117 ohm each (doubled 5.31 V). The wider SCR's P-well spreading estimate falls from 10.4
to 7.8 ohm, which asks for more trigger current, so the sink went to 600 um and the bypass pfet
to 480 um. The nominal peak is then 5.06 V, the doubled one 5.31 V and the pad capacitance
188 fF at ss_cold.

## Hold charged through an n-channel follower

The first hold charged its timer through an nfet whose gate was its kick (then 20 ns), so the timer
reached about a threshold below the rail. In the HBM the rail is at 3 to 4 V at the firing and
the hold lasted 1.3 to 2 us, but the turn-on step fires with the rail near 1.9 V, and at ss_cold
the timer started below the hold device's threshold. The trigger stopped after about 300 ns, the
untriggered clamp let go of the 5 V source, and the pad sat at 5.0 V at 1 us. The timer is now
charged to the rail by a pfet whose gate is the inverted kick. Its drain junction keeps the timer
within a diode drop above a falling rail, which the hold tolerates. The turn-on step now keeps
the trigger on for 1.03 us at ss_cold and ff_hot.

## Hold not set on a large rail

The rail-load sweep ran the turn-on step with 2 pF to 10 nF on VDD. From 2 nF at tt and ff_hot
and 5 nF at ss_cold, the trigger stopped within 100 to 800 ns and the pad rose to 3.9 to 5.0 V by
1 us. Behind the step's 50 ohm a large rail rises over 100 ns or more, so ngate rises as slowly,
and the hold's 20 ns differentiator turned that edge into less than a volt, below its inverter's
threshold. The differentiator is now 200 ns (0.5 pF and 400 kohm). The trigger then stays on for
the whole step up to 5 nF at tt, ss_cold and ff_hot, the corners that the sweep ran, with the HBM
peak 3 mV higher at ss_cold and the hold 0.2 us shorter. At 10 nF the rail rises over 500 ns and
det follows it within a threshold at tt and ss_cold, so the detector does not fire at all. The
same happens at 5 nF on the fast, cold crossing, which the sweep did not run. The datasheet's
Operating conditions state both.

## Power-up ramp fired the sink

After the bypass pfet was added, the 1 us power-up ramp gave 105 uA of trigger current in one
mismatch sample at ff_hot (limit 100 uA). With the rail near 1 V and det 0.24 V behind it, inv1's
1/4 um pull-down could not hold fire low against the skewed pfet, so pgate sat at 0.3 V and both
the bypass and inv3 lifted ngate to 0.6 V, enough for the 480 um sink. inv1's nfet is now 4/1 um,
and the worst sample is 7.4 uA. The HBM peak did not move.

## Sidewall diode with no area

The first split of the vertical PNP configuration gave each sidewall diode area=0. Every run
stopped with "timestep too small" on that diode, because the kit's level 3 diode scales its
high-injection knee (ik) by area. The PNP units now take the whole 11.56 um2 emitters that fit in
the drawn P+, and the diode takes the area and perimeter left over.

## Conditional in the SCR model

The P-well spreading estimate entered the model as an instance parameter rpw, first written as a
conditional expression. With that build, the model test's holding deck read 0.48 V at the paper's
geometry, where rpw is zero and the well-sheet branch should have reproduced the earlier figures
exactly, and the clamp's pad-data bench gave 0.16 uA of SCR current where the final build gives
0.24 mA. Written as an if and else, the model reproduces the earlier figures at the paper's
geometry to the last digit. Every figure in the documents comes from the if and else build.

## Peak read low at the default tolerance

The hbm deck first resolved the peak with breakpoints every 5 ps over the first 40 ns, at the
default reltol of 1e-3. Halving the grid moved the ss_cold peak by 12 mV, and at tt and ff_hot
grids from 10 ps to 0.6 ps scattered the peak over 30 mV with no trend. With reltol 1e-4 the
same grids agree within 2 mV at ss_cold, 9 mV at tt and 1.5 mV at ff_hot, and the peak reads
20 to 70 mV higher than before. The tester include now sets reltol 1e-4 with its 2.5 ps grid,
and every HBM deck inherits both.

## Second zap found the rail charged

After a discharge the HBM capacitor keeps about 1.5 V, which holds the floating rail near 0.9 V
at ss_cold through d_up. A second 2 kV zap from that state peaked 0.56 V above the first
(5.69 V), because det starts at the rail, so the driver fires only once the rail has risen a
threshold above its old level. A 20 Mohm bleed on VDD (`druvane_bleed`) empties the 100 pF rail
in about 10 ms at 90 nA of quiescent current at 1.8 V. With the zaps a second apart the second
peak is now within 10 mV of the first at ss_cold. Zaps closer than a few ms still see the rise.

## Start-up kick from the model's limited charges

The SCR model's own test held an instance at 2 V from its operating point and found up to 22 mA
in the first 20 ps step, although the operating point was at the pA level. The model limits its
junction voltages with pnjlim, and ngspice hands an OSDI model its initial limiting values at
the first transient step, so depletion charges computed from the limited voltages stored a false
starting state. A model without any limiting had no kick but lost the holding bench's release
to "timestep too small". The depletion charges now take the unlimited junction voltages while
the currents keep the limiting, and every bench's figures are unchanged.

## Holding bench fired the hold at the release

In the vertical PNP configuration at ff_hot, 105 C, the holding bench read its holding point with
7.1 mA of trigger current, so hold_v failed. At the clamp's release the solver stepped 17 ns at
once, and the step landed with ngate high, the hold set and the trigger on. The hold is set by
any rise of ngate fast enough to kick its differentiator, so a step that jumps across the
release can set it. With the bench's largest step cut from 20 ns to 2 ns the release passes
cleanly at every corner in both configurations, ngate stays below 30 mV, and the run takes about
5 s.

## Sign-off refused the VDD-floating benches

`signoff run` refused hbm, turn_on and holding because their decks never use `{vdd}`, and the
locked rows had no reason. The locked rows now carry one, and the stand-in runs were removed.

## Bench slips

`>` inside an ngspice control block is output redirection, so the quiescent bench's comparison
broke and left its figure undefined. It uses `gt` and `le`. An AC result is a scalar, which
cannot be indexed. signoff inlines only the file that a deck includes, so every deck includes
`druvane_core.spice` as well as `druvane_clamp.spice`.

## Timer capacitor above the generator's limit

The hold's 31 x 31 um timer capacitor is larger than the 30 um side that the kit's
`cap_mim_m3_1` generator draws. It is drawn as two 22 x 22 um units, the detector's own unit,
so the timer tracks the detector's capacitance. The timer grows from 1.95 to 1.97 pF, and the
hold at ss_cold from 2.54 to 2.57 us (schematic, hbm).

## Extracted diodes lost rs_int=0

Magic writes each diode stripe without `rs_int`, so the kit's default came back into the
extracted core (72 stripes), and the pad capacitance deck's operating point failed at ss_cold:
gmin and source stepping both failed, and the transient operating point ran for over 5 minutes.
The same deck converged in 1.4 s once the stripes carried `rs_int=0`. The clamp is therefore
signed off on Magic's netlist with `rs_int=0` added to every junction diode
(`layout/junction_rs.py`, through the configuration's `extracted` key), as on the schematic.
The core's own configuration, whose bench holds the string's nets at fixed voltages, runs on
Magic's netlist as written.

## Poly resistor bars each add a head

The control block draws its resistors as 87 bars of 16.67 um. The kit's `res_high_po` model puts
a head resistance of about 0.68 kohm at one end of every device, so the drawn detector, kick and
timer resistors extract about 4% above their schematic values. The hold at ss_cold lengthened
from 2.57 to 2.82 us on the extracted core (hbm), well inside the 5 us row.

## Full DRC style dropped the resistor implant

A GDS written after loading Magic's `drc(full)` style lost the resistor implant (86/20), so the
high-resistance poly extracted as `res_generic_po` and LVS failed. The build script never loads
that style, and DRC runs in sign-off on the written GDS.

## Diode straps doubled the pad capacitance

The first drawn core gave 394 fF of pad capacitance at ss_cold against 188 fF on the schematic
(pad_cap, extracted). Each diode's two terminals were strapped on metal that overlapped, and
the extraction put 151 fF from pad_string to n1 beside d1, 76 fF from pad_up to VDD beside
d_up and 28 fF from pad_dn to VSS beside d_dn, all straight on the pad. Interdigitated combs,
with the stripes' fingers collected at one end and the well taps' at the other, halved the
coupling, but the generator's own local interconnect and metal 1 already give d1 about 33 fF,
and the pad capacitance stayed at 320 fF. d1 then went from 20 to 12 stripes (perimeter 252 um)
and d_up from 10 to 5 (105 um), and d_dn's strap was redrawn so that pad_dn crosses no VSS or
VDD metal. The pad capacitance is 215 fF and the HBM peak 5.21 V at ss_cold on the extracted
core. On the schematic the two cuts moved the peak by 70 mV and the pad capacitance by 51 fF,
because d_up feeds the rail and d1's spreading estimate grows to 0.278 ohm. The combs now carry
up to about 160 mA per um of metal 1 width at the finger roots during the 1.33 A pulse, which
the datasheet's limitations state.

## Model turn-on fitted on slow pulses

The real-number model's SCR takes a share of the clamp current that grows with the trigger
charge delivered since firing, Q / Q_ON. The first fit took Q_ON from 100 ns pulses with a
10 ns rise and every sample of the first 20 ns whose share lay between 0.1 and 0.9. On the
drawn core that gave 19.2 pC and an hbm peak within 0.3% at tt, but 30.6 pC and 13.4% in the
PNP configuration, because d_up's vertical PNP keeps part of the current after the latch, and the
samples after it pulled the fit. Fitted on the rising share alone, the same pulses gave 13.9 pC
and a peak 7% low on the drawn core: a 10 ns edge lets the rail and the trigger settle before the
SCR takes over, so it needs less charge than a 2 ns discharge. The pulses now rise in 1 ns, and
the fit stops where the share first reaches 0.9 (or its largest value). Q_ON is then 20.4 to
20.7 pC at the three corners, and the model's hbm peak is within 2% of the transistors on the
drawn core and in the PNP configuration at tt (model bench, `signoff sim`).

## Real-number model too slow at a fixed step

The first model settled the pad by 60 bisections at a fixed 10 ps step, and the 3 us hbm run
took 4.5 minutes in Icarus. The model now steps whenever an input changes and at least every
T_STEP (1 ns), settles the pad by Newton steps inside a bisection bracket, and the hbm bench
takes 5 ps steps only over the first 50 ns, with the tester's inductor current updated exactly
over each step so that the coarse steps of the tail stay stable. The run takes 2.5 s and the peak
moved by 8 mV.

## Paths sized for 1.33 A took the pad to 294 fF

The first redraw of the diode paths for the whole discharge (d1 12 stripes, d_up 8 stripes of
10 um, d_dn 8 stripes of 9.4 um, each pad side stacked to its own met5 plate over 140 via4)
met every junction, metal and cut figure, but the pad capacitance on the nominal extraction was
294 fF at ss_cold against 250 fF. The pad-net wiring was 139 fF at high capacitance, against the
75 fF that the plan had allowed. The li over each stripe costs about 1.3 fF a stripe, and a plate
that holds 134 via4 is about 350 um2, which together make most of it. Five layouts of the pad
stacks (one or two columns, narrower stacks, a met1 shield, a wider tap gap, two zones a stripe)
moved the wiring between 139 and 151 fF. The diodes were then cut to what the junction budget
needs and no more: d1 to 8 stripes (160 um of long edges, 8.1 mA/um), d_up to 8 stripes of
8.75 um (140 um, 9.5 mA/um) and d_dn to 8 stripes of 8.6 um (137.6 um, 9.7 mA/um), and the pad
route estimate to 20 um of met5. The pad is 246 fF at ss_cold on the nominal extraction
(`signoff sim`, pad_cap), and 247.4 fF with the metal added later for the hot corner
(`signoff run`). d_up as 7 stripes of 10 um first ran its riser into the trigger
block's met3 (DRC), because fewer stripes hold fewer via4 columns.

## The 5.2 V target at ss_cold missed by 30 mV

The plan aims the 2 kV peak at 5.2 V at ss_cold. The three layouts above read 5.201 V (d1 12
stripes, pad 294 fF), 5.202 V (d1 8 stripes, pad 258 fF) and 5.229 V (the committed sizes, pad
246 fF) on the extracted core with the drawn metal and the silicon's temperature coefficients in
the estimates (`signoff sim`, hbm). The smaller d1 raises its spreading estimate from 0.278 to
0.417 ohm, and the pad capacitance has no room for a larger one, so the target stays missed at
5.23 V, 0.27 V under the limit. With the estimates' temperature coefficients the highest peak
is now at ff_hot, 5.33 V (`signoff run`).

## NS run stalled on the tester's step

hbm_ns stopped at 10 ps with "timestep too small" at pad_dn at tt and ss_cold, and ran at
ff_hot. The tester's source stepped by -2 kV in 10 ps. The step now takes 100 ps in every hbm
deck. The pad current rises with the tester's 1 ns L/R whatever the step, and the ps peak at
ss_cold moved by 2 mV.

## Inner nets named apart in the extracted core

The device-voltage figure needs the voltage of every net that a core MOS touches. The schematic
names the hold's timer xhold.tmr, and Magic's netlist names it xhold_tmr, so one deck could not
probe both. `layout/sim_netlist.py` now renames each extracted block net to the schematic's
hierarchical name while it sets rs_int=0, and the figure reads the core's devices from the cells
that the run simulated, failing on a net that the record lacks.

## Stacked squares counted in series

The first tally of the drawn metal listed each layer's squares apart, so a finger of met1 and
met2 would have been two resistors in series, and d2's metal read 0.52 ohm. The tally now lists
each stack's squares with its layers, which conduct in parallel, and d2's metal is 0.16 ohm.

## Metal rise at the hot corner

The redrawn paths had been sized at 3.5 um2 of metal per ampere, which keeps the adiabatic rise
near 110 K from room temperature. The rows start from the corner's temperature with the kit's
temperature coefficients, and at ff_hot (105 C) the tap fingers of d_up and d_dn rose 174 K and
d2's anode fingers 152 K. The taps now take met3 beyond the last pad zone, where a finger
carries most of its stripes' current, and d2's anode fingers take met3 along their length. The
highest rise at ff_hot is 142 K (d_dn, hbm_ns, `signoff sim`). The met3 roots first started
0.05 um past the pad plates' edge and added 2.8 fF to the pad; the plates now stop at the last
zone's via3 and the roots start 0.35 um past them.

## Cuts beside a path counted in its series

The tally counted the via2 that join the tap roots' met3 to their met2 as cuts of d1's far side,
although d1's n1 leaves on met2 and its current need not cross them, and cuts_d1 failed at
17.9 mA per cut. Cuts that only join a parallel layer are now drawn without a tally entry.

## The slow, hot crossing passed the limit

With the estimates' temperature coefficients the clamp is weakest hot, and the recorded crossings
(`make crossings`, extracted core) put the 2 kV peak at 5.59 V at the slow process, 105 C and
1.98 V with high resistance and capacitance, against 5.33 V at ff_hot and 5.23 V at ss_cold. From
27 to 105 C the silicon's spreading rises by 1.44 and the metal by about 1.27, and the slow
process fires the sink later, so the overshoot grows as well. The case is not mended yet: more
junction to lower the spreading would add pad capacitance that the locked row cannot take. It is
listed in `signoff/pending`.
