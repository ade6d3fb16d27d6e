* Nerquad bias currents and buffer load at the noise transients' operating point
.param band=3 vlock=0.9 fload=1g
.csparam fload={fload}

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias, each output current sensed, with the pump's input as the consumer of icp
xbias vdd 0 en bias_vco bias_div bias_bufi bias_bufq icp vpark bias
vsense_vco bias_vco ibias_vco 0
vsense_div bias_div ibias_div 0
vsense_bufi bias_bufi ibias_bufi 0
vsense_bufq bias_bufq ibias_bufq 0
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* oscillator and coil in the lock band, at rest
xvco vdd 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* loop filter at the lock point
xlf vdd 0 vpump vctrl vpark 0 loop_filter
rhold vpump vhold 1g
vhold vhold 0 {vlock}

* divider into both buffers and their pin loads, the I buffer's input through a probe
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
vprobe i_p probe_p dc 0 ac 1
xbufi vdd 0 probe_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f

.control
* bias currents into their consumers and the park voltage
op
let bias_vco = i(vsense_vco)
let bias_div = i(vsense_div)
let bias_bufi = i(vsense_bufi)
let bias_bufq = i(vsense_bufq)
let park = v(vpark)
print bias_vco bias_div bias_bufi bias_bufq park

* capacitance of one buffer input, driven through the probe on top of the divider
ac lin 1 $&fload $&fload
let buffer_c = imag(i(vprobe)/v(probe_p))/(2*pi*real(frequency))
print buffer_c
quit
.endc

.end
