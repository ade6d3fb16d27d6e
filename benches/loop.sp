* Nerquad whole loop on transistors

.param band=3 vlock=0.9 trel=3n tref=1 tstop=2u tmax=8.33p clear=0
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

* reference oscillator through its source impedance and the pad
vxo xo 0 pulse(0 {vdd} {tref} 300p 300p 4.7n 10n)
rxo xo ref_in 50
cpad ref_in 0 2p

* the PLL and the pin loads
xpll vdd 0 ref_in rst_n en cal pfd_clear band0 band1 band2 clk_i clk_q clk_cfg ref_ok up_late dn_late nerquad_pll
cload_i clk_i 0 100f
cload_q clk_q 0 100f

* start at the lock point with the tank kicked gently, because a larger .ic
* across the coil starts it with a large current and stalls the first steps
.ic v(xpll.vpump)={vlock} v(xpll.vctrl)={vlock} v(xpll.osc_p)={vdd/2+0.01} v(xpll.osc_n)={vdd/2-0.01} v(xpll.up)=0 v(xpll.dn)=0

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(xpll.ref) v(xpll.fb) v(clk_i) v(xpll.xlf.c1top) v(xpll.vctrl) v(xpll.vpump) i(vsup)
tran $&tmax $&tstop 0 $&tmax
wrdata loop_waves.txt v(xpll.ref) v(xpll.fb) v(clk_i) v(xpll.xlf.c1top) v(xpll.vctrl) v(xpll.vpump) i(vsup)
quit
.endc
.end
