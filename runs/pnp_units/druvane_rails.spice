.subckt druvane_rails pad_up pad_dn vdd vss
* d_up as 2 vertical pnp units for its 25 um2, collectors on vss
xqup vss vdd pad_up sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=2

xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=50 rs_int=0 mult=1 m=1
.ends druvane_rails
