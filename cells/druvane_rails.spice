.subckt druvane_rails pad_up pad_dn vdd vss
* carries the whole discharge into vdd on a powered chip and in pd mode; 8
* stripes of 0.5 x 8.75 um, 140 um of long edges facing a tap, 9.5 mA/um at
* 1.33 A, no more because all of it loads the pad
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=35 perim=148 rs_int=0 mult=1 m=1
* ns mode path, 8 stripes of 0.5 x 8.6 um, 137.6 um of long edges, 9.7 mA/um
* at 1.33 A
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=34.4 perim=145.6 rs_int=0 mult=1 m=1
.ends druvane_rails
