* Nerquad divider, buffer and receiver edges
.param band=3 vlock=0.9 release=1n stop=22n max_step=4.17p
.csparam stop={stop}
.csparam max_step={max_step}

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vdd})

* bias, with the pump's input as the consumer of icp
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* divider, buffers and the feedback chain as in the top level
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpin_i clk_i 0 100f
cpin_q clk_q 0 100f
xtspc1 vdd 0 clk_i div2 tspc_div2
xtspc2 vdd 0 div2 div4 tspc_div2
xtspcq vdd 0 clk_q div2q tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* 100 MHz crystal with 0.5 ns edges through its source impedance and the pad
vcrystal crystal 0 pulse(0 {vdd} 1.5n 0.5n 0.5n 4.5n 10n)
rsource crystal ref_in 50
cpad ref_in 0 3p
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* detector as the load of ref and fb
* No path runs through its outputs, so they drive nothing here.
xpfd vdd 0 ref fb 0 up upb dn dnb up_late dn_late pfd

* start the tank with a 240 fC kick
* An .ic on the tank stalled ngspice at 87 ps at ss_hot once the bias current was raised, so a pulse starts it.
istart osc_n osc_p pulse(0 2m 20p 20p 20p 100p 1)
.options method=trap

* The nodes to save come from the run's own include.
.control
tran $&max_step $&stop 0 $&max_step
wrdata noise_edges.txt all
quit
.endc

.end
