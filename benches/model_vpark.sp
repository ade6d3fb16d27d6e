* Nerquad park voltage for the drift model

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* consumers of the bias outputs
xload1 ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle pump with cal high, which takes icp, and the filter parked on vpark
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 {vdd}
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
xlf vdd 0 vpump vctrl vpark cal loop_filter

.control
op
print v(vpark)
quit
.endc
.end
