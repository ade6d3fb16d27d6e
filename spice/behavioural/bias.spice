* Nerquad bias, behavioural model

.subckt bias vdd vss en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark
.func clamp(x) {min(max(x, 0), 1)}
.func bit(x) {clamp(5*x - 2)}

* decode enable
benable enable 0 v = bit(v(en, vss)/v(vdd, vss))

* source block currents
bvco vdd ibias_vco i = 20u*v(enable)
bdiv vdd ibias_div i = 20u*v(enable)
bbufi vdd ibias_bufi i = 20u*v(enable)
bbufq vdd ibias_bufq i = 20u*v(enable)

* source pump reference
bicp vdd icp i = 50u*v(enable)

* drive park voltage
bpark vpark vss v = v(enable)*v(vdd, vss)*2/3
.ends bias
