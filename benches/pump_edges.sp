* Nerquad pump testbench, receiver and counter edges
.param first=4.5n release=0.504n vstart=0.9 stop_time=14.1n max_step=8p band0=0 band1=0 band2=0
.param refstart=4n clockstart=1n

* supply, enable and cal
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0

* bias
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* bias outputs into copies of their blocks' inputs
.include $ROOT/benches/bias_loads.sp
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* clear the detector until release before the first edge
vclear clearsource 0 pwl(0 {vdd} {first-release-0.1n} {vdd} {first-release} 0)
rclear clearsource clear 1k

* reset the receiver's toggle and the counter before the clocks start
vreset rst_n 0 pwl(0 0 0.1n 0 0.2n {vdd})

* reference, 100 MHz edges of about 300 ps through 50 Ohm and the pad, into the receiver
* A tanh of a sine gives real edges without breakpoints. A pulse source with an 8 ps step stopped two
* scratch runs with "timestep too small" at its corners. The source is held low until its first rising
* edge at the voltage of refstart, which a run of several transients moves with alter.
vrefstart refstart 0 {refstart}
bref refsource 0 v=(time > v(refstart) - 2.5n ? {vdd/2}*(1+tanh(11.7*sin(2*pi*100e6*(time-v(refstart))))) : 0)
rref refsource ref_in 50
cpad ref_in 0 2p
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* feedback from the second TSPC stage and the modulo-3 counter
* Edges of about 80 ps through 200 Ohm, held low until the first rising edge at clockstart. Two cycles at
* 1.8 GHz step the counter out of reset, and a whole 600 MHz period then leads to the edge that makes the
* first feedback edge, 3.2 to 3.5 ns after clockstart over the corners, in place of 5.4 to 5.7 ns.
vclockstart clockstart 0 {clockstart}
bclock clocksource 0 v=(time > v(clockstart) - 0.1388889n ? {vdd/2}*(1+tanh(7.3*sin(time < v(clockstart) + 1.1111111n ? 2*pi*1.8e9*(time-v(clockstart)) : 4*pi + 2*pi*600e6*(time-v(clockstart)-1.1111111n)))) : 0)
rclock clocksource div2 200
xtspc vdd 0 div2 div4 tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* detector and pump, with the pump's output current sensed
xpfd vdd 0 ref fb clear up upb dn dnb up_late dn_late pfd
xcp vdd 0 up upb dn dnb cal icp pumpout charge_pump
vsense pumpout vpump 0

* filter and oscillator input from pump_cap.sp
vband0 band0 0 {vdd*band0}
vband1 band1 0 {vdd*band1}
vband2 band2 0 {vdd*band2}
xload vdd 0 vpump vpark cal en ibias_vco band0 band1 band2 pump_bench_load

.options method=trap klu
.tran {max_step} {stop_time} 0 {max_step}

.control
run
wrdata pump_wave.txt v(ref) v(fb) v(up) v(dn) v(up_late) v(dn_late) v(vpump) v(xload.vctrl) i(vsense)
.endc

.end
