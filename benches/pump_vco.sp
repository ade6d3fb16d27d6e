* Nerquad pump testbench, oscillator on the control input

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
xlf vdd vss vpump vctrl vpark cal loop_filter
xvco vdd vss osc_p osc_n vctrl band0 band1 band2 en vss ibias vco
xcoil osc_p osc_n vss coil
.ends pump_bench_load

* filter preset to the control point, oscillator started
.ic v(vpump)={vstart} v(xload.xlf.c1top)={vstart} v(xload.vctrl)={vstart}
.ic v(xload.osc_p)={vdd/2+0.2} v(xload.osc_n)={vdd/2-0.2}
