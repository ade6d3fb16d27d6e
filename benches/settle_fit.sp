* Nerquad divider edge and receiver delay for the settling run
.param tstop=24n
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

* apply the supply
vsup vdd 0 {vdd}

* reference through its source impedance and the pad, as in the settling run
vxo xo 0 pulse(0 {vdd} 5n 300p 300p 4.7n 10n)
rxo xo ref_in 50
cpad ref_in 0 2p
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
xrx vdd 0 ref_in rst_n ref clk_cfg ref_ok ref_rx

* clock the counter at 300 MHz from the second TSPC stage, as in the loop
vclk source 0 pulse(0 {vdd} 0.5n 80p 80p 0.753n 1.667n)
rclk source div2 200
xtspc2 vdd 0 div2 div4 tspc_div2
xdiv3 vdd 0 div4 rst_n fb div3

* load both edges with the PFD
xpfd vdd 0 ref fb 0 up upb dn dnb up_late dn_late pfd

.options method=trap klu
.tran 10p {tstop} 0 10p

.control
run

* time the second edges, away from the start
meas tran fb_rise trig v(fb) val=$&low rise=2 targ v(fb) val=$&high rise=2 > /dev/null
meas tran fb_fall trig v(fb) val=$&high fall=2 targ v(fb) val=$&low fall=2 > /dev/null
meas tran rx_delay trig v(xo) val=$&half rise=2 targ v(ref) val=$&half rise=2 > /dev/null
let fb_rise_ps = 1e12*fb_rise
let fb_fall_ps = 1e12*fb_fall
let rx_delay_ps = 1e12*rx_delay
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "rx_delay_ps = $&rx_delay_ps"
quit
.endc
.end
