* Nerquad loop filter impedance for the loop model
.include $ROOT/benches/bias_loads.sp

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* copies of the inputs of the blocks that this run leaves out
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load
xnextcp vdd 0 icp charge_pump_bias_load

* The pump is left out because its idle output is measured on its own by pump_ac.sp.
.param band=3 vlock=0.9
vcal cal 0 0

* filter with the oscillator's control input on vctrl
xlf vdd 0 vpump vctrl vpark cal loop_filter
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}
xvco vdd 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil

* Hold the DC level at the lock point through a resistor far above every impedance in the band of interest.
* 1 GOhm keeps the lock point within a few mV against the off park gates' junctions, where 1 TOhm let
* them move it by 0.2 to 0.5 V at ss_hot.
rhold vpump vhold 1g
vhold vhold 0 {vlock}
iin 0 vpump dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e4 1e9
let zin_re = real(v(vpump))
let zin_im = imag(v(vpump))
let zt_re = real(v(vctrl))
let zt_im = imag(v(vctrl))
wrdata filter_ac.txt zin_re zin_im zt_re zt_im
quit
.endc
.end
