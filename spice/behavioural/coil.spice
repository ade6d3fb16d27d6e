* Nerquad coil, behavioural stand-in

* stand in for the tank
* The behavioural oscillator needs no tank. A high resistance keeps the top
* level elaborating.
.subckt coil osc_p osc_n vss
rtank osc_p osc_n 1meg
.ends coil
