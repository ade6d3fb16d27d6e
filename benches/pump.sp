* Nerquad pump testbench
.param offset=0 first=2.5n release=1n vstart=0.9 stop_time=22n max_step=8p band0=0 band1=0 band2=0
.param tref={first+max(-offset, 0)} tfb={tref+offset}

* supply, enable and cal
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0

* bias
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* bias outputs into copies of their blocks' inputs
* The oscillator load runs the divider and buffers themselves on these outputs, so its runs set copies=0,
* which leaves the copies on 1 TOhm. ngspice's .if would do this more plainly, but with it in the deck the
* kit's parameters no longer resolve.
.include $ROOT/benches/bias_loads.sp
.param copies=1
rlinkdiv ibias_div nextdiv {copies > 0 ? 1 : 1e12}
rlinkbufi ibias_bufi nextbufi {copies > 0 ? 1 : 1e12}
rlinkbufq ibias_bufq nextbufq {copies > 0 ? 1 : 1e12}
xnextdiv vdd 0 nextdiv cml_div2_bias_load
xnextbufi vdd 0 nextbufi out_buffer_bias_load
xnextbufq vdd 0 nextbufq out_buffer_bias_load

* clear the detector until release before the first edge
vclear clearsource 0 pwl(0 {vdd} {first-release-0.1n} {vdd} {first-release} 0)
rclear clearsource clear 1k

* reference and feedback, 100 MHz edges of about 100 ps through 100 Ohm
* A tanh of a sine gives real edges without breakpoints. A pulse source with a fixed step can land a step
* just short of its edge and stop the run. Each clock is held low until its first rising edge, which comes
* at tref for the reference and offset later for the feedback. Both instants are source voltages, so
* that a run of several transients can move them with alter.
vrefstart refstart 0 {tref}
vfbstart fbstart 0 {tfb}
bref refsource 0 v=(time > v(refstart) - 2.5n ? {vdd/2}*(1+tanh(35*sin(2*pi*100e6*(time-v(refstart))))) : 0)
bfb fbsource 0 v=(time > v(fbstart) - 2.5n ? {vdd/2}*(1+tanh(35*sin(2*pi*100e6*(time-v(fbstart))))) : 0)
rref refsource ref 100
rfb fbsource fb 100

* detector and pump, with the pump's output current sensed
xpfd vdd 0 ref fb clear up upb dn dnb up_late dn_late pfd
xcp vdd 0 up upb dn dnb cal icp pumpout charge_pump
vsense pumpout vpump 0

* filter and oscillator input, or the output held, from pump_cap.sp, pump_vco.sp or pump_hold.sp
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
