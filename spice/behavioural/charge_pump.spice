* Nerquad charge pump, behavioural model

.subckt charge_pump vdd vss up upb dn dnb cal icp vpump
+ params: current=500u
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}

* sense switch levels
* The current follows the up and dn edges linearly, so equal edges give equal charge.
bup_on upon 0 v = clamp(v(up, vss)/v(vdd, vss))*(1 - v(calon))
bdn_on dnon 0 v = clamp(v(dn, vss)/v(vdd, vss))*(1 - v(calon))
bcal calon 0 v = clamp(v(cal, vss)/v(vdd, vss))

* limit at the rails
* The current is zero at a rail and full 0.1 V away from it.
bhead headroom 0 v = ease(v(vdd, vpump)/0.1)
bfoot footroom 0 v = ease(v(vpump, vss)/0.1)

* source on up, sink on dn
bsource vdd vpump i = current*v(upon)*v(headroom)
bsink vpump vss i = current*v(dnon)*v(footroom)

* load reference input
* 14 kOhm puts the pin near 0.7 V, where the diode-connected nfet would hold it.
ricp icp vss 14k
.ends charge_pump
