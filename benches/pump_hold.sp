* Nerquad pump testbench, output held

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
* holds the pump's output at the control point, as the filter's large C1 nearly does
vhold vpump vss {vstart}
rvctrl vpump vctrl 1
xsink ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_bench_load
