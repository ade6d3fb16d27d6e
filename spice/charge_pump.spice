* Nerquad charge pump

* amplifier for the replica loop and the dump node
.subckt charge_pump_amp vdd vss inp inn out nbias pbias scale=1 ratio=1 size=1

* nmos input pair
* tail a fifth of a pump unit, so 10 uA for each unit of scale
xtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w={8*scale*size} l={2*size} ad={0.29*8*scale*size} as={0.29*8*scale*size} pd={2*(8*scale*size+0.29)} ps={2*(8*scale*size+0.29)}
* wide pair in weak inversion for gm at low current
xn1 pa inp tn vss sky130_fd_pr__nfet_01v8 w={10*scale*size} l={1*size} ad={0.29*10*scale*size} as={0.29*10*scale*size} pd={2*(10*scale*size+0.29)} ps={2*(10*scale*size+0.29)}
xn2 pb inn tn vss sky130_fd_pr__nfet_01v8 w={10*scale*size} l={1*size} ad={0.29*10*scale*size} as={0.29*10*scale*size} pd={2*(10*scale*size+0.29)} ps={2*(10*scale*size+0.29)}

* pmos input pair, which carries inputs below about 0.7 V
* tail matches the pump's bias diode, bodies on the tail node for headroom
xtp tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w={13*scale*size} l={2*size} ad={0.29*13*scale*size} as={0.29*13*scale*size} pd={2*(13*scale*size+0.29)} ps={2*(13*scale*size+0.29)}
* twice the nmos width for similar gm
xp1 na inp tp tp sky130_fd_pr__pfet_01v8 w={20*scale*size} l={1*size} ad={0.29*20*scale*size} as={0.29*20*scale*size} pd={2*(20*scale*size+0.29)} ps={2*(20*scale*size+0.29)}
xp2 nb inn tp tp sky130_fd_pr__pfet_01v8 w={20*scale*size} l={1*size} ad={0.29*20*scale*size} as={0.29*20*scale*size} pd={2*(20*scale*size+0.29)} ps={2*(20*scale*size+0.29)}

* mirrors
* l = 4 keeps the offset from their unequal drain voltages under 3 mV
* low-Vt pfet diodes keep the nmos drains high enough for an input at vdd - 0.4 V
xda pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale*size} l={4*size} ad={0.29*16*scale*size} as={0.29*16*scale*size} pd={2*(16*scale*size+0.29)} ps={2*(16*scale*size+0.29)}
xdb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale*size} l={4*size} ad={0.29*16*scale*size} as={0.29*16*scale*size} pd={2*(16*scale*size+0.29)} ps={2*(16*scale*size+0.29)}
xcb na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale*size} l={4*size} ad={0.29*16*scale*size} as={0.29*16*scale*size} pd={2*(16*scale*size+0.29)} ps={2*(16*scale*size+0.29)}
xna na na vss vss sky130_fd_pr__nfet_01v8 w={8*scale*size} l={4*size} ad={0.29*8*scale*size} as={0.29*8*scale*size} pd={2*(8*scale*size+0.29)} ps={2*(8*scale*size+0.29)}
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w={8*scale*size} l={4*size} ad={0.29*8*scale*size} as={0.29*8*scale*size} pd={2*(8*scale*size+0.29)} ps={2*(8*scale*size+0.29)}
xca pa nb vss vss sky130_fd_pr__nfet_01v8 w={8*scale*size} l={4*size} ad={0.29*8*scale*size} as={0.29*8*scale*size} pd={2*(8*scale*size+0.29)} ps={2*(8*scale*size+0.29)}

* output stage
* ratio times the mirrors
xop out pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale*ratio*size} l={4*size} ad={0.29*16*scale*ratio*size} as={0.29*16*scale*ratio*size} pd={2*(16*scale*ratio*size+0.29)} ps={2*(16*scale*ratio*size+0.29)}
xon out na vss vss sky130_fd_pr__nfet_01v8 w={8*scale*ratio*size} l={4*size} ad={0.29*8*scale*ratio*size} as={0.29*8*scale*ratio*size} pd={2*(8*scale*ratio*size+0.29)} ps={2*(8*scale*ratio*size+0.29)}
.ends charge_pump_amp

.subckt charge_pump vdd vss up upb dn dnb cal icp vpump

* reference diode
* one unit: two 20 um fingers at l = 2, about 0.2 V overdrive at 50 uA
xref icp icp vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* nfet sink
* ten units, 500 uA
xsink nsink icp vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4

* pfet source
* ten units of two 32 um fingers at l = 2, about 0.25 V overdrive at 50 uA each
* 2 % short of the replica's ratio, so that the trim supplies about 10 uA and can move either way
xsource psource vbp vdd vdd sky130_fd_pr__pfet_01v8 w=627.2 l=2 nf=20 ad=90.9 as=100.0 pd=632.8 ps=696.1

