* Nerquad pump testbench, output held

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
* holds the pump's output at the control point, as the filter's large C1 nearly does
vhold vpump vss {vstart}
rvctrl vpump vctrl 1
* oscillator bias into a copy of the oscillator's input
xnextvco vdd vss ibias vco_bias_load
.ends pump_bench_load
