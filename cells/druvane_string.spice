.subckt druvane_string pad n1 anode vss
* d1: 12 stripes of 0.5 x 10 um, 252 um of perimeter for its spreading
* resistance; it sits straight on the pad with its strap coupling, so it is
* kept small for the pad capacitance
xd1 pad n1 sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=252 rs_int=0 mult=1 m=1
* d2: 40 stripes, shielded from the pad by d1
xd2 n1 anode sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=840 rs_int=0 mult=1 m=1
.ends druvane_string
