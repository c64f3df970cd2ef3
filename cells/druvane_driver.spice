.subckt druvane_driver vdd vss det pgate ngate
* inv1 is skewed high so that det must lag vdd by about a pfet threshold
xp1 fire det vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1
xn1 fire det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* inv2 drives the source gate and inv3
xp2 pgate fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1
xn2 pgate fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1

* inv3 drives the sink gate
xp3 ngate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=46.4 ps=46.4 mult=1 m=1
xn3 ngate pgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1
.ends druvane_driver
