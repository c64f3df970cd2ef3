.subckt druvane_clamp pad vdd vss spread=1
xcore pad_string pad_up pad_dn vdd vss n1 anode_string pt nt druvane_core
* 150 um wide, so its contacts and its own drop stay small at 1.33 A; anode to
* cathode 1.0 um, near the 0.33 + 0.34 um that 5 V diffusion needs across the
* well edge, for short transit times; well ties 90 um out, so it holds down to
* about 1 mA and releases with little left on an hbm source
nscr anode_scr nt pt cathode_scr druvane_scr_device w=150 lac=1.0 dnw=90 dpw=90
.model druvane_scr_device druvane_scr

* diode spreading, 70 ohm um over each drawn perimeter
* (the kit's esd_rf_diode_pd2nw_11v0 sizes give 48 to 51 ohm um taken as square
* junctions of 100, 200 and 300 um2, so 70 ohm um sits at the high side);
* spread scales them all for the recorded sensitivity run and is 1 otherwise
rpar_d1 pad_bus pad_string {0.167*spread}
rpar_d2 anode_string anode {0.083*spread}
rpar_up pad_bus pad_up {0.333*spread}
rpar_dn pad_bus pad_dn {1.4*spread}
* the scr's anode and cathode stripes by the same rule, 302 um of perimeter each
* (the kit's esd_rf_diode_pw2nd_11v0 sizes give 44 to 61 ohm um for n+/p-well)
rpar_anode anode anode_scr {0.232*spread}
rpar_cathode cathode_scr cathode {0.232*spread}

* metal, pad to string and scr cathode to the vss bus: 4 squares of met3 and
* met4 in parallel at 0.047 ohm/sq each way, plus vias
rpar_pad pad pad_bus 0.1
rpar_vss cathode vss 0.1

* pad metal inside the macro
cwire_pad pad_bus vss 30f

* n-well to substrate junctions of the string wells, from the kit's vertical pnp
* with emitter and base tied, so only its n-well/substrate junction is left
* (one unit: a 5.17 um square well, 14.5 fF at zero bias; d1's well 12 x 22 um
* is about 4 units, d2's 24 x 22 um about 7)
xwell_n1 vss n1 n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=4
xwell_anode vss anode_string anode_string sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=7
.ends druvane_clamp
