.subckt druvane_string pad n1 anode vss
* each p+/n-well junction as the kit's vertical pnp units alone, one unit per
* 11.56 um2 of drawn p+ to the nearest whole unit; no sidewall diode, and the
* units' base to collector junctions stand for the wells' own
xq1 vss n1 pad sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=3
xq2 vss anode n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=17
.ends druvane_string
