* Nerquad loop filter

.subckt loop_filter vdd vss vpump vctrl vpark cal c1_units=30 c2_side=12 r3_length=17.3 c3_side=12

* R1, four units of w = 1, l = 5 in series (8.0 kOhm at tt)
* four units put the crossover near 1.8 MHz with the measured 72.5 MHz/V and 485 uA at tt
* keep exactly this unit, because the bias block sets Icp with the same unit and Icp * R1 must track
xr1a vpump r1b vss sky130_fd_pr__res_high_po w=1 l=5
xr1b r1b r1c vss sky130_fd_pr__res_high_po w=1 l=5
xr1c r1c r1d vss sky130_fd_pr__res_high_po w=1 l=5
xr1d r1d c1top vss sky130_fd_pr__res_high_po w=1 l=5

* C1, 30 units of 2 pF (60 pF at tt, zero near 0.33 MHz)
* fewer units shorten the R1-C1 tail that the loop run must wait out, but raise the overshoot: at the
* lowest slope a lock point can have (0.78 to 0.80 of nominal) and a detector skew of -5 to +15 ps the model
* overshoots at most 26.3% past zero against the row's 28%, at ss_hot, where 28 units give 27.3%
xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m={c1_units} mult={c1_units}

* C2, with about 1 pF of idle pump output and wiring, a pole near 16 MHz with R1
xc2 vpump vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}

* R3 and C3 (5.7 kOhm and 0.8 pF at tt with the oscillator's control input and wiring), a pole near
* 35 MHz that takes the reference ripple off vctrl
xr3 vpump vctrl vss sky130_fd_pr__res_high_po w=1 l={r3_length}
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={c3_side} l={c3_side}

* cal inverter
xcaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* park gates to vpark, on while cal is high
* At vpark's 1.13 to 1.25 V a pfet_01v8 (threshold near 1 V) barely conducts and an nfet sees about 0.6 V
* of drive, so the pfets are low-Vt. Off, each gate lies at least 0.4 V outside its channel's terminals over
* the window, so junctions set the leakage (1.8 pA from c1top at 85 C) and the lengths can be short.
* C2 also parks through R1, so this pair stays small: 60 ns off the park at ss_hot and under 2 fF on vpump
xtgpn vpump cal vpark vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgpp vpump calb vpark vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries C1's charge while vpark is still low after en, 160 ns off the park at ss_hot
xtgcn c1top cal vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.3 to 0.7 kOhm over vpark's range at every corner, against the bias block's 2 kOhm behind vpark
* w = 16 parks vctrl within 1% by 0.94 us after en at ss_hot, against 1.06 us at w = 8 and 0.88 us at 32
xtgcp c1top calb vpark vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* estimated wire load
cwc1top c1top vss 20f
* estimated wire load
cwvctrl vctrl vss 20f
.ends loop_filter
