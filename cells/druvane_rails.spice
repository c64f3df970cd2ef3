.subckt druvane_rails pad_up pad_dn vdd vss
* charges the floating rail and feeds the trigger path, about 40 fF at 0.9 V
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=210 rs_int=0 mult=1 m=1
* ns mode path, about 40 fF at 0.9 V
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=50 rs_int=0 mult=1 m=1
.ends druvane_rails