* source trim
* The replica matches the two currents only as well as two ratioed pairs match, and the dump follower
* turns the rest into an offset of dump from vpump, which every switch transfer carries into vpump.
* A servo therefore integrates that offset into the trim until sink and source cancel on dump.
* low-Vt, about 26 uS at 10 uA
xtrim psource vtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three times the replica amplifier's sizes, for a third of its offset
xamps vdd vss dump vpump vtrim icp vbt charge_pump_amp scale=1 ratio=1 size=3
* about 20 pF to vdd, for a servo unity gain near 100 kHz
xct1 vdd vtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xct2 vdd vtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xct3 vdd vtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xct4 vdd vtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica branch
* two units each side, so 100 uA
xrsink nrep icp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xrsource prep vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=4 ad=18.56 as=27.84 pd=129.2 ps=193.7
* a fifth of one output switch each, always on, so the replica drains sit where the main ones do
xrsn vrep vdd nrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp vrep vss prep vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica loop
* the amplifier moves the replica's pfet gate until vrep equals vpump
xampr vdd vss vrep vpump vbpr icp vbt charge_pump_amp scale=1 ratio=1
* Miller capacitance across the replica pfet splits the poles of its two high-impedance nodes, and the
* loop settles a 20 mV step of vpump in about 200 ns without overshoot at every corner
xcc vrep vbpr sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* main source gate
* The replica's gate follows vpump in the loop band, because its drain and Miller capacitor must.
* A low-pass well below the band keeps that motion off the main source, so the pump's current does not
* follow dvpump/dt.
xrf1 vbpr rf vss sky130_fd_pr__res_high_po w=1 l=150
xrf2 rf vbp vss sky130_fd_pr__res_high_po w=1 l=150
* low-Vt pfets stay inverted with the gate 0.8 V below vdd, about 20 pF for an 80 kHz corner
xcf1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=12 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xcf2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=12 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xcf3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=12 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
xcf4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=12 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16

* dump node
* scale 4, about 0.35 mS
xampd vdd vss vpump dump dump icp vbt charge_pump_amp scale=4 ratio=1
* 8 pF holds dump within 0.1 V through a 1.5 ns pulse and keeps the follower stable
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* pfet tail bias
* a fifth of a unit, 10 uA
xbn vbt icp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58

* cal inverter
* small, it drives only NAND inputs
xcali calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers
* Each switch gate comes through NANDs from one detector output, and both gates of a pair use the same
* sizes, so a pair turns over at the same delay at the start and end of a pulse and the pulse width holds
* at every corner. cal enters the stage that forces each switch to the dump side.

* sink side, nfet switches, three stages as on the source side
xdin dnbmid0 dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdip dnbmid0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdibn dnmid0 dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdibp dnmid0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdan1 dnmid dnbmid0 das vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdan2 das calb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdap1 dnmid dnbmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdap2 dnmid calb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdcn1 dnbmid dnmid0 dcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcn2 dcs vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp1 dnbmid dnmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdcp2 dnbmid vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* third stage with strong pull-ups, so the nfet pair makes before it breaks
xdon1 dnout dnmid dos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdon2 dos vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdop1 dnout dnmid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdop2 dnout vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xddn1 dndump dnbmid dds vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddn2 dds calb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddp1 dndump dnbmid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xddp2 dndump calb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* source side, pfet switches from up
xuin upmid0 up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuip upmid0 up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuibn upbmid0 upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuibp upbmid0 upb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuan1 upmid upmid0 uas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuan2 uas vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuap1 upmid upmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuap2 upmid vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xucn1 upbmid upbmid0 ucs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xucn2 ucs calb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xucp1 upbmid upbmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xucp2 upbmid calb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* third stage with strong pull-downs, so the pfet pair makes before it breaks
xuon1 upoutb upmid uos vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xuon2 uos calb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xuop1 upoutb upmid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuop2 upoutb calb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xudn1 updumpb upbmid uds vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xudn2 uds vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xudp1 updumpb upbmid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xudp2 updumpb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering switches
* 40 um pfets drop about 50 mV at the top of the window, where the source has least headroom
xspout vpump upoutb psource vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xspdump dump updumpb psource vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* 10 um nfets drop as much at the bottom, where the sink has least headroom
xsnout vpump dnout nsink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xsndump dump dndump nsink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* half-size dummies on vpump, driven with the dump switches
* Each takes back the gate charge that its output switch puts on vpump at the start and end of a pulse.
* The filter's small C2 would otherwise dip during both pulses, and the pump's currents follow vpump.
xdummyp vpump updumpb vpump vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=24.87 ps=24.87
xdummyn vpump dndump vpump vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=6.87 ps=6.87

* estimated wire load
cwvpump vpump vss 20f
* estimated wire load
cwdump dump vss 20f
.ends charge_pump
