.subckt druvane_rails pad_up pad_dn vdd vss
* d_up split as in the string: 50 um2 and 210 um drawn, 4 units take
* 46.2 um2 and 54.4 um; their collectors take pad current straight to vss
xqup vss vdd pad_up sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=4
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=3.76 perim=155.6 rs_int=0 mult=1 m=1

* ns mode path, unchanged
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=50 rs_int=0 mult=1 m=1
.ends druvane_rails
