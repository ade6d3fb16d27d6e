* Nerquad TSPC divide-by-2

.subckt tspc_div2 vdd vss clk out

* invert the fed-back output while clk is low
* wp 0.84: two pfets in series must pull a up within half a 1.4 GHz cycle
XP1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 a clk p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wn 0.42: minimum width, one device
XN1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge b, then evaluate while clk is high
* wp 0.42: precharge has the whole low half cycle
XP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wn 0.84: two nfets in series discharge b during the high half cycle
XN2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive q from b while clk is high
* wp 0.84: pulls q up while b is low, against the inverter load
XP4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wn 0.84: series pair, same drive as the single pfet
XN4 q clk n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 n4 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer q to the next stage
* minimum inverter first, to keep the load on the dynamic node q light
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wp 1.68, wn 0.84: full-swing edges into the next clock input and its wiring
XP7 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN7 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
* clk runs to four gates and out to the next stage's clock input
cwclk clk vss 2f
cwa a vss 1f
cwb b vss 1f
cwq q vss 1f
cwqb qb vss 1f
cwout out vss 3f

.ends tspc_div2
