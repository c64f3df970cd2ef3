.subckt druvane_rails pad_up pad_dn vdd vss
* carries the whole discharge into vdd on a powered chip and in pd mode; 8
* stripes of 0.5 x 10 um, 160 um of long edges facing a tap
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=168 rs_int=0 mult=1 m=1
* ns mode path, 8 stripes of 0.5 x 9.4 um, 150.4 um of long edges
xdn vss pad_dn sky130_fd_pr__diode_pw2nd_05v5 area=37.6 perim=158.4 rs_int=0 mult=1 m=1
.ends druvane_rails
