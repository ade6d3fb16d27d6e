* Nerquad pump testbench, filter and oscillator input on the output

.subckt pump_bench_load vdd vss vpump vpark cal en ibias band0 band1 band2
xlf vdd vss vpump vctrl vpark cal loop_filter

* oscillator's control input, as the held-off oscillator presents it
* With en low the tail, the tank and the varactor gates rest within 0.05 V of vss (operating point at tt), so
* this copy ties them there. A running oscillator moves charge into vctrl as its swing builds, and the filter
* takes over 50 ns to pass it on, which the first cycle would read as pump charge. The held-off oscillator moved
* the static phase error by 0.03 ps against 1 pF on vctrl (tt, 0.9 V). The copy spares the rest of the
* oscillator, about a quarter of the deck's load time.
xvarp vctrl gate_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xvarn vctrl gate_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xcvp vss gate_p sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcvn vss gate_n sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xgatep vss gate_p vss sky130_fd_pr__res_high_po w=2 l=5.5
xgaten vss gate_n vss sky130_fd_pr__res_high_po w=2 l=5.5
cwiregp gate_p vss 10f
cwiregn gate_n vss 10f
cwirec vctrl vss 50f

* oscillator's bias input
xnextvco vdd vss ibias vco_bias_load

* C1 preset to the control point, as it is in lock, and let go with the detector
* The operating point then sets vpump and vctrl there, so a run of several transients can move them with
* vc1 alone, and no run waits for C1 to settle.
vc1 c1start vss {vstart}
shold xlf.c1top c1start hold vss c1hold
vhold hold vss pwl(0 1 {first-release-0.2n} 1 {first-release-0.1n} 0)
.model c1hold sw vt=0.5 vh=0.1 ron=1 roff=1e13
.ends pump_bench_load
