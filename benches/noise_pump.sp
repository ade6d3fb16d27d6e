* Nerquad pump noise while both switches conduct
.param vlock=0.9

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias, with the consumers of the other currents
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdiv ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbufi ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbufq ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pump idle first, output held at the lock point, current sensed 1 V per A
.csparam vdd={vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vsense vpump force 0
vforce force 0 {vlock}
hcurrent current 0 vsense 1

* hold the source trim where the servo leaves it in idle
* With both switches on the servo sees no current on dump and would run to a rail, while in
* operation it moves only over microseconds.
rtrimhold xcp.vtrim trimheld 1e12
vtrimheld trimheld 0 0.5

* input of the noise analysis, which nothing here uses
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
* find the idle trim, then turn both switches on with it held
op
let trim = v(xcp.vtrim)
set trim = $&trim
alter vtrimheld dc = $trim
alter rtrimhold resistance = 1
alter vup dc = $&vdd
alter vupb dc = 0
alter vdn dc = $&vdd
alter vdnb dc = 0
noise v(current) vdummy dec 10 1k 1g
setplot noise1
wrdata noise_pump.txt onoise_spectrum
quit
.endc

.end
