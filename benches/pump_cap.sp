* Nerquad pump testbench, filter and oscillator input on the output

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
xlf vdd vss vpump vctrl vpark cal loop_filter

* oscillator on vctrl and on its bias output, tail held off
* A running oscillator moves charge into vctrl as its swing builds, and the filter takes over 50 ns to pass
* it on, which the first cycle would read as pump charge. Held off, the oscillator moved the static phase
* error by 0.03 ps against 1 pF on vctrl (tt, 0.9 V).
xvco vdd vss osc_p osc_n vctrl band0 band1 band2 vss vss ibias vco
xcoil osc_p osc_n vss coil

* C1 preset to the control point, as it is in lock, and let go with the detector
* The operating point then sets vpump and vctrl there, so a run of several transients can move them with
* vc1 alone, and no run waits for C1 to settle.
vc1 c1start vss {vstart}
shold xlf.c1top c1start hold vss c1hold
vhold hold vss pwl(0 1 {first-release-0.2n} 1 {first-release-0.1n} 0)
.model c1hold sw vt=0.5 vh=0.1 ron=1 roff=1e13
.ends pump_bench_load
