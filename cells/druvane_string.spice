.subckt druvane_string pad n1 anode vss
* d1: 20 stripes of 0.5 x 10 um, 420 um of perimeter for its spreading
* resistance, small area to keep the pad capacitance down
xd1 pad n1 sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=420 rs_int=0 mult=1 m=1
* d2: twice d1, shielded from the pad by d1
xd2 n1 anode sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=840 rs_int=0 mult=1 m=1

* n-well to substrate junctions of the two wells, taken from the kit's vertical
* pnp with emitter and base tied (one unit is a 5.17 um square of well, 14.5 fF
* at zero bias); d1's well 12 x 22 um is about 4 units, d2's 24 x 22 um about 7
xwell1 vss n1 n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=4
xwell2 vss anode anode sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=7
.ends druvane_string
