* Nerquad divider, buffer and receiver edges
.param band=3 vlock=0.9 release=1n stop=22n max_step=4.17p pfd_ref_c=20f pfd_fb_c=20f
.param bias_vco=20u bias_div=20u bias_bufi=20u bias_bufq=20u park=1.2
.csparam stop={stop}
.csparam max_step={max_step}

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vdd})

* bias block as its output currents and vpark at its operating point
* Its devices only set DC here, and they took a quarter of the run's time.
iref_vco vdd ibias_vco dc {bias_vco}
iref_div vdd ibias_div dc {bias_div}
iref_bufi vdd ibias_bufi dc {bias_bufi}
iref_bufq vdd ibias_bufq dc {bias_bufq}
vpark_hold vpark 0 {park}

* oscillator and coil in the lock band
xvco vdd 0 osc_p osc_n vctrl band0 band1 band2 en 0 ibias_vco vco
xcoil osc_p osc_n 0 coil
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* loop filter at the lock point
xlf vdd 0 vpump vctrl vpark 0 loop_filter
rhold vpump vhold 1g
vhold vhold 0 {vlock}

* divider, buffers and the feedback chain as in the top level, less clk_q's TSPC stage that no path reads
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f
xtspc1 vdd 0 clk_i div2 tspc_div2
xtspc2 vdd 0 div2 div4 tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* 100 MHz crystal with 0.5 ns edges through its source impedance and the pad
vcrystal crystal 0 pulse(0 {vdd} 1.5n 0.5n 0.5n 4.5n 10n)
rsource crystal ref_in 50
cpad ref_in 0 3p
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* detector's input capacitance as the load of ref and fb
* No path runs through the detector, and its own transient took three quarters of the run's time.
cpfd_ref ref 0 {pfd_ref_c}
cpfd_fb fb 0 {pfd_fb_c}

* start the tank with a 240 fC kick
* An .ic on the tank stalled ngspice at 87 ps at ss_hot once the bias current was raised, so a pulse starts it.
istart osc_n osc_p pulse(0 2m 20p 20p 20p 100p 1)
.options method=trap klu

* The nodes to save come from the run's own include.
.control
tran $&max_step $&stop 0 $&max_step
wrdata noise_edges.txt all
quit
.endc

.end
