* Nerquad bias next stages

* oscillator reference and tail mirror
.subckt vco_bias_load vdd vss ibias
* the oscillator's reference cascode, w=4 l=1
xrefcas ref_gate ibias ref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the oscillator's reference, w=4 l=1
xref ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the oscillator's 14.5 kOhm gate resistor
xrefres ibias ref_gate vss sky130_fd_pr__res_high_po w=1 l=40
* the oscillator's four-unit mirror and its cascode
xmircas tail_diode ibias mirror_mid vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmirror mirror_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* the oscillator's tail diode, which sets the mirror's drain
xtaildiode tail_diode tail_diode vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
.ends vco_bias_load

* divider bias diode and latch tails
.subckt cml_div2_bias_load vdd vss ibias
* the divider's bias diode, w=4 l=0.5
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* both latch tails, 45 fingers each
* Their drains go to vdd in place of the clock pairs, so the gates load the bias as in the divider.
xtail vdd ibias vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=45 ad=26.68 as=26.68 pd=197.3 ps=197.3 m=2
.ends cml_div2_bias_load

* output buffer bias diode and preamp tail
.subckt out_buffer_bias_load vdd vss ibias
* the buffer's bias diode, w=8 l=1
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the preamp tail, 48 fingers, drain on vdd in place of the preamp
xtail vdd ibias vss vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5
.ends out_buffer_bias_load

* pump reference diode, mirrors and amplifier tails
.subckt charge_pump_bias_load vdd vss icp
* the pump's reference diode, one unit
xref icp icp vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* Every other gate on icp has its drain on vdd in place of the pump's switches and amplifiers.
* the sink, ten units
xsink vdd icp vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
* the replica sink, two units
xrsink vdd icp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
* the pfet tail bias, a fifth of a unit
xbn vdd icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the trim amplifier's tail, at size 3
xampstail vdd icp vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
* the replica amplifier's tail
xamprtail vdd icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the dump follower's tail, at scale 4
xampdtail vdd icp vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends charge_pump_bias_load
