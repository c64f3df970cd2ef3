.subckt druvane_rails pad_up pad_dn vdd vss
* charges the floating rail and feeds the trigger path; 5 stripes of
* 0.5 x 10 um, since vdd is an ac ground and its whole capacitance and strap
* coupling sit on the pad
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=105 rs_int=0 mult=1 m=1
* ns mode path, about 40 fF at 0.9 V
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=50 rs_int=0 mult=1 m=1
.ends druvane_rails
