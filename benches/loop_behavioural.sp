* Nerquad loop closure with behavioural blocks

.include $ROOT/spice/behavioural/ref_rx.spice
.include $ROOT/spice/behavioural/pfd.spice
.include $ROOT/spice/behavioural/charge_pump.spice
.include $ROOT/spice/behavioural/loop_filter.spice
.include $ROOT/spice/behavioural/vco.spice
.include $ROOT/spice/behavioural/coil.spice
.include $ROOT/spice/behavioural/cml_div2.spice
.include $ROOT/spice/behavioural/out_buffer.spice
.include $ROOT/spice/behavioural/tspc_div2.spice
.include $ROOT/spice/behavioural/div3.spice
.include $ROOT/spice/behavioural/bias.spice
.include $ROOT/spice/nerquad_pll.spice

.param vdd=1.8
.param band=3
.param release=20n

* first reference edge 0.3 ns after the first feedback edge, which comes 3.75 ns after release
.param ref_start=24n

* control voltage at lock, 24 times 100 MHz
.param vlock={vco_vmid + (2.4g - vco_f0*(1 + vco_band_step*(3.5 - band)))/vco_kvco}

* supplies and controls
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcal cal 0 0
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vrst rst_n 0 pwl(0 0 {release} 0 {release + 0.1n} {vdd})

* 100 MHz reference through 50 Ohm
vref source 0 pulse(0 {vdd} {ref_start} 0.1n 0.1n 4.9n 10n)
rref source ref_in 50

xpll vdd vss ref_in rst_n en cal vss band0 band1 band2 clk_i clk_q clk_cfg ref_ok up_late dn_late nerquad_pll

* user load on the clock pins
cload_i clk_i 0 100f
cload_q clk_q 0 100f

.ic v(xpll.vctrl)={vlock}
.options method=trap klu
.tran 1p 2u 0 8p

.control
set wr_singlescale
set wr_vecnames
* Near 2 us the default eight digits cannot tell apart steps of a few fs.
set numdgt=15
run
wrdata loop_behavioural.txt v(xpll.ref) v(xpll.fb) v(xpll.vctrl) v(clk_i)
.endc

.end
