* Nerquad LC oscillator

.subckt vco vdd vss osc_p osc_n vctrl band0 band1 band2 en cal ibias
* mirror the 20 uA reference through a cascode
* The resistor puts the lower reference device's drain near 0.25 V, and the mirror below the cascode sees
* the same drain voltage, so the mirror's current moves by under 0.2% for a 5% supply step.
xrefcas ref_gate ibias ref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 14.5 kOhm at tt
xrefres ibias ref_gate vss sky130_fd_pr__res_high_po w=1 l=40
* 4 units of the reference, 80 uA into the tail diode
xmircas tail_diode ibias mirror_mid vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmirror mirror_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* tail source at the top
* The core hangs from vdd through this source and returns to vss, so its DC levels are referred to vss
* and the supply reaches the tank only through the source's output resistance.
* a twentieth of the tail, three of its fingers
xtaildiode tail_diode tail_diode vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
* 1.6 mA at a saturation voltage near 0.2 V, which leaves 0.1 V of margin at ss_hot and 1.67 V
xtail tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=1 nf=60 ad=174 as=179.8 pd=1217.4 ps=1257.98
* minimum size, en low holds the tail off
xtailoff tail_diode en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateoff tail_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter the tail's gate
* A 1% step of tail current moves the frequency by about 500 ppm, so the reference's and the mirrors' noise
* is taken off the tail gate below the loop band. The pole lies near 6 kHz, where the resistor's own noise
* at 2 MHz stays under a third of the tail device's.
* four of 100 kOhm at tt
xfilter1 tail_diode filter1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xfilter4 filter3 tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=100
* about 60 pF, inverted from vdd, so the tail's drain-gate coupling moves the gate by under 0.1 mV at the start
xfiltercap vdd tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1440 l=5 nf=72 ad=208.8 as=214.6 pd=1460.88 ps=1501.46

* bypass the filter while cal is high
* The gate then follows the diode within about 0.2 us of the bias, so it settles inside the 2 us that cal lasts
* after en rises. The pfet carries the first volt of the fall from vdd, where the nfet is weak.
xbypassn tail_diode cal tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypassp tail_diode cal_b tail_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum size, it drives two small gates
xcalinvp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalinvn cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled pairs
* The nfet width sets the tank's DC level near 0.75 V, where the divider's clock pair still switches at ss_hot.
xnp osc_p osc_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xnn osc_n osc_p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* Low-Vt pfets in their own well on the tail, about 0.55 V of source-gate voltage, which sets the tail near 1.3 V.
* Wider pfets cut the tail voltage further but make the frequency follow the tail current more.
xpp osc_p osc_n tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xpn osc_n osc_p tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* fixed tank capacitance
* Gate on each side, which leaves inversion at the bottom of each cycle, but the tank's DC level is referred
* to vss, so the supply does not move it.
* w = 224 of the first 308, because the gate grows from ss and cold to ff and hot and took the top of band 0
* below 2.46 GHz at ff, 85 C and 1.71 V. MIM takes the place of the rest, since its own corner moves every band
* and all-MIM fixed capacitance put the bottom of band 7 at 2.349 GHz at ff_cold.
xfixp vss osc_p vss vss sky130_fd_pr__nfet_01v8_lvt w=224 l=0.5 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86
xfixn vss osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=224 l=0.5 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86
* about 0.27 pF, which puts the top of band 0 at ff_hot_low_vdd and the bottom of band 7 at ss_cold 6 to 8 MHz
* inside their limits
xfixmimp osc_p vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xfixmimn osc_n vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

* bias the varactor gates from the tail
* The tail sits at 1.23 to 1.3 V over the corners, where the window spans the varactor's
* accumulation-to-depletion edge, and it is referred to vss, so the supply moves it only through the tail current.
* about 1.1 kOhm, so the gates follow the tail's drop as the swing builds in about 3 ns, which keeps the
* start drift under 100 ppm at 20 ns; they cost the tank about a tenth of its swing
xgatep tail gate_p vss sky130_fd_pr__res_high_po w=2 l=5.5
xgaten tail gate_n vss sky130_fd_pr__res_high_po w=2 l=5.5

