* Nerquad reference receiver

* Schmitt trigger, inverting
.subckt ref_rx_schmitt vdd vss in out wp=2 wn=1 wfb=1
XP1 up in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 out in up vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN2 out in down vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1 down in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* feedback pair sets the hysteresis
XP3 up out vss vdd sky130_fd_pr__pfet_01v8 w={wfb} l=0.15 ad={0.29*wfb} as={0.29*wfb} pd={2*(wfb+0.29)} ps={2*(wfb+0.29)}
XN3 down out vdd vss sky130_fd_pr__nfet_01v8 w={wfb} l=0.15 ad={0.29*wfb} as={0.29*wfb} pd={2*(wfb+0.29)} ps={2*(wfb+0.29)}
.ends ref_rx_schmitt

.subckt ref_rx vdd vss ref_in rst_n ref clk_cfg ref_ok

* square up the reference
* wp 2, wn 1, feedback 1: about 0.5 V of hysteresis centred near vdd/2, under 10 fF on the pad
xinput vdd vss ref_in ref_b ref_rx_schmitt wp=2 wn=1 wfb=1

* drive the PFD
* wp 2.48: the PFD then acts on ref as on the counter's fb within 2.5 ps at tt, ss_hot and ff_cold, where
* wp 2 left ref acting 9 to 11 ps later; each 0.1 um moves that by 1.2 to 1.9 ps
XP1 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
* wn 1.24: half of wp, the ratio at which the skew was measured
XN1 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06

* divide by 2 for clk_cfg
* buf_2 keeps the clk_cfg wiring off the toggle feedback
xtoggle ref toggle_b rst_n vss vss vdd vdd toggle toggle_b sky130_fd_sc_hd__dfrbp_1
xcfg toggle vss vss vdd vdd clk_cfg sky130_fd_sc_hd__buf_2

* time out when edges stop
* One timer is discharged while ref is high and the other while it is low, so either parked level times out.
* R about 80 kOhm and C about 400 fF time out near 40 ns, well past a 5 ns half period.
XRHIGH vdd timer_high vss sky130_fd_pr__res_high_po w=0.35 l=80
XRLOW vdd timer_low vss sky130_fd_pr__res_high_po w=0.35 l=80
XCHIGH timer_high vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCLOW timer_low vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* wn 1: pulls a timed-out node below the lower trip point in about 1 ns
XN2 timer_high ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 timer_low ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* watch the timers
* wp 1, wn 0.5, feedback 0.5: trip point near 0.65 vdd at every corner
xwatch_high vdd vss timer_high alive_high ref_rx_schmitt wp=1 wn=0.5 wfb=0.5
xwatch_low vdd vss timer_low alive_low ref_rx_schmitt wp=1 wn=0.5 wfb=0.5
xok alive_high alive_low vss vss vdd vdd ref_ok sky130_fd_sc_hd__and2_1

* estimated wire load
ctoggle toggle vss 2f
ctoggle_b toggle_b vss 2f
ccfg clk_cfg vss 10f
cok ref_ok vss 10f

.ends ref_rx
