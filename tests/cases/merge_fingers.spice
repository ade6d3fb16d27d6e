* two latch fingers, a finger drawn the other way round, a shorted dummy and a wire
.subckt pair vdd vss a b g tail
X0 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.2 w=4 l=0.15
X1 tail g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.2 as=0.58 ps=4.29 w=4 l=0.15
X2 b g tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.2 w=4 l=0.15
X3 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=4 l=0.15
C0 a vss 1.5f
.ends
