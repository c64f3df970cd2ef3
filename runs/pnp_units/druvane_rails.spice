.subckt druvane_rails pad_up pad_dn vdd vss
* d_up as 3 vertical pnp units for its 35 um2, collectors on vss
xqup vss vdd pad_up sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=3

xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=34.4 perim=145.6 rs_int=0 mult=1 m=1
.ends druvane_rails
