* Nerquad oscillator, behavioural model

* set tuning law
* From the osc bench at tt, schematic: band 3 runs at 2.392 GHz at 0.9 V and locks at 1.006 V with
* +72 MHz/V, and each code lowers the frequency by 1.5%. nerquad/swap.py holds a copy of these values.
.param vco_f0=2.374g vco_kvco=72meg vco_band_step=0.015 vco_vmid=0.9

.subckt vco vdd vss osc_p osc_n vctrl band0 band1 band2 en cal ibias
.func clamp(x) {min(max(x, 0), 1)}
.func bit(x) {clamp(5*x - 2)}

* decode enable and band
benable enable 0 v = bit(v(en, vss)/v(vdd, vss))
bcode code 0 v = bit(v(band0, vss)/v(vdd, vss)) + 2*bit(v(band1, vss)/v(vdd, vss))
+ + 4*bit(v(band2, vss)/v(vdd, vss))

* compute frequency in GHz
bfreq freq 0 v = 1e-9*(vco_f0*(1 + vco_band_step*(3.5 - v(code))) + vco_kvco*(v(vctrl, vss) - vco_vmid))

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
