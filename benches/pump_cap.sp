* Nerquad pump testbench, capacitor on the control input

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
xlf vdd vss vpump vctrl vpark cal loop_filter
* stands in for the oscillator's control input where the netlist has no vco
cvctrl vctrl vss 1p
xsink ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C1 held at the control point, as it is in lock, so that each run's first pulses see the filter as
* the locked loop does and no run waits for C1 to settle
vc1 xlf.c1top vss {vstart}
.ends pump_bench_load

* filter preset to the control point
.ic v(vpump)={vstart} v(xload.vctrl)={vstart}
