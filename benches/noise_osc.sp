* Nerquad oscillator impulse sensitivity and tail sensitivity
.param band=3 vlock=0.9
.param kick_current=0 kick_start=12n kick_edge=2p kick_width=6p kick_period=4.2n kick_stop=100n
.param push_current=1u push_stop=12n max_step=2.08p
.csparam kick_current={kick_current}
.csparam push_current={push_current}
.csparam kick_stop={kick_stop}
.csparam push_stop={push_stop}
.csparam max_step={max_step}

* supply and enable
vsupply vdd 0 {vdd}
vivco vdd vdd_vco 0
ven en 0 {vdd}

* bias, with the pump's input as the consumer of icp
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* oscillator and coil in the lock band
xvco vdd_vco 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* loop filter at the lock point
* 1 GOhm holds the DC level and leaves the filter's impedance as in lock over the run
xlf vdd 0 vpump vctrl vpark 0 loop_filter
rhold vpump vhold 1g
vhold vhold 0 {vlock}

* divider and both buffers with their pin loads and first divider stages
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f
xtspci vdd 0 clk_i div_i tspc_div2
xtspcq vdd 0 clk_q div_q tspc_div2

* charge kicks into osc_p, each a little later in the cycle than the last
ikick 0 osc_p pulse(0 {kick_current} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

* extra reference current into the oscillator's bias input, second run only
ipush 0 ibias_vco dc 0

* start the tank with a 240 fC kick
* An .ic on the tank stalled ngspice at 87 ps at ss_hot once the bias current was raised, so a pulse starts it.
istart osc_n osc_p pulse(0 2m 20p 20p 20p 100p 1)
.options method=trap

.control
save time v(osc_p) v(osc_n) i(vivco)

* kicks at the lock point, none when kick_current is zero
tran $&max_step $&kick_stop 0 $&max_step
wrdata noise_kicks.txt v(osc_p) v(osc_n) i(vivco)
destroy all

* same start with more tail current and no kicks
if push_current > 0
  alter @ikick[pulse] = [ 0 0 1 1p 1p 1p 1 ]
  alter ipush dc = $&push_current
  tran $&max_step $&push_stop 0 $&max_step
  wrdata noise_push.txt v(osc_p) v(osc_n) i(vivco)
end
quit
.endc

.end
