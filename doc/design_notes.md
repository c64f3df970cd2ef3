# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic with the SCR model at the corner named, run with `signoff sim` unless stated.

## Kit diodes stall ngspice at small currents

The quiescent and pad capacitance benches stopped with "timestep too small" at the pad, and the
HBM run stalled for minutes once the SCR current fell towards its holding current. A DC sweep of
one `diode_pd2nw_05v5` showed its current in steps of 15 uA (2^-16 A). The kit's subcircuit adds
a series resistance `rs_int` so small that the diode current is the difference of two nearly
equal node voltages divided by it, which leaves the current quantized and its derivative useless
to Newton. Every kit diode is now instantiated with `rs_int=0`. The spreading resistance of each
diode is estimated separately in `druvane_clamp`, so nothing is lost.

## Floating string nodes drift

Before the quantized diode current was found, n1 and the SCR anode grew from femtovolts to 1.2 V
in alternating steps over about 1 us with the pad held low, and the run stopped. The string wells
had no path to ground but their diodes. Each string well now carries its N-well to substrate
junction, taken from the kit's vertical PNP with emitter and base tied. That junction is present
on silicon, so it stays, although `rs_int=0` may have been enough on its own.

## Transistor bin with a negative Pclm

`nfet_g5v0d10v5` with w=20 and nf=4 picked the 15 to 20 um bin, whose Pclm is negative at that
edge, and ngspice stopped in parameter checking. The driver widths are now 24 um (4 fingers of
6 um), clear of bin edges.

## Overshoot of 12 V before the SCR latches

With the SCR at the model's default geometry (anode to cathode 2.2 um) and trigger devices of 120
and 80 um, the pad reached 12 V 2 ns into the HBM pulse at tt, with the floating rail at 11 V. The
SCR needed about 2 ns to latch after the trigger fired, and the 100 pF rail took the pulse until
then. Wider trigger devices alone only brought it to 6.7 V (1000 and 2000 um). The SCR's anode and
cathode are now 1.0 um apart, near the minimum for 5 V diffusion, which shortens both transit
times by about five, and both trigger devices are 240 um. The peak was then 5.39 V at tt and
5.48 V at ss_cold with a 50 um SCR.

## HBM tail left the pad at 8.4 V

With the SCR's well ties 1.3 um from its emitters it held down to about 40 mA and released at
530 ns with 60 V left on the HBM capacitor. The pad then charged the rail and settled at 8.4 V,
because the detector, whose det node had followed vdd to 3 V, did not fire again on the slow rise.
The well ties were moved to 30 um for the 50 um SCR (N-well 1 kohm, P-well 2.3 kohm), so the SCR
holds down to about 1 mA. It released at 0.93 mA at tt with 4 V left on the source, and the tail
peaked at 3.9 V. The 150 um SCR keeps the same well resistances with ties at 90 um.

## Holding voltage against the HBM tail (open)

The holding row asks for at least 2.3 V at 105 C. The clamp holds at its holding current, where
the two string diodes drop only about 0.55 V each at 105 C, so a low holding current costs
holding voltage. Three attempts were made:

1. Well-tie distance scanned from 3 to 15 um with the first driver. The holding voltage at 105 C
   fell from 2.47 V (3 um, 10.5 mA) to 2.13 V (15 um). Up to 12 um the HBM source was left at
   5.2 to 7.4 V after the discharge, so the pad sat above 5 V.
2. A detector that fires again on the tail: inv1 with a 48 um pfet against a 0.42/20 um nfet, so
   it trips at about one pfet threshold of lag. With ties at 4 to 6 um (holding 2.32 to 2.40 V
   at 105 C) the pad still settled at 5.85 to 6.1 V, because the lag of a slowly rising rail
   stays below a threshold, and the 1 us power-up ramp then fired the trigger (2.9 mA against
   100 uA). It was reverted.
3. Well ties at 30 um on the 50 um SCR: the tail peaks at 3.9 V, and the holding voltage is
   2.00 V at 105 C (0.8 mA). With the 150 um SCR and its contact estimates (below) it is 1.93 V.

The row stays open with 1.93 V as its figure.

## Vertical PNPs of the string (open)

With each string junction simulated as the kit's vertical PNP (`make pnp-run`), the string is a
Darlington into the substrate. The SCR carries 473 mA at the pad current's peak, the clamp
releases at 32 mA at the pad instead of 0.82 mA, and the pad is left at 8.7 V. The gated benches
omit these PNPs, so the case is listed as open.

## SCR contacts missing from the discharge path

The SCR model carries no emitter contact or diffusion resistance, and the kit's own bipolars put
62 ohm um2 on a P+ emitter and 30 ohm um2 on an N+ one. Scaled by area that is 1.24 and 0.60 ohm
on a 50 um SCR, which would leave it near 4 V at 1.33 A. The SCR's anode and cathode stripes now
take the string diodes' rule instead, 70 ohm um over each stripe's perimeter, as rpar_anode and
rpar_cathode in `druvane_clamp`. With 0.69 ohm each the 50 um SCR peaked at 6.06 V at tt and
6.14 V at ss_cold. The SCR is now 150 um wide (0.23 ohm each, ties at 90 um), and the peak is
5.22 V at tt and 5.37 V at ss_cold with the core's wire loads in place. The area scaling of the kit's bipolars is not used, because a
stripe of that width is contacted along its length. That choice is an estimate, and the spread
sweep doubles it with the others.

## Sign-off refuses the VDD-floating benches

`signoff run` refuses hbm, turn_on and holding because their decks never use `{vdd}`, and asks for
a reason on each row. The rows are locked, so no reason can be added, and in PS mode the decks have
no supply to set. `make ps-rows` runs those benches with `signoff sim` at every corner in their
place, and the rows are listed with a 'tool:' reason.

## Bench slips

`>` inside an ngspice control block is output redirection, so the quiescent bench's comparison
broke and left its figure undefined. It now uses `gt` and `le`. An AC result is a scalar,
which cannot be indexed. signoff inlines only the file that a deck includes, so every deck
includes `druvane_core.spice` as well as `druvane_clamp.spice`.
