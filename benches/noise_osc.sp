* Nerquad oscillator impulse sensitivity and tail sensitivity
.param band=3 vlock=0.9
.param kick_current=0 kick_start=12n kick_edge=2p kick_width=6p kick_period=4.2n kick_stop=100n
.param push_current=1u push_stop=12n max_step=2.08p
.param bias_vco=20u bias_div=20u park=1.2 buffer_c=15f
.csparam kick_current={kick_current}
.csparam push_current={push_current}
.csparam kick_stop={kick_stop}
.csparam push_stop={push_stop}
.csparam max_step={max_step}

* supply and enable
vsupply vdd 0 {vdd}
vivco vdd vdd_vco 0
ven en 0 {vdd}

* bias block as its output currents and vpark at its operating point
* Its devices only set DC here, and they took over a quarter of the run's time.
iref_vco vdd ibias_vco dc {bias_vco}
iref_div vdd ibias_div dc {bias_div}
vpark_hold vpark 0 {park}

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

* divider, loaded by the buffers' input capacitance
* Whole buffers took a third of the run's time and moved the oscillator by under 1 ppm against this load.
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
cbuffer_ip i_p 0 {buffer_c}
cbuffer_in i_n 0 {buffer_c}
cbuffer_qp q_p 0 {buffer_c}
cbuffer_qn q_n 0 {buffer_c}

* charge kicks into osc_p, each a little later in the cycle than the last
ikick 0 osc_p pulse(0 {kick_current} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

* extra reference current into the oscillator's bias input, second run only
ipush 0 ibias_vco dc 0

* start the tank with a 240 fC kick
* An .ic on the tank stalled ngspice at 87 ps at ss_hot once the bias current was raised, so a pulse starts it.
istart osc_n osc_p pulse(0 2m 20p 20p 20p 100p 1)
.options method=trap klu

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
