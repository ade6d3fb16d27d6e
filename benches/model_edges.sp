* Nerquad detector inputs with their real edges, for the loop model's skew
.include $ROOT/benches/bias_loads.sp

* supply and bias, the unused outputs into copies of their blocks' inputs
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xnextvco vdd 0 ibias_vco vco_bias_load
xnextdiv vdd 0 ibias_div cml_div2_bias_load
xnextbufi vdd 0 ibias_bufi out_buffer_bias_load
xnextbufq vdd 0 ibias_bufq out_buffer_bias_load

* reference through its source impedance, the pad and the receiver, as in the loop deck
vxo xo 0 pulse(0 {vdd} 5n 300p 300p 4.7n 10n)
rxo xo ref_in 50
cpad ref_in 0 2p
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* feedback from the second TSPC stage and the modulo-3 counter, clocked at 600 MHz as in the loop,
* about half a nanosecond after the reference so that each flip-flop fires on its own edge
vclk source 0 pulse(0 {vdd} 0.5n 80p 80p 0.753n 1.667n)
rclk source div2 200
xtspc2 vdd 0 div2 div4 tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* detector loaded by the pump, output held at the lock point
.param vhold=0.9 tstop=18n
.csparam tstop={tstop}
xpfd vdd 0 ref fb 0 up upb dn dnb up_late dn_late pfd
vcal cal 0 0
xcp vdd 0 up upb dn dnb cal icp vpump charge_pump
vout vpump 0 {vhold}

* 10 ps steps: 5 ps moves the skew by 0.1 ps
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 10p
wrdata pfd_edges.txt v(ref) v(fb) v(up) v(dn)
quit
.endc
.end
