* Nerquad charge pump

* amplifier for the replica loop and the dump node
.subckt charge_pump_amp vdd vss inp inn out nbias pbias scale=1 ratio=1

* nmos input pair
* tail a fifth of a pump unit, so 10 uA for each unit of scale
xtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w={8*scale} l=2 ad={0.29*8*scale} as={0.29*8*scale} pd={2*(8*scale+0.29)} ps={2*(8*scale+0.29)}
* wide pair in weak inversion for gm at low current
xn1 pa inp tn vss sky130_fd_pr__nfet_01v8 w={10*scale} l=1 ad={0.29*10*scale} as={0.29*10*scale} pd={2*(10*scale+0.29)} ps={2*(10*scale+0.29)}
xn2 pb inn tn vss sky130_fd_pr__nfet_01v8 w={10*scale} l=1 ad={0.29*10*scale} as={0.29*10*scale} pd={2*(10*scale+0.29)} ps={2*(10*scale+0.29)}

* pmos input pair, which carries inputs below about 0.7 V
* tail matches the pump's bias diode, bodies on the tail node for headroom
xtp tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w={13*scale} l=2 ad={0.29*13*scale} as={0.29*13*scale} pd={2*(13*scale+0.29)} ps={2*(13*scale+0.29)}
* twice the nmos width for similar gm
xp1 na inp tp tp sky130_fd_pr__pfet_01v8 w={20*scale} l=1 ad={0.29*20*scale} as={0.29*20*scale} pd={2*(20*scale+0.29)} ps={2*(20*scale+0.29)}
xp2 nb inn tp tp sky130_fd_pr__pfet_01v8 w={20*scale} l=1 ad={0.29*20*scale} as={0.29*20*scale} pd={2*(20*scale+0.29)} ps={2*(20*scale+0.29)}

* mirrors
* l = 4 keeps the offset from their unequal drain voltages under 3 mV
* low-Vt pfet diodes keep the nmos drains high enough for an input at vdd - 0.4 V
xda pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=4 ad={0.29*16*scale} as={0.29*16*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
xdb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=4 ad={0.29*16*scale} as={0.29*16*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
xcb na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale} l=4 ad={0.29*16*scale} as={0.29*16*scale} pd={2*(16*scale+0.29)} ps={2*(16*scale+0.29)}
xna na na vss vss sky130_fd_pr__nfet_01v8 w={8*scale} l=4 ad={0.29*8*scale} as={0.29*8*scale} pd={2*(8*scale+0.29)} ps={2*(8*scale+0.29)}
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w={8*scale} l=4 ad={0.29*8*scale} as={0.29*8*scale} pd={2*(8*scale+0.29)} ps={2*(8*scale+0.29)}
xca pa nb vss vss sky130_fd_pr__nfet_01v8 w={8*scale} l=4 ad={0.29*8*scale} as={0.29*8*scale} pd={2*(8*scale+0.29)} ps={2*(8*scale+0.29)}

* output stage
* ratio times the mirrors
xop out pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*scale*ratio} l=4 ad={0.29*16*scale*ratio} as={0.29*16*scale*ratio} pd={2*(16*scale*ratio+0.29)} ps={2*(16*scale*ratio+0.29)}
xon out na vss vss sky130_fd_pr__nfet_01v8 w={8*scale*ratio} l=4 ad={0.29*8*scale*ratio} as={0.29*8*scale*ratio} pd={2*(8*scale*ratio+0.29)} ps={2*(8*scale*ratio+0.29)}
.ends charge_pump_amp

.subckt charge_pump vdd vss up upb dn dnb cal icp vpump

* reference diode
* one unit: two 20 um fingers at l = 2, about 0.2 V overdrive at 50 uA
xref icp icp vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* nfet sink
* ten units, 800 um2 of gate against the replica keeps their mismatch near 0.3 %
xsink nsink icp vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4

* pfet source
* ten units of two 32 um fingers at l = 2, about 0.25 V overdrive at 50 uA each
xsource psource vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=20 ad=92.8 as=102.1 pd=645.8 ps=710.4

* replica branch
* two units each side, so 100 uA
xrsink nrep icp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xrsource prep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=4 ad=18.56 as=27.84 pd=129.2 ps=193.7
* a fifth of one output switch each, always on, so the replica drains sit where the main ones do
xrsn vrep vdd nrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp vrep vss prep vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica loop
* the amplifier moves the pfet gates until vrep equals vpump, so up and dn match at any vpump
xampr vdd vss vrep vpump vbp icp vbt charge_pump_amp scale=1 ratio=1
* The amplifier output and vrep are both high impedance. 8 pF of Miller capacitance across the replica pfet
* splits their poles and sets a unity-gain frequency near 4 MHz.
xcc vrep vbp sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* dump node
* scale 4 gives about 0.5 mS, so the static up and dn difference moves dump by 2 mV or less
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
* Each switch gate comes through two NANDs from one detector output, and both gates of a pair use the same
* sizes, so a pair turns over at the same delay at the start and end of a pulse and the pulse width holds
* at every corner. cal enters the first or the second NAND, whichever forces the right level.

* up side
* first stage the size of the dn side's so that the detector sees equal loads
* second stage with strong pull-ups, so the nfet pair makes before it breaks and nsink barely dips
xuan1 upmid up uas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuan2 uas calb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuap1 upmid up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuap2 upmid calb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuon1 upout upmid uos vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuon2 uos vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuop1 upout upmid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuop2 upout vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xucn1 upbmid upb ucs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xucn2 ucs vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xucp1 upbmid upb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xucp2 upbmid vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xudn1 updump upbmid uds vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xudn2 uds calb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xudp1 updump upbmid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xudp2 updump calb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dn side
* One more inverter than the up side, so that each pfet gate follows the falling edge of the other
* detector output, as each nfet gate does. The detector's complementary outputs then enter both sides alike.
* inverters the size of the up side's first NAND, so that the detector sees equal loads
xdin dnmid0 dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdip dnmid0 dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdibn dnbmid0 dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdibp dnbmid0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* second stage as the up side's first
xdan1 dnmid dnmid0 das vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdan2 das vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdap1 dnmid dnmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdap2 dnmid vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdcn1 dnbmid dnbmid0 dcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcn2 dcs calb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp1 dnbmid dnbmid0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdcp2 dnbmid calb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* third stage with strong pull-downs, so the pfet pair makes before it breaks, four times the up side
xdon1 dnoutb dnmid dos vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdon2 dos calb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdop1 dnoutb dnmid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdop2 dnoutb calb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddn1 dndumpb dnbmid dds vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xddn2 dds vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xddp1 dndumpb dnbmid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xddp2 dndumpb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering switches
* 10 um nfets drop under 50 mV at 500 uA, fingers as in the replica
xsnout vpump upout nsink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xsndump dump updump nsink vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* 40 um pfets for the same drop, fingers as in the replica
xspout vpump dnoutb psource vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xspdump dump dndumpb psource vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* estimated wire load
cwvpump vpump vss 20f
* estimated wire load
cwdump dump vss 20f
.ends charge_pump
