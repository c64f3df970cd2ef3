.subckt druvane_trigger vdd vss pgate ngate pt nt
* 40 fingers of 6 um each: tens of mA into each well with 2 to 3 V on the
* floating rail, so the scr latches before the pad passes 5.5 V
xsource pt pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=40 ad=69.6 as=69.6 pd=503 ps=503 mult=1 m=1
xsink nt ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=40 ad=69.6 as=69.6 pd=503 ps=503 mult=1 m=1
.ends druvane_trigger
