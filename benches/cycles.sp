* Nerquad ten reference cycles on transistors

.param band=3 vlock=0.9 trel=15n lead=0.5n cycles=10 tstop=400n tmax=8.33p
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam half={vdd/2}
.csparam high={vdd}
.csparam lead={lead}
.csparam cycles={cycles}

* supply and controls
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vb0 band0 0 {vdd*(band-2*floor(band/2))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd*floor(band/4)}
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})

* hold the PFD clear through the start
* The control section moves the release to 5 ns after the first feedback edge, so the first reference
* edge meets a clear detector.
vclear clear_source 0 pulse({vdd} 0 1 100p 100p 1 2)
rclear clear_source pfd_clear 500

* reference oscillator through its source impedance and the pad
* The control section places its first edge lead before the second feedback edge, which brings it to
* the PFD a small offset ahead of that edge.
vxo xo 0 pulse(0 {vdd} 1 300p 300p 4.7n 10n)
rxo xo ref_in 50
cpad ref_in 0 2p

* the PLL and the pin loads
xpll vdd 0 ref_in rst_n en cal pfd_clear band0 band1 band2 clk_i clk_q clk_cfg ref_ok up_late dn_late nerquad_pll
cload_i clk_i 0 100f
cload_q clk_q 0 100f

* start at the lock point with the tank kicked gently, as in the loop deck
.ic v(xpll.vpump)={vlock} v(xpll.vctrl)={vlock} v(xpll.xlf.c1top)={vlock} v(xpll.osc_p)={vdd/2+0.01}
+ v(xpll.osc_n)={vdd/2-0.01} v(xpll.up)=0 v(xpll.dn)=0

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(xpll.ref) v(xpll.fb) v(xpll.osc_p) v(xpll.osc_n) v(xpll.xlf.c1top) v(xpll.vctrl)

* run to the first feedback edge
stop when v(xpll.fb) > $&half
tran $&tmax $&tstop 0 $&tmax

* place the reference and the clear release from it, then run the cycles
let first = time[length(time)-1]
let reference = first + 10n - lead
let release = first + 5n
let finish = reference + (cycles + 0.3)*10n
alter @vxo[pulse] = [ 0 $&high $&reference 300p 300p 4.7n 10n ]
alter @vclear[pulse] = [ $&high 0 $&release 100p 100p 1 2 ]
delete all
stop when time > $&finish
resume
wrdata cycles_waves.txt v(xpll.ref) v(xpll.fb) v(xpll.osc_p) v(xpll.osc_n) v(xpll.xlf.c1top) v(xpll.vctrl)
quit
.endc
.end
