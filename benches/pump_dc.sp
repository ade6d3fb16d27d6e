* Nerquad pump currents
.param up_on=0 dn_on=0

* supply and bias, unused outputs sunk as their consumers would
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xsinkvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkdiv ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkbufi ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkbufq ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump held in one state, output forced
vup up 0 {vdd*up_on}
vupb upb 0 {vdd*(1-up_on)}
vdn dn 0 {vdd*dn_on}
vdnb dnb 0 {vdd*(1-dn_on)}
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vforce vpump 0 0.9

.control
alterparam up_on=1
reset
dc vforce 0.3 1.6 0.01
wrdata pump_up.txt i(vforce)
alterparam up_on=0
alterparam dn_on=1
reset
dc vforce 0.3 1.6 0.01
wrdata pump_dn.txt i(vforce)
.endc

.end
