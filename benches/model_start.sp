* Nerquad start-up, park and missing-reference timing for the loop model
.include $ROOT/benches/bias_loads.sp

.param ten=20n tcal=1.2u tstop=2u tgate=302n
.csparam ten={ten} tcal={tcal} tstop={tstop}

* supply and enable
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* bias outputs into copies of their blocks' inputs, the oscillator's through an ammeter
vmvco ibias_vco dvco 0
xnextvco vdd 0 dvco vco_bias_load
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* idle pump and the filter, discharged until cal rises once the bias has settled
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 pwl(0 0 {tcal} 0 {tcal+100p} {vdd})
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
xlf vdd 0 vpump vctrl vpark cal loop_filter
cvco vctrl 0 0.5p
.ic v(vpump)=0 v(vctrl)=0 v(xlf.c1top)=0

* reference through its source impedance and the pad, stopped low at tgate
vosc osc 0 pulse(0 {vdd} 5n 300p 300p 4.7n 10n)
vgate gate 0 pwl(0 1 {tgate} 1 {tgate+10p} 0)
bxo xo 0 v = v(gate) > 0.5 ? v(osc) : 0
rxo xo ref_in 50
cpad ref_in 0 2p
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* The detector's input capacitance stands in for the detector on ref, because its flops
* would cost four times the rest of this run and ref_ok does not depend on ref's load.
cref ref 0 40f
cclk clk_cfg 0 10f

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 1n
wrdata start_waves.txt i(vmvco) v(vpark) v(xlf.c1top) v(ref) v(ref_ok)
quit
.endc
.end