* varactor
* 2.3 pF of MIM couples about 90% of the tank swing onto the gates, which spreads the C-V edge over the window
xcvp osc_p gate_p sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcvn osc_n gate_n sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* accumulation to depletion with source, drain and own n-well on vctrl, sized for a band span near 2.6%
* l = 0.35 gives a wider C-V edge and a higher Q than longer devices
xvarp vctrl gate_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xvarn vctrl gate_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* bias the off plates from a divider on the tail
* Plates at the tail swung to 1.95 V with the larger swing of low resistors. At 0.70 of the tail (0.91 V at tt)
* they swing from 0.38 to 1.51 V there, which keeps their junctions reverse-biased.
* 10.9 and 25.8 kOhm at tt, 35 uA off the tail, so the plates follow the tail within about 10 ns of the start
xplatetop tail plate_supply vss sky130_fd_pr__res_high_po w=0.35 l=10
xplatebottom plate_supply vss vss sky130_fd_pr__res_high_po w=0.35 l=25

* band drivers
* They run from the tail, near 1.3 V, so an on switch's gate stays well below vdd over the plate ripple,
* and an off unit's plates return to 0.70 of the tail through their resistors, which keeps their junctions
* reverse-biased and the off switch's oxide near 1.5 V.
* The switch gates are driven apart from the plate bias, because a gate taken from the loaded bias node latches half on.
* en low turns the tail and with it every driver off, so the bank then draws no current.
* minimum size, the low-Vt pfets switch from the tail's 1.3 V
xbias0p plate0 band0 plate_supply tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias0n plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert0p band0_b band0 tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert0n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate0p switch0 band0_b tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate0n switch0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias1p plate1 band1 plate_supply tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias1n plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert1p band1_b band1 tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate1p switch1 band1_b tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1n switch1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias2p plate2 band2 plate_supply tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias2n plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert2p band2_b band2 tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert2n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgate2p switch2 band2_b tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate2n switch2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank, binary 1, 2, 4 units
xu0 osc_p osc_n switch0 plate0 vss bank_unit
xu1a osc_p osc_n switch1 plate1 vss bank_unit
xu1b osc_p osc_n switch1 plate1 vss bank_unit
xu2a osc_p osc_n switch2 plate2 vss bank_unit
xu2b osc_p osc_n switch2 plate2 vss bank_unit
xu2c osc_p osc_n switch2 plate2 vss bank_unit
xu2d osc_p osc_n switch2 plate2 vss bank_unit

* estimated wire load, tank wiring
cwirep osc_p vss 30f
cwiren osc_n vss 30f
* estimated wire load, varactor gates
cwiregp gate_p vss 10f
cwiregn gate_n vss 10f
* estimated wire load, tail to both pairs and the gate resistors
cwiretail tail vss 20f
* estimated wire load, tail gate and its filter
cwiretailgate tail_gate vss 20f
* estimated wire load, control wiring and the two varactor n-wells
cwirec vctrl vss 50f

.ends vco

.subckt bank_unit osc_p osc_n on plate_bias vss
* 1.5% frequency step per unit at tt
xcp osc_p plate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn osc_n plate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* about 70 Ohm on at tt with the tail's 1.3 V of gate drive, a unit Q near 24, so the full bank costs the tank about a tenth of its Q
xswitch plate_p on plate_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* minimum size, they hold an on unit's plates at vss
xclampp plate_p on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclampn plate_n on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 40 kOhm keeps an off unit's plate bias from loading the tank
xbiasp plate_p plate_bias vss sky130_fd_pr__res_high_po w=0.35 l=40
xbiasn plate_n plate_bias vss sky130_fd_pr__res_high_po w=0.35 l=40
.ends bank_unit
