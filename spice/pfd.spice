* Nerquad phase-frequency detector

.subckt pfd vdd vss ref fb pfd_clear up upb dn dnb up_late dn_late

* state flip-flops, D tied high
* smallest resettable flop, it only holds the state
xflopu ref vdd resetb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xflopd fb vdd resetb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* end of both pulses, one net for up and dn
* the delay cell keeps both outputs on for about 0.4 ns at tt, which closes the dead zone
xboth qup qdn vss vss vdd vdd bothn sky130_fd_sc_hd__nand2_1
xend bothn vss vss vdd vdd endb sky130_fd_sc_hd__clkdlybuf4s50_1
* sharpen the end for both gates
* The delay cell's slow edge would make each gate's end depend on its own pfet threshold.
xsharp1n endm endb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp1p endm endb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp2n endf endm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsharp2p endf endm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* flop reset, after the outputs have ended or while pfd_clear is high
xreset pfd_clear endb vss vss vdd vdd resetb sky130_fd_sc_hd__and2b_2

* up output
* The kit flop's clock-to-Q delay varies by 15 ps or more from sample to sample at ss_hot, so up starts
* on a delayed copy of ref instead, and ends on endf. qup only enables the gate.
* four slow inverters delay ref by 0.45 ns at tt, 0.15 to 0.2 ns beyond clock-to-Q at the corners with the kit's
* plain flop netlist; with the flop's layout parasitics its clock-to-Q at ss_hot ends after this chain
* Only the devices that drive rulate's rising edge are wide, for low delay mismatch. The others only
* reset the chain within the cycle.
xruc1n rud1 ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xruc1p rud1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xruc2n rud2 rud1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xruc2p rud2 rud1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xruc3n rud3 rud2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xruc3p rud3 rud2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xruc4n rulate rud3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xruc4p rulate rud3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* start on rulate, then hold on upq until endf or qup falls, so the reference's falling edge never ends up
* wide start and end devices for low delay mismatch, small holding pair
xun1 upx rulate un1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunh upx upq un1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun2 un1 qup un2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xun3 un2 endf vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xup1 uph rulate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuph upx upq uph vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2 upx qup vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3 upx endf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* upq high through the pulse, as a flop output would be
xuqn upq upx vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuqp upq upx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* two inverters make up, and a pass gate and one inverter make upb, so that the pair crosses
* at the same delay on both edges
xuan ui upq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuap ui upq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xugn ut vdd upq vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xugp ut vss upq vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xuon up ui vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xuop up ui vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xubn upb ut vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xubp upb ut vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dn output, as for up
xfdc1n fdd1 fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfdc1p fdd1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfdc2n fdd2 fdd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdc2p fdd2 fdd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfdc3n fdd3 fdd2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfdc3p fdd3 fdd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfdc4n fdlate fdd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdc4p fdlate fdd3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn1 dnx fdlate dn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdnh dnx dnq dn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 dn1 qdn dn2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn3 dn2 endf vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp1 dph fdlate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdph dnx dnq dph vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 dnx qdn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp3 dnx endf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dnq high through the pulse, as a flop output would be
xdqn dnq dnx vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdqp dnq dnx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* two inverters make dn, and a pass gate and one inverter make dnb, so that the pair crosses
* at the same delay on both edges
xdan di dnq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdap di dnq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdgn dt vdd dnq vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdgp dt vss dnq vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdon dn di vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdop dn di vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdbn dnb dt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbp dnb dt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* lock window sampler, up side
* A NAND and the end delay cell copy the end path, and four slow inverters add the window.
* Eight devices stand in for the 48 of six kit delay cells, which the whole-loop run pays for at every step.
xsnu ref vdd vss vss vdd vdd sampleu0 sky130_fd_sc_hd__nand2_1
xseu sampleu0 vss vss vdd vdd sampleu2 sky130_fd_sc_hd__clkdlybuf4s50_1
* l = 0.9 matches the six kit delay cells that these replace within 4% at every corner
xwu1n sampleu3 sampleu2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwu1p sampleu3 sampleu2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwu2n sampleu4 sampleu3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwu2p sampleu4 sampleu3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwu3n sampleu5 sampleu4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwu3p sampleu5 sampleu4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwu4n sampleu6 sampleu5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwu4p sampleu6 sampleu5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsiu sampleu6 vss vss vdd vdd clocku sky130_fd_sc_hd__inv_1
xlateu clocku up vss vss vdd vdd up_late sky130_fd_sc_hd__dfxtp_1

* lock window sampler, dn side, as for up
xsnd fb vdd vss vss vdd vdd sampled0 sky130_fd_sc_hd__nand2_1
xsed sampled0 vss vss vdd vdd sampled2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwd1n sampled3 sampled2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwd1p sampled3 sampled2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwd2n sampled4 sampled3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwd2p sampled4 sampled3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwd3n sampled5 sampled4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwd3p sampled5 sampled4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xwd4n sampled6 sampled5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwd4p sampled6 sampled5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsid sampled6 vss vss vdd vdd clockd sky130_fd_sc_hd__inv_1
xlated clockd dn vss vss vdd vdd dn_late sky130_fd_sc_hd__dfxtp_1

* estimated wire load
cwqup qup vss 2f
* estimated wire load
cwqdn qdn vss 2f
* estimated wire load
cwbothn bothn vss 1f
* estimated wire load
cwendb endb vss 3f
* estimated wire load
cwendm endm vss 1f
* estimated wire load
cwendf endf vss 3f
* estimated wire load
cwresetb resetb vss 2f
* estimated wire load
cwup up vss 5f
* estimated wire load
cwupb upb vss 5f
* estimated wire load
cwdn dn vss 5f
* estimated wire load
cwdnb dnb vss 5f
* estimated wire load
cwsampleu0 sampleu0 vss 1f
* estimated wire load
cwsampleu2 sampleu2 vss 1f
* estimated wire load
cwsampleu3 sampleu3 vss 1f
* estimated wire load
cwsampleu4 sampleu4 vss 1f
* estimated wire load
cwsampleu5 sampleu5 vss 1f
* estimated wire load
cwsampleu6 sampleu6 vss 1f
* estimated wire load
cwclocku clocku vss 1f
* estimated wire load
cwsampled0 sampled0 vss 1f
* estimated wire load
cwsampled2 sampled2 vss 1f
* estimated wire load
cwsampled3 sampled3 vss 1f
* estimated wire load
cwsampled4 sampled4 vss 1f
* estimated wire load
cwsampled5 sampled5 vss 1f
* estimated wire load
cwsampled6 sampled6 vss 1f
* estimated wire load
cwclockd clockd vss 1f
* estimated wire load
cwuplate up_late vss 2f
* estimated wire load
cwdnlate dn_late vss 2f
.ends pfd
