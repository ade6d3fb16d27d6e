* Nerquad pump pulses into the loop filter
.include $ROOT/benches/bias_loads.sp

* supply
vsup vdd 0 {vdd}
ven en 0 {vdd}

* bias, the unused outputs into copies of their blocks' inputs
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* up and dn sources from the generated pulse trains
.param vstart=0.9 tstop=85n
.csparam tstop={tstop}
.include drive.inc
vcal cal 0 0

* pump into the filter with the oscillator on vctrl, the filter held at vstart until 15 ns
* The oscillator starts as the hold lets go and runs by 20 ns, as it does in the loop.
.param band=3
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
xlf vdd 0 vpump vctrl vpark cal loop_filter
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}
xvco vdd 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil
shold vpump vstartsrc hold 0 swhold
vstartsrc vstartsrc 0 {vstart}
vhold hold 0 pwl(0 1 15n 1 15.1n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 10p
wrdata pump_conducting.txt v(vpump)
quit
.endc
.end
