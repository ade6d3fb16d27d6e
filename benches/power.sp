* Nerquad supply current by block

.param band=3 vlock=0.9 trel=3n tref=1 tstop=100n tmax=8.33p clear=0
.csparam tstop={tstop}
.csparam tmax={tmax}

* supply and controls
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vclear pfd_clear 0 {vdd*clear}
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})

* one ammeter a block on the supply
vrx vdd vdd_rx 0
vpfd vdd vdd_pfd 0
vcp vdd vdd_cp 0
vlf vdd vdd_lf 0
vvco vdd vdd_vco 0
vdiv vdd vdd_div 0
vbufi vdd vdd_bufi 0
vbufq vdd vdd_bufq 0
vtspc1 vdd vdd_tspc1 0
vtspc2 vdd vdd_tspc2 0
vdiv3 vdd vdd_div3 0
vtspcq vdd vdd_tspcq 0
vbias vdd vdd_bias 0

* reference oscillator through its source impedance and the pad
vxo xo 0 pulse(0 {vdd} {tref} 300p 300p 4.7n 10n)
rxo xo ref_in 50
cpad ref_in 0 2p

* reference and phase detector
xrx vdd_rx 0 ref_in rst_n ref clk_cfg ref_ok ref_rx
xpfd vdd_pfd 0 ref fb pfd_clear up upb dn dnb up_late dn_late pfd

* pump and filter
xcp vdd_cp 0 up upb dn dnb cal icp vpump charge_pump
xlf vdd_lf 0 vpump vctrl vpark cal loop_filter

* oscillator and coil
xvco vdd_vco 0 osc_p osc_n vctrl band0 band1 band2 en cal ibias_vco vco
xcoil osc_p osc_n 0 coil

* quadrature divider and output buffers
xdiv vdd_div 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd_bufi 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd_bufq 0 q_p q_n clk_q ibias_bufq out_buffer

* feedback divider and the dummy stage on clk_q
xtspc1 vdd_tspc1 0 clk_i div2 tspc_div2
xtspc2 vdd_tspc2 0 div2 div4 tspc_div2
xdiv3 vdd_div3 0 div4 rst_n fb div3
xtspcq vdd_tspcq 0 clk_q div2q tspc_div2

* bias
xbias vdd_bias 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias

* pin loads
cload_i clk_i 0 100f
cload_q clk_q 0 100f

* start at the lock point with the tank kicked gently, as in the loop deck
.ic v(vpump)={vlock} v(vctrl)={vlock} v(osc_p)={vdd/2+0.01} v(osc_n)={vdd/2-0.01} v(up)=0 v(dn)=0

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(clk_i) v(vctrl) i(vsup) i(vrx) i(vpfd) i(vcp) i(vlf) i(vvco) i(vdiv) i(vbufi) i(vbufq) i(vtspc1) i(vtspc2) i(vdiv3) i(vtspcq) i(vbias)
tran $&tmax $&tstop 0 $&tmax
wrdata power_waves.txt v(ref) v(fb) v(clk_i) v(vctrl) i(vsup) i(vrx) i(vpfd) i(vcp) i(vlf) i(vvco) i(vdiv) i(vbufi) i(vbufq) i(vtspc1) i(vtspc2) i(vdiv3) i(vtspcq) i(vbias)
quit
.endc
.end
