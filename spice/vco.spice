* Nerquad LC oscillator

.subckt vco vdd vss osc_p osc_n vctrl band0 band1 band2 en cal ibias

* invert enable
* minimum size, it drives one gate
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror the 20 uA reference into the tail
* l = 0.5 for mirror accuracy at 110:1
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 kOhm and about 1.7 pF of gate put the mirror's pole near 2 MHz, so bias noise above the loop bandwidth is filtered
xfilter ibias tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=50
xfiltercap vss tail_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* minimum size, en low pulls the tail gate to vss
xoff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 110 times xref, about 2.1 mA, which already holds the swing near its supply limit at tt
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=11 ad=34.8 as=34.8 pd=243.48 ps=243.48

* cross-coupled pairs
* l = 0.3 for lower flicker noise, widths for a common mode near vdd/2 and a start from 4 mV within 10 ns at ss_hot
xnp osc_p osc_n tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xnn osc_n osc_p tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xpp osc_p osc_n vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 nf=20 ad=21.75 as=23.925 pd=155.8 ps=171.38
xpn osc_n osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 nf=20 ad=21.75 as=23.925 pd=155.8 ps=171.38

* fixed tank capacitance
* About 1.2 pF of nfet gate on each side, so that MIM stays a small share of the tank.
* Inversion keeps the Q near 500 at 2.4 GHz.
xfixp vss osc_p vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
xfixn vss osc_n vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* bias the varactor gates near 0.12 vdd
* The low-Vt pfet inverts once its gate is about 0.6 V below vctrl, so this bias centres the tuning in the window.
* The regular pfet_01v8 would need a gate bias below vss for the same centre.
* 141 kOhm in all, 13 uA
xgatetop vdd gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=123
xgatebottom gate_bias gate_return vss sky130_fd_pr__res_high_po w=0.35 l=16
* Each divider returns through its own switch, so en low leaves no static current and no path between dividers.
* about 200 Ohm on, small against the 17 kOhm below gate_bias
xgatereturn gate_return en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 kOhm with the gate capacitance filters resistor noise below 1 MHz, inside the loop bandwidth
xgatep gate_bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=200
xgaten gate_bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=200

* varactor
* 1.8 pF of MIM couples 90% of the tank swing onto the gates, which spreads the C-V edge over the window
xcvp osc_p gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvn osc_n gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* inversion mode with source, drain and own n-well on vctrl, sized for a band span near 2.6%
xvarp vctrl gate_p vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=65 l=0.5 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06
xvarn vctrl gate_n vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=65 l=0.5 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06

* band bits and the bank's off-state bias
* Off units sit at vdd/2 through a divider, so their plates neither forward-bias nor overstress the switch.
* Minimum-size inverters and return switches, a few kOhm against 100 kOhm for each half, 9 uA for each bit that is off.
xinv0p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff0top band0_b off0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xoff0bottom off0 off0_return vss sky130_fd_pr__res_high_po w=0.35 l=100
xoff0return off0_return en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff1top band1_b off1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xoff1bottom off1 off1_return vss sky130_fd_pr__res_high_po w=0.35 l=100
xoff1return off1_return en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff2top band2_b off2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xoff2bottom off2 off2_return vss sky130_fd_pr__res_high_po w=0.35 l=100
xoff2return off2_return en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank, binary 1, 2, 4 units
xu0 osc_p osc_n band0 off0 vss bank_unit
xu1a osc_p osc_n band1 off1 vss bank_unit
xu1b osc_p osc_n band1 off1 vss bank_unit
xu2a osc_p osc_n band2 off2 vss bank_unit
xu2b osc_p osc_n band2 off2 vss bank_unit
xu2c osc_p osc_n band2 off2 vss bank_unit
xu2d osc_p osc_n band2 off2 vss bank_unit

* estimated wire load, tank wiring
cwirep osc_p vss 30f
cwiren osc_n vss 30f
* estimated wire load, control wiring and the two varactor n-wells
cwirec vctrl vss 50f

.ends vco

.subckt bank_unit osc_p osc_n on off_bias vss
* 1.5% frequency step per unit at tt
xcp osc_p plate_p sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xcn osc_n plate_n sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
* about 60 Ohm on, a unit Q near 30, so even the full bank costs the tank under a tenth of its Q
xswitch plate_p on plate_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* minimum size, they only take the plates to vss quickly when the unit turns on
xclampp plate_p on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampn plate_n on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 40 kOhm keeps the off-state bias from loading the tank
xbiasp plate_p off_bias vss sky130_fd_pr__res_high_po w=0.35 l=40
xbiasn plate_n off_bias vss sky130_fd_pr__res_high_po w=0.35 l=40
.ends bank_unit
