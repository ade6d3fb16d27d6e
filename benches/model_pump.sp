* Nerquad pump currents for the loop model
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

* pump with static inputs, output forced
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
* up_on and dn_on select the branch that drives vpump
.param up_on=0 dn_on=0
vup up 0 {vdd*up_on}
vupb upb 0 {vdd*(1-up_on)}
vdn dn 0 {vdd*dn_on}
vdnb dnb 0 {vdd*(1-dn_on)}
vcal cal 0 0
vout vpump 0 0.9
.csparam vtop={vdd}

.control
set wr_singlescale
set wr_vecnames
op
print v(vpark)
alterparam up_on=1
reset
dc vout 0 $&vtop 0.05
wrdata pump_up.txt i(vout)
alterparam up_on=0
alterparam dn_on=1
reset
dc vout 0 $&vtop 0.05
wrdata pump_dn.txt i(vout)
quit
.endc
.end
