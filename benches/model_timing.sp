* Nerquad detector timing for the loop model
.include $ROOT/benches/bias_loads.sp

* supply and bias, the unused outputs into copies of their blocks' inputs
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xnextvco vdd 0 ibias_vco vco_bias_load
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* reference every 10 ns, feedback from the generated edge list, each through a source impedance
.param tstop=200n
.csparam tstop={tstop}
vref refsrc 0 pulse(0 {vdd} 10n 80p 80p 4.92n 10n)
.include fb_source.inc
rref refsrc ref 200
rfb fbsrc fb 200

* detector loaded by the pump, output held at the lock point
.param vhold=0.9
xpfd vdd 0 ref fb 0 up upb dn dnb up_late dn_late pfd
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vout vpump 0 {vhold}

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 20p $&tstop 0 20p
wrdata pfd_timing.txt v(ref) v(fb) v(up) v(dn) v(up_late) v(dn_late) i(vout)
quit
.endc
.end
