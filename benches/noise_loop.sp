* Nerquad loop and oscillator noise at baseband
.param band=3 vlock=0.9

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias, with the consumers of the divider and buffer currents
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmdiv ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbufi ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbufq ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* idle pump on the filter, as between the pulses in lock
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump

* filter held at the lock point far below the band of interest
xlf vdd 0 vpump vctrl vpark cal loop_filter
rhold vpump vhold 1g noisy=0
vhold vhold 0 {vlock}

* oscillator and coil in the lock band, supply current sensed 1 V per A
vivco vdd vdd_vco 0
hsupply supply 0 vivco 1
xvco vdd_vco 0 osc_p osc_n vctrl band0 band1 band2 en cal ibias_vco vco
xcoil osc_p osc_n 0 coil
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* varactor drive, the gates' mean less the channel voltage
bdrive drive 0 v = 0.5*(v(xvco.gate_p) + v(xvco.gate_n)) - v(vctrl)

* input of the noise analysis, which nothing here uses
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
noise v(drive) vdummy dec 10 1k 1g 1
setplot noise1
wrdata noise_drive.txt all
destroy all
noise v(supply) vdummy dec 10 1k 1g 1
setplot noise1
wrdata noise_supply.txt all
quit
.endc

.end
