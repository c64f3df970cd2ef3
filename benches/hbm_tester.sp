* hbm tester: a step behind an uncharged 100 pF stands for the charged
* capacitor, whose voltage is v(held); 1.5 kohm with lhbm sets the rise
* (1.5 uH for 2 ns), and vhbm is raised to put the level's full current,
* 1.33 A at 2 kV, into the pad
vcharge src 0 pwl(0 0 10p {vhbm})
chbm src held 100p
rhbm held tester 1.5k
lhbm tester pad_in {lhbm}
vsense pad_in pad 0

* 5 ps breakpoints over the first 40 ns, so the pre-latch peak is resolved
* while the tail runs at a coarse step
vgrid grid 0 pulse(0 1 0 {tgrid/2} {tgrid/2} 0 {tgrid} {40n/tgrid})
rgrid grid 0 1k
