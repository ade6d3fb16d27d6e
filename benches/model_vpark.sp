* Nerquad park voltage for the drift model
.include $ROOT/benches/bias_loads.sp

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* unused bias outputs into copies of their blocks' inputs
xnextvco vdd 0 ibias_vco vco_bias_load
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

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
