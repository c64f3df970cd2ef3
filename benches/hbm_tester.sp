* hbm tester: a step behind an uncharged 100 pF stands for the charged
* capacitor, whose voltage is v(held); 1.5 kohm with lhbm sets the rise
* (1.5 uH for 2 ns), and vhbm is raised to put the level's full current,
* 1.33 A at 2 kV, into the pad. The step takes 100 ps, because ngspice stalls
* on a 10 ps step of -2 kV at d_dn; the pad current's 1 ns L/R hides it
* (2 mV on the ps peak).
vcharge src 0 pwl(0 0 100p {vhbm})
chbm src held 100p
rhbm held tester 1.5k
lhbm tester pad_in {lhbm}
vsense pad_in pad 0

* The pre-latch peak lasts about 1 ns. Breakpoints every tgrid/2 over the
* first 40 ns resolve it while the tail runs at a coarse step, and reltol 1e-4
* keeps the peak within a few mV of finer settings (the default 1e-3 reads it
* 40 to 70 mV low).
.option reltol=1e-4
vgrid grid 0 pulse(0 1 0 {tgrid/2} {tgrid/2} 0 {tgrid} {40n/tgrid})
rgrid grid 0 1k
