* Nerquad oscillator, behavioural model

* set tuning law
* Refit these values from the transistor oscillator benches. osc_phase.spice
* carries the same line and must be kept equal.
.param vco_f0=2.4g vco_kvco=62meg vco_band_step=0.015 vco_vmid=0.9

.subckt vco vdd vss osc_p osc_n vctrl band0 band1 band2 en cal ibias
.func clamp(x) {min(max(x, 0), 1)}
.func bit(x) {clamp(5*x - 2)}

* decode enable and band
benable enable 0 v = bit(v(en, vss)/v(vdd, vss))
bcode code 0 v = bit(v(band0, vss)/v(vdd, vss)) + 2*bit(v(band1, vss)/v(vdd, vss))
+ + 4*bit(v(band2, vss)/v(vdd, vss))

* compute frequency in GHz
bfreq freq 0 v = 1e-9*(vco_f0*(1 + vco_band_step*(3.5 - v(code))) - vco_kvco*(v(vctrl, vss) - vco_vmid))

* integrate phase in cycles
* The current is held at zero in the operating point, where the capacitor is open.
bphase 0 phase i = time > 0 ? 1e9*v(freq) : 0
cphase phase 0 1
rphase phase 0 1t

* drive differential sine
bosc_p osc_p vss v = v(vdd, vss)/2 + 0.5*v(enable)*sin(2*pi*v(phase))
bosc_n osc_n vss v = v(vdd, vss)/2 - 0.5*v(enable)*sin(2*pi*v(phase))

* load bias input
* 30 kOhm puts the pin near 0.6 V, where the diode-connected nfet would hold it.
rbias ibias vss 30k
.ends vco
