* Nerquad bias

.subckt bias vdd vss en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark

* invert enable
* minimum size, it drives only switch gates
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set 20 uA in the beta multiplier
* W/L of 2 at l = 4 keeps the nfets in strong inversion with low mismatch
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 4 as four copies of xmn1
* The kit's mult= only scales mismatch and does not add devices, so copies are separate instances.
xmn2a vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* three units of about 2.0 kOhm give 20 uA at tt
xrs1 nr rs1 vss sky130_fd_pr__res_high_po w=2 l=11
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=2 l=11
xrs3 rs2 vss vss sky130_fd_pr__res_high_po w=2 l=11
* low-Vt, W/L of 10 at l = 3 for about 0.25 V overdrive
* This keeps every output saturated at vdd - 0.4 V and the vbp load small enough for a fast start.
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* power down the reference
* minimum size, they only hold a gate node
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick the reference out of its zero state
* long and weak, under 1 uA once the reference runs
xsu1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outdrives xsu1 as soon as vbn passes its threshold
xsu2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls vbp down and vbn up together while kick is high
xsu3 vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum size, clears kick while disabled
xsu4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror out the 20 uA outputs
* same unit as xmp2 for 1:1
xovco ibias_vco vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xodiv ibias_div vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xobufi ibias_bufi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xobufq ibias_bufq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* divide vdd for the pump reference
* wide, its on-resistance is under 0.1 % of the divider
xvsw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 6.9 kOhm units, 62 kOhm and 29 uA in all
xvr1 vtop vr1 vss sky130_fd_pr__res_high_po w=1 l=20
xvr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=1 l=20
xvr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=1 l=20
xvr4 vr3 vr4 vss sky130_fd_pr__res_high_po w=1 l=20
xvr5 vr4 vr5 vss sky130_fd_pr__res_high_po w=1 l=20
xvr6 vr5 vr6 vss sky130_fd_pr__res_high_po w=1 l=20
xvr7 vr6 vr7 vss sky130_fd_pr__res_high_po w=1 l=20
xvr8 vr7 vref vss sky130_fd_pr__res_high_po w=1 l=20
* The bottom unit is 0.1 um short so that vref = 0.1105 vdd (199 mV at tt).
* This absorbs the 0.8 % gain of the icp mirror at a 0.7 V pin and gives 50 uA at tt.
xvr9 vref vss vss sky130_fd_pr__res_high_po w=1 l=19.9

* compare vref with the R1 replica
* 20 uA tail, same unit as xmp2
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* Standard-Vt pair with bodies on the tail, because its 1 V threshold lifts the tail to about 1.4 V.
* The output can then reach the 0.8 V gate of xforce at a 0.2 V input.
* 40 um2 each for about 1 mV of offset
xina mirror vref tail tail sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xinb drive sense tail tail sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* W/L of 1 puts the mirror node near the output voltage to cut systematic offset
xlda mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldb drive mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 0.8 pF for 76 to 80 degrees of phase margin at 10 to 18 MHz
xcomp drive vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* minimum size, holds xforce off while disabled
xoffd drive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* force vref across the R1 replica
* low-Vt and wide, about 0.6 V of gate drive at 50 uA
xforce vbi drive sense vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* two units of w=1 l=5 in series, exactly as R1 in loop_filter (4.0 kOhm at tt)
xrr1 sense rr vss sky130_fd_pr__res_high_po w=1 l=5
xrr2 rr vss vss sky130_fd_pr__res_high_po w=1 l=5

* mirror out icp
* low-Vt, l = 4 keeps the 1:1 error near 0.8 % between a 0.75 V diode and a 0.7 V pin
xpd vbi vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xpo icp vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* minimum size, holds the mirror off while disabled
xoffi vbi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divide vdd for vpark
* Two thirds of vdd, because with a rising tuning curve the band search leaves the lock point up to
* one band step below vpark.
* wide, about 100 Ohm on, which puts vpark 0.5 % below 2 vdd/3
xpsw ptop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 3.0 kOhm units, 200 uA and a 2.0 kOhm Thevenin resistance at tt
* With the loop filter's C1 parked on it, this resistance sets most of the park time after en.
xpr1 ptop vpark vss sky130_fd_pr__res_high_po w=1 l=8
xpr2 vpark pr2 vss sky130_fd_pr__res_high_po w=1 l=8
xpr3 pr2 vss vss sky130_fd_pr__res_high_po w=1 l=8

* add output wiring
* estimated wire load
cwvco ibias_vco vss 50f
* estimated wire load
cwdiv ibias_div vss 50f
* estimated wire load
cwbufi ibias_bufi vss 50f
* estimated wire load
cwbufq ibias_bufq vss 50f
* estimated wire load
cwicp icp vss 50f
* estimated wire load, routed to the loop filter
cwpark vpark vss 100f

.ends bias
