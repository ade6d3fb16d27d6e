* Nerquad loop filter, behavioural model

.subckt loop_filter vdd vss vpump vctrl vpark cal
+ params: r1=10k c1=50p c2=1p r3=3k c3=2p
.func clamp(x) {min(max(x, 0), 1)}

* place zero and pole
rzero vpump zero {r1}
czero zero vss {c1}
cpump vpump vss {c2}

* add second pole
rctrl vpump vctrl {r3}
cctrl vctrl vss {c3}

* switch to park, 1 kOhm on
bcal calon 0 v = clamp(v(cal, vss)/v(vdd, vss))
bpark_zero zero vpark i = v(calon)*v(zero, vpark)/1k
bpark_pump vpump vpark i = v(calon)*v(vpump, vpark)/1k
.ends loop_filter
