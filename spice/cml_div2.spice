* Nerquad CML divide-by-2

.subckt cml_div2_latch vdd vss d_p d_n clk_track clk_hold out_p out_n nbias

* loads
* w 4, l 4.5: about 470 ohm, 0.45 V swing at 0.9 mA; width keeps the head resistance and its mismatch small
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=4 l=4.5
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=4 l=4.5

* data pair
* w 12: steers the whole tail on the other latch's 0.45 V swing
* Four fingers of w 3, as drawn, so it takes the same common-centroid row as the other pairs.
xdata_p out_n d_p track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xdata_n out_p d_n track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* cross-coupled pair
* w 24: twice the data pair, so the held state resists the clock overlap and its offset stays small
xhold_p out_n out_p hold vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xhold_n out_p out_n hold vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* clock pair
* w 24: regular devices, which match better than lvt ones, made wide for a low Vgs
* The tank's common mode sits near 0.7 V, so the tail falls into triode around each clock crossing and gives
* 0.73 to 0.8 mA over the corners instead of 0.9 mA. The divider still divides on a third of the tank's
* swing, and at ss_hot up to 6.25 GHz once extracted, about 2.5 times the tank's highest frequency.
xclock_t track clk_track tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xclock_h hold clk_hold tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* tail
* 45 fingers of the bias unit: 0.9 mA from the 20 uA reference
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=45 ad=26.68 as=26.68 pd=197.3 ps=197.3

.ends cml_div2_latch

.subckt cml_div2 vdd vss osc_p osc_n i_p i_n q_p q_n ibias

* bias
* w 4, l 0.5: the mirror unit, 20 uA at a Vgs near 0.75 V
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latches
xmaster vdd vss q_n q_p osc_p osc_n i_p i_n ibias cml_div2_latch
xslave vdd vss i_p i_n osc_n osc_p q_p q_n ibias cml_div2_latch

.ends cml_div2
