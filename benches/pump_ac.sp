* Nerquad pump output admittance
.param vhold=0.9
.csparam vdd={vdd}

* supply and bias, unused outputs sunk as their consumers would
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xsinkvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkdiv ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkbufi ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkbufq ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump held in one state, output held by a unit AC source
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vforce vpump 0 dc {vhold} ac 1

* hold the source trim where the servo leaves it in idle, as in pump_dc.sp
rtrimhold xcp.vtrim trimheld 1e12
vtrimheld trimheld 0 0.5

.control
* find the idle trim, then hold it
op
let trim = v(xcp.vtrim)
set trim = $&trim
alter vtrimheld dc = $trim
alter rtrimhold resistance = 1

* admittance into the pump, the current it takes from vpump per volt
ac dec 20 10k 100meg
let yr = real(-i(vforce))
let yi = imag(-i(vforce))
wrdata pump_ac_idle.txt yr yi
alter vup dc = $&vdd
alter vupb dc = 0
ac dec 20 10k 100meg
let yr = real(-i(vforce))
let yi = imag(-i(vforce))
wrdata pump_ac_up.txt yr yi
alter vup dc = 0
alter vupb dc = $&vdd
alter vdn dc = $&vdd
alter vdnb dc = 0
ac dec 20 10k 100meg
let yr = real(-i(vforce))
let yi = imag(-i(vforce))
wrdata pump_ac_dn.txt yr yi
.endc

.end
