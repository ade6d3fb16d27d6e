* Nerquad divide-by-3 counter

.subckt div3 vdd vss clk rst_n fb

* count 00, 01, 10 with q1 following q0
* _1 cells: a 3.3 ns period leaves ample slack
xbit0 clk next0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xbit1 clk q0 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xnext q0 q1 vss vss vdd vdd next0 sky130_fd_sc_hd__nor2_1

* retime the output
* This flop copies q0 a clock later, as q1 does, so that the PFD and its wiring load a net outside the counter loop.
* The _4 drive gives fb a rise near ref's into the PFD's 40 fF. With _1, fb rose in 460 ps against 160 ps
* for ref, and lock sat about 50 ps off.
xout clk q0 rst_n vss vss vdd vdd fb sky130_fd_sc_hd__dfrtp_4

* estimated wire load
cq0 q0 vss 2f
cq1 q1 vss 1f
cnext next0 vss 1f
cfb fb vss 5f

.ends div3
