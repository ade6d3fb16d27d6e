* Nerquad oscillator control input for the settling run

.param band=3 vlock=0.9 step=20m tstep=30n tstop=45n tmax=8.33p cripple=0.6p
.csparam tstop={tstop}
.csparam tmax={tmax}
.include $ROOT/benches/bias_loads.sp

* supply and controls
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}

* bias, with icp into a copy of the pump's input
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xnextcp vdd 0 icp charge_pump_bias_load

* oscillator loaded as in the top level
xvco vdd 0 osc_p osc_n vctrl band0 band1 band2 en cal ibias_vco vco
xcoil osc_p osc_n 0 coil
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cload_i clk_i 0 100f
cload_q clk_q 0 100f
xtspc1 vdd 0 clk_i div2 tspc_div2
xtspcq vdd 0 clk_q div2q tspc_div2

* step vctrl through 1 kOhm once the oscillator has settled
* cripple stands in for the filter's C3 against the varactors' 4.8 GHz ripple, and the bench takes its
* charge off.
vset vset 0 pwl(0 {vlock} {tstep} {vlock} {tstep+100p} {vlock+step})
rset vset vctrl 1k
cripple vctrl 0 {cripple}

* start with the tank kicked gently, as in the loop deck
.ic v(osc_p)={vdd/2+0.01} v(osc_n)={vdd/2-0.01}

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(vctrl) i(vset)
tran $&tmax $&tstop 0 $&tmax
wrdata settle_vctrl.txt v(vctrl) i(vset)
quit
.endc
.end
