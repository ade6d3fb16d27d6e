* Nerquad output buffer

.subckt out_buffer vdd vss in_p in_n out ibias

* bias
* w 8, l 1: a large unit so that the preamp current, and with it the buffer delay, matches between I and Q
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 48 fingers of the unit: 960 uA, which doubles the slew at the input inverters and so halves the skew from their offset
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5

* preamp
* w 12: fully switched by the divider swing, so the clock-overlap glitch on the latch outputs is clipped
xamp_p amp_n in_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xamp_n amp_p in_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* w 2, l 3.25: about 0.63 kohm, the same 0.6 V swing at twice the current
xload_p vdd amp_p vss sky130_fd_pr__res_high_po w=2 l=3.25
xload_n vdd amp_n vss sky130_fd_pr__res_high_po w=2 l=3.25

* coupling
* 12 x 12: about 290 fF, some seven times the inverter gate, so little of the swing is lost
xcouple_p amp_p gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcouple_n amp_n gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* w 0.35, l 27: about 28 kohm from each input inverter's output to its own gate
* Each inverter biases itself at its own threshold, so its threshold mismatch no longer meets a replica's.
xdc_p first_n gate_p vss sky130_fd_pr__res_high_po w=0.35 l=27
xdc_n first_p gate_n vss sky130_fd_pr__res_high_po w=0.35 l=27

* input inverters
* wn 8, wp 16: drive for the small input swing
xfirst_pn first_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfirst_pp first_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xfirst_nn first_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfirst_np first_p gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* second stage
* wn 4, wp 8: area for delay matching, still a light load on the input inverters
xsecond_pn second_p first_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsecond_pp second_p first_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsecond_nn second_n first_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsecond_np second_n first_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* keepers
* wn 1, wp 2, l 0.3: an eighth of the second stage's strength, enough to pull the two paths into antiphase without
* latching. The long channel gives them four times the area of an l 0.15 keeper, because their mismatch moves both edges.
xkeep_pn second_n second_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_pp second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_nn second_p second_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_np second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* third stage
* wn 8, wp 16: area for delay matching, fan-out of 1.5 into the driver; the copy on second_n only balances the keepers
xthird_pn third_n second_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xthird_pp third_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xthird_nn third_p second_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xthird_np third_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* driver
* wn 12, wp 24: edges near 50 ps into 100 fF and a TSPC clock input
xdrive_n out third_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdrive_p out third_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* estimated wire load, inner nets
cwire_gate_p gate_p vss 2f
cwire_gate_n gate_n vss 2f
cwire_first_p first_p vss 2f
cwire_first_n first_n vss 2f
cwire_second_p second_p vss 2f
cwire_second_n second_n vss 2f
cwire_third_p third_p vss 2f
cwire_third_n third_n vss 2f

* estimated wire load, driver to pin
cwire_out out vss 5f

.ends out_buffer
