.subckt druvane_rails pad_up pad_dn vdd vss
* d_up split as in the string: 35 um2 and 148 um drawn, 3 units take
* 34.68 um2 and 40.8 um; their collectors take pad current straight to vss
xqup vss vdd pad_up sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=3
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=0.32 perim=107.2 rs_int=0 mult=1 m=1

* ns mode path as drawn
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=34.4 perim=145.6 rs_int=0 mult=1 m=1

* wiring of the drawn core's pad_up and pad_dn, from its high-capacitance
* extraction, which this schematic core lacks
cwire_up pad_up vdd 36.7f
cwire_up_vss pad_up vss 2.9f
cwire_dn pad_dn vss 37.5f
cwire_dn_vdd pad_dn vdd 1.5f
.ends druvane_rails
