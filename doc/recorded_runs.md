# Recorded runs

These runs sit outside CI. Each is a make target over `runs/recorded.toml`, and each ran at the
typical corner on the schematic with the SCR model. Their figures are those of `benches/figures.py`
for the hbm bench, with the source voltage at the end of the record added.

## Vertical PNPs of the string

`make pnp-run` replaces each P+/N-well string junction by the kit's vertical PNP
(`pnp_05v5_W3p40L3p40`, one 11.56 um2 unit per 11.56 um2 of drawn P+, so 9 for d1 and 17 for d2),
with its collector on the substrate. The emitter junction is then counted once, by the PNP. The
PNP's base to collector junction overlaps the well junction already in `druvane_clamp`, which
counts the string wells' capacitance twice.

| figure | gated bench (no PNP) | with the PNPs |
|---|---|---|
| peak pad voltage | 5.22 V | 8.69 V |
| SCR current at the pad current's peak | 1247 mA | 472 mA |
| release current at the pad | 0.82 mA | 32.1 mA |
| tail peak after release | 3.83 V | 8.69 V |
| source voltage at 2 us | 3.81 V | 8.63 V |

The kit's PNP model carries its own emitter and base resistances (5.38 and 73 ohm for one unit)
and a high-injection knee of 0.39 mA a unit, on top of the clamp's spreading estimates, so at the
HBM peak this string drops about 3 V more than the diodes and the latched pad sits near 8.5 V.
That part of the result reflects the bipolar model's fit at ampere currents more than the vertical
transport. The tail is the transport's doing. The PNPs divert most of the string current into the
substrate at low current, so the SCR reaches
its own holding current while the pad still carries 32 mA, with 51 V left on the HBM capacitor.
The pad then charges the rail and settles near 8.7 V. This is listed as open in `signoff/pending`.

## Spreading estimates at half and twice their value

`make spread-sweep` scales the six spreading estimates of `druvane_clamp` (rpar_d1, rpar_d2,
rpar_up, rpar_dn, rpar_anode, rpar_cathode) together.

| scale | peak pad voltage | release current | tail peak |
|---|---|---|---|
| 0.5 | 5.22 V | 0.82 mA | 3.75 V |
| 1 | 5.22 V | 0.82 mA | 3.83 V |
| 2 | 5.72 V | 0.82 mA | 3.94 V |

At twice the estimates the peak passes the 5.5 V limit by 0.22 V, which is listed as open. At half
them the peak does not fall, because it comes before the SCR has latched, while the rail and the
trigger paths carry the pad.
