.subckt druvane_hold vdd vss det ngate
* Edge of ngate only, so a gate that stays high cannot set the hold again.
* 0.5 pF and 400 kohm give 200 ns, so a firing on a rail that rises over
* 100 ns (5 nF behind 50 ohm) still kicks past the inverter's threshold.
xcouple kick ngate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1
xkick kick vss vss sky130_fd_pr__res_high_po w=0.35 l=400 mult=1 m=1

* the kick pulls the charger's gate low while it lasts
xkickp kickb kick vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xkickn kickb kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=6.58 ps=6.58 mult=1 m=1

* charges the timer to the rail; once the rail falls, the drain junction
* keeps the timer within a diode drop above it
xcharge tmr kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=14.9 ps=14.9 mult=1 m=1

* timer, 900 kohm and 2 pF, as two units of the detector's 22 x 22 um
* capacitor, so the hold tracks the detector's capacitance
xtimer tmr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=2
xtimer_res tmr vss vss sky130_fd_pr__res_high_po w=0.35 l=900 mult=1 m=1

* holds det at vss while the timer is above a threshold, whatever the rail
xhold det tmr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=12.9 ps=12.9 mult=1 m=1
.ends druvane_hold
