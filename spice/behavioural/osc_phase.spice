* Nerquad oscillator and feedback divider as one phase integrator, behavioural model

* Only the feedback edge leaves this block, so a run with it steps at the reference rate. The settle bench
* fits every parameter to the oscillator and divider benches at its corner: v0 to v20 and f0 to f20 are the
* tuning curve of the band in use, fast, pole and cin the tuning dynamics and the control input, edge and
* rout the divider's output edge.
.subckt osc_phase vdd vss vctrl fb
+ v0=0.40 v1=0.45 v2=0.50 v3=0.55 v4=0.60 v5=0.65 v6=0.70 v7=0.75 v8=0.80 v9=0.85 v10=0.90
+ v11=0.95 v12=1.00 v13=1.05 v14=1.10 v15=1.15 v16=1.20 v17=1.25 v18=1.30 v19=1.35 v20=1.40
+ f0=2.369g f1=2.372g f2=2.375g f3=2.378g f4=2.381g f5=2.384g f6=2.387g f7=2.390g f8=2.393g f9=2.397g
+ f10=2.400g f11=2.403g f12=2.406g f13=2.409g f14=2.412g f15=2.415g f16=2.418g f17=2.421g f18=2.424g
+ f19=2.427g f20=2.431g
+ fast=1 pole=1g cin=0.6p fnom=2.4g ratio=24 first=20n edge=140p rout=100
.func clamp(x) {min(max(x, 0), 1)}
.func ease(x) {0.5 - 0.5*cos(pi*clamp(x))}

* load the control input as the oscillator does
cin vctrl vss {cin}

* follow the tuning pole and zero
* eff moves at once by fast times a step of vctrl and follows the rest with the pole, so the zero lies at
* pole/fast. The operating point, where cslow is open, starts slow at vctrl.
bslow 0 slow i = 1n*2*pi*pole*(v(vctrl, vss) - v(slow))
cslow slow 0 1n
beff eff 0 v = v(slow) + fast*(v(vctrl, vss) - v(slow))

* tune, in GHz
bfreq freq 0 v = 1e-9*pwl(v(eff), v0, f0, v1, f1, v2, f2, v3, f3, v4, f4, v5, f5, v6, f6, v7, f7, v8, f8,
+ v9, f9, v10, f10, v11, f11, v12, f12, v13, f13, v14, f14, v15, f15, v16, f16, v17, f17, v18, f18,
+ v19, f19, v20, f20)

* integrate the phase deviation, in oscillator cycles
* Only the deviation from fnom is integrated and fnom times time is added exactly, so the phase keeps its
* precision over a long run. The current is held at zero in the operating point.
bdev 0 dev i = time > 0 ? (v(freq) - 1e-9*fnom) : 0
cdev dev 0 1n
rdev dev 0 1t

* divide, with the first rising edge at first
bcycle cycle 0 v = (fnom*(time - first) + v(dev))/ratio

* emit the feedback edge
* The sine of the divided phase crosses zero at each whole cycle, and the ease shapes an edge of edge/0.59
* in all, which is edge from 10 to 90%. The second factor holds fb low until the low half before the
* first edge.
bsource source vss v = v(vdd, vss)*ease(0.5 + sin(2*pi*v(cycle))/(2*pi*fnom/ratio*edge/0.59))
+ *ease((v(cycle) + 0.4)/0.3)
rout source fb {rout}
.ends osc_phase
