.subckt druvane_string pad n1 anode vss
* Each p+/n-well junction is counted once: as many of the kit's vertical pnp
* units (3.4 um square emitters, collector on the substrate) as fit in the
* drawn p+ area, and the sidewall and area beyond them as a plain diode. The
* units' base to collector junctions stand for the wells' junctions to the
* substrate, so the string's own well junctions are left out here.

* d1: 40 um2 and 168 um drawn, 3 units take 34.68 um2 and 40.8 um
xq1 vss n1 pad sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=3
xd1 pad n1 sky130_fd_pr__diode_pd2nw_05v5 area=5.32 perim=127.2 rs_int=0 mult=1 m=1

* d2: 200 um2 and 840 um drawn, 17 units take 196.5 um2 and 231.2 um
xq2 vss anode n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=17
xd2 n1 anode sky130_fd_pr__diode_pd2nw_05v5 area=3.48 perim=608.8 rs_int=0 mult=1 m=1

* wiring of the drawn core's pad_string, from its high-capacitance
* extraction, which this schematic core lacks: 38.5 fF to n1, 5.3 fF to vss
cwire_string pad n1 38.5f
cwire_string_vss pad vss 5.3f
.ends druvane_string
