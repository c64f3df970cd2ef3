.subckt druvane_clamp pad vdd vss est_d1=1 est_d2=1 est_up=1 est_dn=1 est_anode=1 est_cathode=1
+ est_pad=1 est_vss=1 est_n1=1 est_route=1 est_pt=1 est_nt=1 est_pw=1
* each est_ scales one estimate for the recorded sweep and is 1 otherwise
xcore pad_string pad_up pad_dn vdd vss n1 anode_string pt_core nt_core druvane_core

* 600 um wide, so its stripes and its own drop stay small at 1.33 A; anode to
* cathode 1.0 um, near the 0.33 + 0.34 um that 5 V diffusion needs across the
* well edge, for short transit times; the n-well tie 90 um out, so the well
* rests on nt and a small sink current starts the pnp
nscr anode_scr nt pt cathode_scr druvane_scr_device w=600 lac=1.0 dnw=90 rpw={7.8*est_pw}
.model druvane_scr_device druvane_scr

* p-well spreading (rpw above): the p-well is the substrate, and the nearest
* vss taps are the stripe that runs along the cathode 10 um out; two parallel
* stripes on a half-space of the p-well's own resistivity (1.6e17 cm^-3,
* 196 cm2/Vs, 0.20 ohm cm) give rho/(pi w) x 2 ln(4 d / a) with a = 1 um,
* 1.06 ohm x 7.38 = 7.8 ohm; the lighter substrate below only raises it

* diode spreading, 70 ohm um over each drawn perimeter (the kit's
* esd_rf_diode_pd2nw_11v0 sizes give 48 to 51 ohm um taken as square junctions
* of 100, 200 and 300 um2, so 70 ohm um sits at the high side)
rpar_d1 pad_bus pad_string {0.278*est_d1}
rpar_d2 anode_string n1_route {0.083*est_d2}
rpar_up pad_bus pad_up {0.667*est_up}
rpar_dn pad_bus pad_dn {1.4*est_dn}

* scr stripes by the same rule on the facing edge only, since current leaves
* each stripe towards the other: 70 ohm um / 600 um
rpar_anode anode anode_scr {0.117*est_anode}
rpar_cathode cathode_scr cathode {0.117*est_cathode}

* metal: pad to the string and the scr cathode to the vss bus, each 80 um of
* met3 and met4 40 um wide in parallel (2 squares at 0.047 ohm/sq), plus vias
rpar_pad pad pad_bus {0.05*est_pad}
rpar_vss cathode vss {0.05*est_vss}
* n1 between d1's well taps and d2's p+, taken as 20 um of met2 and met3
* 20 um wide; the drawn spine is shorter (2.6 um of a 28 um wide sheet), but
* the comb fingers that feed it run on met1 alone for half their length, and
* the core joins d1 and d2 inside, so this sits in series on the anode side
rpar_n1 n1_route anode_route {0.034*est_n1}
* d2 to the scr anode, 40 um of met3 and met4 30 um wide, 1.3 squares each
rpar_anode_route anode_route anode {0.035*est_route}
* trigger lines, 150 um of met2 10 um wide (15 squares at 0.125 ohm/sq)
rpar_pt pt_core pt {1.9*est_pt}
rpar_nt nt_core nt {1.9*est_nt}

* pad metal inside the macro
cwire_pad pad_bus vss 30f
.ends druvane_clamp
