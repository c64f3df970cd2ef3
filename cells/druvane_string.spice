.subckt druvane_string pad n1 anode
* d1: 20 stripes of 0.5 x 10 um, 420 um of perimeter for its spreading
* resistance, small area to keep the pad capacitance down
xd1 pad n1 sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=420 rs_int=0 mult=1 m=1
* d2: twice d1, shielded from the pad by d1
xd2 n1 anode sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=840 rs_int=0 mult=1 m=1
.ends druvane_string
