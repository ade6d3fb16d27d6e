* Nerquad output buffer, behavioural model

.subckt out_buffer vdd vss in_p in_n out ibias
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}

* convert to full swing
* The output reaches a rail at 0.45 V of differential input.
bout out vss v = v(vdd, vss)*ease(0.5 + v(in_p, in_n)/0.9)

* load bias input
* 30 kOhm puts the pin near 0.6 V, where the diode-connected nfet would hold it.
rbias ibias vss 30k
.ends out_buffer
