* Nerquad pump testbench, oscillator on the control input

.subckt pump_bench_load vdd vss vctrl en ibias band0 band1 band2
xvco vdd vss osc_p osc_n vctrl band0 band1 band2 en vss ibias vco
xcoil osc_p osc_n vss coil
.ends pump_bench_load

* start the oscillator
.ic v(xload.osc_p)={vdd/2+0.2} v(xload.osc_n)={vdd/2-0.2}
