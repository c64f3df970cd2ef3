.subckt druvane_string pad n1 anode vss
* d1: 8 stripes of 0.5 x 10 um, 160 um of long edges facing a tap, the least
* that holds the string's 1.3 A within the junction budget; it sits straight
* on the pad, so it is kept that small for the pad capacitance
xd1 pad n1 sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=168 rs_int=0 mult=1 m=1
* d2: 40 stripes, shielded from the pad by d1
xd2 n1 anode sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=840 rs_int=0 mult=1 m=1
.ends druvane_string
