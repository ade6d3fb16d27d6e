* Nerquad loop filter

* Values set on the whole loaded network for the measured gain of 60 MHz/V and Icp = 500 uA:
* R1 five res_high_po units (10.0 kOhm at tt), C1 60 pF, C2 0.7 pF, R3 6.0 kOhm, C3 0.6 pF.
* With the pump's output on C2 and the oscillator's input on C3, the model gives 1.8 MHz and 62 deg.
.subckt loop_filter vdd vss vpump vctrl vpark cal c1_units=30 c2_side=18.5 r3_length=17.3 c3_side=17.5

* R1, five units of w = 1, l = 5 in series
* keep exactly this unit, because the bias block sets Icp with the same unit and Icp * R1 must track
xr1a vpump r1b vss sky130_fd_pr__res_high_po w=1 l=5
xr1b r1b r1c vss sky130_fd_pr__res_high_po w=1 l=5
xr1c r1c r1d vss sky130_fd_pr__res_high_po w=1 l=5
xr1d r1d r1e vss sky130_fd_pr__res_high_po w=1 l=5
xr1e r1e c1top vss sky130_fd_pr__res_high_po w=1 l=5

* C1, 2 pF units
xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m={c1_units} mult={c1_units}

* C2, with about 0.5 pF of pump output and wiring
xc2 vpump vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}

* R3 and C3, the oscillator's control input and wiring add about 0.6 pF
xr3 vpump vctrl vss sky130_fd_pr__res_high_po w=1 l={r3_length}
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={c3_side} l={c3_side}

* cal inverter
xcaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* park gates to vpark, about 1 kOhm on
* l = 0.5 keeps the off leakage into the filter well under 1 nA at 85 C
xtgpn vpump cal vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpp vpump calb vpark vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgcn c1top cal vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgcp c1top calb vpark vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load
cwc1top c1top vss 20f
* estimated wire load
cwvctrl vctrl vss 20f
.ends loop_filter
