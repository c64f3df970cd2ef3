.subckt druvane_rails pad_up pad_dn vdd vss
* d_up split as in the string: 25 um2 and 105 um drawn, 2 units take
* 23.1 um2 and 27.2 um; their collectors take pad current straight to vss
xqup vss vdd pad_up sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=2
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=1.88 perim=77.8 rs_int=0 mult=1 m=1

* ns mode path, unchanged
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=50 rs_int=0 mult=1 m=1
.ends druvane_rails
