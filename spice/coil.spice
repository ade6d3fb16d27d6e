* Nerquad tank coil

.subckt coil osc_p osc_n vss
* Pi model of the differential spiral, not a kit device and never drawn.
* 4 nH at the top of the allowed range keeps the tank capacitance, and so the bank's MIM, smallest
l1 osc_p mid 4n
* 4.6 Ohm with the substrate loss below gives a differential Q of 10 at 2.4 GHz
r1 mid osc_n 4.6
* oxide capacitance and substrate resistance at each end
coxp osc_p subp 100f
rsubp subp vss 400
coxn osc_n subn 100f
rsubn subn vss 400
.ends coil
