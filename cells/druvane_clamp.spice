.subckt druvane_clamp pad vdd vss est_d1=1 est_d2=1 est_up=1 est_dn=1 est_anode=1 est_cathode=1
+ est_pad=1 est_vss=1 est_n1=1 est_route=1 est_pt=1 est_nt=1 est_pw=1 route_cap=17.9f
* each est_ scales one estimate for the recorded sweep and is 1 otherwise;
* route_cap is the pad route's wiring at nominal capacitance (below)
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

* Silicon spreading, 70 ohm um over each drawn perimeter (the kit's
* esd_rf_diode_pd2nw_11v0 sizes give 48 to 51 ohm um taken as square junctions
* of 100, 200 and 300 um2, so 70 ohm um sits at the high side). It follows the
* carriers' mobility, mu ~ T^-1.5 at the wells' doping, which tc1 and tc2
* give within 3 % from -40 to 105 C about 27 C.
.param tc1_si=5.0e-3 tc2_si=8.3e-6
* d1 168 um, d2 840 um, d_up 148 um and d_dn 145.6 um of drawn perimeter
rpar_d1 pad_bus d1_metal {0.417*est_d1} tc1={tc1_si} tc2={tc2_si}
rpar_d2 anode_string d2_metal {0.083*est_d2} tc1={tc1_si} tc2={tc2_si}
rpar_up pad_bus up_metal {0.473*est_up} tc1={tc1_si} tc2={tc2_si}
rpar_dn pad_bus dn_metal {0.481*est_dn} tc1={tc1_si} tc2={tc2_si}

* Drawn metal of each path inside the core, which the capacitance-only
* extraction leaves out, from the squares that the layout script tallies
* beside the GDS (build/gds/druvane_core.paths): each stack's squares over
* its layers in parallel, summed along the path, at 30 C d1 0.067, d2 0.163,
* d_up 0.054 and d_dn 0.053 ohm. The li across each drawn tap's gap adds
* about 0.03 ohm to d1, d_up and d_dn. Each total is set as met3 squares at
* 0.046 ohm, so the kit's metal model gives it its corner and temperature.
* d_dn keeps the 0.056 ohm of its first, 9.4 um stripes, 3 mohm high.
rmet_d1 d1_metal pad_string sky130_fd_pr__res_generic_m3 w=10 l={10*2.10*est_d1}
rmet_d2 d2_metal n1_route sky130_fd_pr__res_generic_m3 w=10 l={10*3.53*est_d2}
rmet_up up_metal pad_up sky130_fd_pr__res_generic_m3 w=10 l={10*1.82*est_up}
rmet_dn dn_metal pad_dn sky130_fd_pr__res_generic_m3 w=10 l={10*1.87*est_dn}

* scr stripes by the same silicon rule on the facing edge only, since current
* leaves each stripe towards the other: 70 ohm um / 600 um
rpar_anode anode anode_scr {0.117*est_anode} tc1={tc1_si} tc2={tc2_si}
rpar_cathode cathode_scr cathode {0.117*est_cathode} tc1={tc1_si} tc2={tc2_si}

* Pad route from the bond pad to the core's pad ports, on met5 over the
* diodes: 80 um long and 20 um wide, 4 squares at 0.0275 ohm (0.11 ohm,
* 0.15 V at 1.33 A, and 25 um2 of section against the 4.1 um2 that 150 K of
* rise allows). Its wiring to the substrate from the same route, with the
* kit's Magic coefficients for met5: nominal 6.3 aF/um2 and 39 aF/um of edge,
* 1600 um2 and 200 um of edge, 17.9 fF (route_cap); at high capacitance 7.8
* and 45, 21.5 fF.
rpar_pad pad pad_bus sky130_fd_pr__res_generic_m5 w=20 l={80*est_pad}
cwire_pad pad_bus vss {route_cap}

* scr cathode to the vss bus, 80 um of met3 and met4 40 um wide in parallel
rpar_vss cathode vss sky130_fd_pr__res_generic_m3 w=80 l={80*est_vss}
* n1 between the string's diodes and the scr's side of the core, taken as
* 20 um of met2 and met3 20 um wide
rpar_n1 n1_route anode_route sky130_fd_pr__res_generic_m3 w=20 l={15*est_n1}
* d2 to the scr anode, 40 um of met3 and met4 30 um wide, 1.3 squares each
rpar_anode_route anode_route anode sky130_fd_pr__res_generic_m3 w=60 l={40*est_route}
* trigger lines, 150 um of met2 10 um wide (15 squares)
rpar_pt pt_core pt sky130_fd_pr__res_generic_m2 w=10 l={150*est_pt}
rpar_nt nt_core nt sky130_fd_pr__res_generic_m2 w=10 l={150*est_nt}
.ends druvane_clamp
