* Nerquad oscillator and feedback divider as one phase integrator, behavioural model

* set tuning law
* Keep these values equal to those in vco.spice.
.param vco_f0=2.4g vco_kvco=62meg vco_band_step=0.015 vco_vmid=0.9

.subckt osc_phase vdd vss vctrl band0 band1 band2 rst_n fb
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}
.func bit(x) {clamp(5*x - 2)}

* decode reset and band
brun run 0 v = bit(v(rst_n, vss)/v(vdd, vss))
bcode code 0 v = bit(v(band0, vss)/v(vdd, vss)) + 2*bit(v(band1, vss)/v(vdd, vss))
+ + 4*bit(v(band2, vss)/v(vdd, vss))

* compute frequency in GHz
bfreq freq 0 v = 1e-9*(vco_f0*(1 + vco_band_step*(3.5 - v(code))) - vco_kvco*(v(vctrl, vss) - vco_vmid))

* integrate phase in cycles
* The current is held at zero in the operating point, where the capacitor is
* open, and the phase is pulled to zero in reset.
bphase 0 phase i = v(run)*(time > 0 ? 1e9*v(freq) : 0) - (1 - v(run))*1e10*v(phase)
cphase phase 0 1
rphase phase 0 1t

* emit edge every 24 cycles
* The sine of the divided phase gives edges of about 50 ps. The second factor
* keeps fb low from reset until the phase has passed 16 cycles, because the
* sine starts at zero.
bfb fb vss v = v(vdd, vss)*ease(0.5 + sin(2*pi*v(phase)/24)/0.05)
+ *ease((v(phase) - 16)/4)
.ends osc_phase
