* Nerquad pump testbench, capacitor on the control input

.subckt pump_bench_load vdd vss vctrl en ibias band0 band1 band2
* stands in for the oscillator's control input where the netlist has no vco
cvctrl vctrl vss 1p
xsink ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_bench_load
