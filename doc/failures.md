# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix. Runs are schematic simulations at the corner named, or model runs.

## Bias

**Parallel devices through mult.** An nfet written with mult=4 carried the current of one device, so the beta multiplier's K was 1 and the core sat at 1.7 uA (tt). The kit's device and resistor subcircuits use mult only to scale mismatch. The fix repeats the instance (or uses m= on the kit's subcircuit) wherever parallel devices are meant.

**Headroom of the standard pfet.** A core of pfet_01v8, whose threshold is near 1.0 V, collapsed to 5 uA at ff_cold. The mirrors now use pfet_01v8_lvt at about 0.75 V of gate-source voltage.

**Zero-current state.** Without a start-up circuit the beta multiplier settled at 0.4 uA. A weak pfet now raises a kick node that pulls vbp and vbn together until vbn rises, and en low holds it off.

**Compliance against start-up time.** Outputs of w=10 l=1 lost 12% of their current from 0.3 V to vdd - 0.4 V. Outputs of w=40 l=4 held it but stretched start-up to 1 us through the gate load on vbp. Devices of w=30 l=3 meet both.

**Pump reference 1% high.** Op-amp offset from load devices far from the output voltage, length modulation in an l=1 mirror and switch resistance in the divider added up. The fix matches the load voltage, uses l=4 in the mirror, widens the switch and shortens the bottom divider unit.

**Leaking divider switch.** A low-threshold pfet as the divider switch raised the power-down current to 110 nA at ss_hot. A standard-threshold pfet brought it back to 17 nA.

**Park voltage for a rising tuning curve.** With the oscillator's gain now positive, a band search that ends in the lowest band still fast at vdd/3 left most lock points below the window. The park divider now taps two thirds of vdd (1.189 V at tt, 1.130 V at ss_hot and 1.249 V at ff_cold, schematic, bias bench).

**Park gates nearly off at vpark.** The bias bench loaded vpark with 1 kOhm and 51 pF, so the filter's park gates were never simulated with vpark on them. With the real filter parked (cal high, as the sequencer holds it while the blocks start), the pfet_01v8 gates, whose threshold is near 1 V, and the nfets, with about 0.6 V of drive, left 10 kOhm to 1.3 MOhm near 1.0 to 1.15 V. vctrl then came within 1% of vpark only 2.6 to 3.2 us after en, past the 2 us that calibration waits, and not within 10 us at ss_cold (10 us scratch bias benches, schematic). The pfets are now pfet_01v8_lvt of l = 0.35 (w = 16 at C1 and 2 at vpump) and the nfets l = 0.15. vctrl now parks within 1% by 702, 944 and 506 ns at tt, ss_hot and ff_cold (bias bench on the park branch, schematic), and project row filter_park holds it at 2 us. With cal low the new gates leak at most 3.3 pA at ss_hot, under 1e-4 ps of static phase error.

**Final value taken on a moving filter.** The bias bench took each output's final value as the mean of the last 400 ns of a 3 us run, while C1 was still 9.4 mV from vpark. It now also averages the same span 1 us earlier, and withholds the start-up times when any output moved by more than a tenth of the 1% band between the two.

## Loop model

**Cached step never used.** The model compared the interval with the cached step after a subtraction that rounding made unequal, so every interval recomputed the matrix exponential and a 2 us run took 0.5 s. The step length is now taken directly and lands exactly on event times.

**Drifting feedback edges.** Setting the phase to the exact multiple of 24 at each feedback edge dropped the root finder's residual, and the edges drifted by 156 as over 2000 of them. The residual is now carried into the phase, which holds the last edge within 1 as.

**Slow root finding.** A Newton step that landed on the end of its bracket was bisected before convergence was tested, which took about 23 steps an edge. Convergence is now tested first.

**Filter fit that bounded nothing.** Fitted over 10 kHz to 1 GHz, the five-element filter missed the measured impedance by 7.4% at 6.3 MHz, within a decade of the 1.85 MHz crossover, and the fit error was printed but held to nothing (model bench at tt on commit 00ad62f, first-cut pump idle on vpump, schematic). Bandwidth and phase margin now come from the measured impedance directly (1.85 MHz and 64.6 degrees in that run, against 1.87 MHz and 63.0 degrees from the fit), and the project row filter_fit holds the fit within a decade of the crossover to 5%. A test shows that a doubled transimpedance fails that bound.

**Matrix exponentials on every core.** The event-driven model's 7 by 7 matrix exponentials took 5 ms each instead of 25 us when numpy had started OpenBLAS on all threads, because the tests imported numpy before nerquad set one thread, and a 2 us run took 6.8 s. tests/conftest.py now sets one thread before numpy loads.

**Filter fit against the new pump's idle output.** With the pump that sources on up, the five-element fit still misses the measured impedance by 5.2% near 6 MHz, within a decade of the 1.86 MHz crossover (model bench at tt on commit 5fd0e00, schematic). Taken apart, the vctrl node is a clean 1.11 pF, but the shunt at vpump moves from 1.92 pF at 10 kHz to 1.76 pF at 1 MHz and 2.08 pF at 10 MHz, with -8.5 uS near 6 to 10 MHz, so the idle pump's output is active there and no passive five-element network follows it. A sixth element, a pole on that shunt, brings the fit to 2% but trades R3 against C3, which the band cannot tell apart. The fit's loop figures stay within 0.01 MHz and 0.9 degrees of those from the measured impedance, and the row filter_fit is left to show the miss.

**Filter fit against the pump's idle output, mended.** The replica amplifier bootstraps the idle pump's off switches below its unity gain of 1 to 2 MHz, so the capacitance that the idle pump shows at vpump rises above it, from 0.97 pF at 1 MHz to 1.27 pF at 10 MHz with -7.8 uS at tt (idle sweep of pump_ac.sp in the model bench at tt, commit e18b9dd, schematic). The filter is now measured without the pump, with the oscillator's input and its own wiring, and the five-element fit lies within 0.75% of it from a decade below to a decade above the crossover at tt. The loop takes the pump as a shunt of Y_idle + d (Y_up + Y_dn - 2 Y_idle) at vpump, d the both-on duty, in its margins and noise shaping. The state-space and event-driven models cannot hold measured data, so they carry the idle pump as its capacitance at the crossover on C2 (0.98 pF at 1.88 MHz at tt) and leave out its conductance and the switches' share.

**Detector beyond its linear range.** The model's type-4 detector ends both pulses both_on after the later edge and takes the next edge at once. The pump's characteristic loses the edge that falls in the reset at ±9 ns, where it gives 228 uA against the model's 460 uA, so the largest gap is 46% of Icp, and 2.7% within ±5 ns (model bench at tt on commit 5fd0e00). The model does not carry that loss, which matters only in frequency acquisition. The check now runs in the pump bench, which already holds the characteristic over ±9 ns, with its own currents and both-on time at the middle control point: 45.4, 43.5 and 47.5% at ±9 ns and 2.1, 2.1 and 2.3% within ±5 ns at tt, ss_hot and ff_cold (CI run of commit fc21b5d, schematic). The model bench compares its detector with its own timing run within ±1.9 ns at the lock point (1.1 to 1.5%).

**Drift margin carried to 10 V.** The drift model continued each band with its end slopes up to 10 V past the window and solved the blend of its two temperature ends there, so a band that no longer reached its target printed -7947 mV at tt (model bench at commit 5fd0e00). The lock point is now solved on the measured curves where the band reaches the target, and is otherwise carried past the window's nearer edge once, by the blend's slope there, and the bench prints how far the band falls short. The drift behind the figure is real in the schematic. At tt process and 1.8 V, bands 0, 1, 2, 5 and 6 run 128 to 178 MHz (5.4 to 6.8%) lower at 85 C than at -40 C at 0.9 V, about four band steps, so a band that calibration picks at one end misses its target at the other by far more than its own span (band 6 falls 125.5 MHz short, -7847 mV, model bench at tt, commit e18b9dd). In the same run the oscillator draws 1.25 mA at -40 C and 1.95 mA at 85 C in band 2, which at the tail sensitivity of -94.5 MHz/mA measured at tt accounts for about 66 MHz of that band's 159 MHz. The stretch row drift stays missed.

**Filter bench's lock point moved by leakage.** benches/model_filter.sp held vpump at the lock point through 1 TOhm, and the off park gates' junctions and gmin moved it to 0.921, 1.025 and 0.948 V for lock points of 1.002, 0.667 and 0.958 V. The hold is now 1 GOhm, which keeps it within about 2 mV. At ss_hot the model's bandwidth and margin moved from 1.689 MHz and 66.7 degrees to 1.679 MHz and 65.6 degrees (model bench on the park branch).

**Pump states of the admittance bench.** benches/pump_ac.sp set up and dn from `$&vdd` after the idle ac run, where the supply's vector holds its AC value (0). The up sweep therefore ran with both source switches off and the dn sweep with the source cut (tt lock point, 1 MHz: 6.35 uS and 1.01 pF against 14.6 uS and 2.26 pF in the right state). At the ss_hot lock point the cut dn state read -82.8 uS and 12.3 pF, which held the model's phase margin at 63.9 degrees where the right states give 68.1 (model bench on commit cca35b0 against the loads branch). The states now come from the supply kept after the first operating point, and the bench fails unless each state puts +Icp, -Icp or nothing into vpump within 5%, with current in both source and sink.

**Drift margin extrapolated past the window.** The mend above still carried a band past the window's nearer edge by its end slope, nearly flat at the top of band 6 at 85 C, so drift_margin_mv placed the lock point at 9.25 V and ranked the cases by that distance (-7847 mV at tt). The margin now stays inside the window and reads minus the window's width once the band leaves it, drift_shortfall_mhz beside it gives the miss at the nearer edge, and the worst case is the largest shortfall. In the same old run a part calibrated at 85 C in band 0 already missed by 156.2 MHz, more than band 6's 125.5 MHz.

**Short runs misread the band edges.** The drift run now judges the far temperature from 5 ns runs at the window edges and sweeps only the bands that can give the worst miss. A 5 ns run reads a band up to 10.3 MHz off its sweep (ss_hot, -40 C) because the varactor gates are still settling, so the short runs only pick the candidates, within 15 MHz of the worst, and their bands are swept before the figure is given. A copy that swept every band gave the same figures at the three corners. The targets at the far temperatures still come from 5 ns runs at vpark and inherit up to that misread, which is listed (find_drift_targets).

## Dividers and reference receiver

**Chain bench driver too weak.** An inv_1 and inv_4 driver into 100 fF swung only 1.29 V at 1.2 GHz at ss_hot, and the divider seemed to stop at 1.8 GHz. The driver was the limit. An inv_2 and inv_8 driver swings rail to rail, and the chain then divides up to 2.2 GHz.

**Parameters in control statements.** Measures written with `{vdd/2}` failed with a syntax error, because ngspice does not expand parameters inside `.control`. The benches pass values in with `.csparam`.

**Missing-reference timer too slow.** A 105 kOhm timer resistor gave 67 ns at ss_hot, too close to the 100 ns limit. An 80 kOhm resistor gives 29 to 50 ns over the corners.

**Glitch count blind to a stuck-low ref_ok.** With ref_ok never rising, the glitch count reads 0. The fall and rise measures then fail, which voids the run instead of passing it.

## Oscillator

**Parallel devices through mult.** As in the bias block, mult= changed only the mismatch term, so the tail first carried 1/200 of its current. Wide multi-finger devices and repeated instances are used instead.

**Conditional decks.** `.if` and `.else` in a deck that includes the kit's combined models fail with "Undefined parameter rrdl". The divider's `.ac` deck of the osc bench is therefore a template in nerquad/osc.py.

**Too little tank capacitance.** The first draft oscillated at 5.3 GHz because the devices gave only 0.2 pF differential. Wider long-channel pairs made the frequency move 6% per 0.15 V of swing. Fixed nfet gate capacitors and a pair of L = 0.3 um fixed both.

**Varactor slope.** A pfet_01v8 varactor with its gate biased at vss was flat at the low end of the window (70% slope spread). A pfet_01v8_lvt varactor with 0.12·vdd of gate bias and a 1.8 pF coupling MIM gave 17 to 21% over the corners, but the specification names pfet_01v8, and the gate network settled in about 0.5 us (see the start charge and slope notes below for the present varactor).

**Tuning history.** Stepping vctrl through one long transient gave curves that depended on the step history by 3 to 4 MHz, because a vctrl step couples onto the varactor gates, which recovered through 200 kOhm in about 0.4 us. Every tuning point then started from its own operating point, until the gates settled in nanoseconds (see ramped tuning curves below).

**Bank off-state bias.** Plates of off units biased at vdd put 2.45 V across the off switch. They were then set at vdd/2 by a divider for each bit, with clamps for fast turn-on, and each divider had its own en return switch, because a shared one joined the dividers (see slow plate bias below for the present bias).

**Supply pushing of the first core.** With the tail at the bottom and regular pfets on top, the tank's DC level followed vdd, the tail left saturation at ss_hot and ff_cold, and the swing was voltage-limited, which gave -239 MHz/V at tt. The tail source now sits at the top, the cross-coupled pfets are low-Vt in a well on the tail, and every DC level of the core is referred to vss. A first version of that core with a plain nfet mirror still pushed -55 MHz/V at tt and -59 MHz/V at ss_hot (scratch transients of the osc deck at 1.755 and 1.845 V), because the tail current rose 2.1% for 5% of supply and the frequency falls 0.1% for each 1% of current. A cascoded mirror and narrower pfets brought it to -29 to -33 MHz/V over the corners (osc bench). Most of what is left comes through the bias block's own 20 uA, which rises 1.1% over the same step.

**Lossy accumulation capacitors.** pfet_01v8 devices with their well on vss, meant as fixed tank capacitance in accumulation, have a Q of 2.4 at 2.4 GHz in the kit's model, and the oscillator did not start (scratch .ac and transient at tt). The fixed capacitance is now nfet_01v8_lvt gate, whose Q is above 500.

**Varactor slope with long gates.** A pfet_01v8 varactor of l = 0.5 with its gates at 0.93 of the tail voltage gave a slope spread of 37 to 41% over the corners (scratch sweeps at tt, ss_hot and ff_cold). At l = 0.35 the accumulation-to-depletion edge is wider and lies higher, so the gates now return to the tail itself, which puts the edge in the window at every corner, and the spread is 27 to 32%.

**Slow plate bias.** Bank plates biased through 40 kOhm from a divider of about 50 kOhm settled over some 40 ns after the start, because the swing rectifies at the switches' junctions, and moved the frequency by about 60 ppm between 20 and 100 ns (scratch transient at tt, band 3). The plates now return to the output of a band driver that runs from the tail, and the frequency settles within about 20 ns.

**Band driver latched half on.** When the switch gates were driven from the plate-bias node, the plate resistors and the clamps loaded that node into a stable state with both at about 0.85 V, and every unit was half on in the operating point. The switch gates now have their own inverter pair from the band input.

**Bank switch oxide.** With the switch gates at vdd and the on plates held at vss, the plate ripple of about 35 mV put more than vdd across an on switch's gate at ff_cold. The band drivers now run from the tail, so an on switch sees about 1.3 V.

**Ramped tuning curves.** A tuning curve taken on one 20 ns ramp of vctrl read up to 1.7 MHz low against separate runs, because the frequency lags vctrl by about 0.6 ns, and the error halved with a ramp of half the rate (scratch runs at tt). The bench now ramps up and back down and takes the mean, which agrees with separate runs from their own start within 0.5 MHz.

**Operating point through 1 TOhm.** A control voltage set in the operating point through 1 TOhm came out 0.7% low, because the junctions' gmin of the filter's switches draws against it. The bench now sets it through 1 GOhm.

**Start charge on a floating filter.** When the swing builds up, the varactors move about 40 fC into vctrl, from their rectification and from the drop of the tail that biases their gates. On the whole filter, floating as in the loop run, this charge leaves through R1 with a time constant near 30 ns, and the frequency moved by -15, -101 and +174 ppm between 20 ns and 1 us at tt, ss_hot and ff_cold (osc bench, lock band and lock point). Both parts scale with the varactor's own C-V slope, and their balance changes with the corner, so a bias that cancels them at one corner fails at another. The drift row therefore holds vctrl through the filter's R3 and C3 with the pump's side held, where this charge settles within about 7 ns, and the oscillator's own nodes are what it measures.

**Coarser steps in the drift runs.** At 25 steps a cycle in place of 50, the 1 us drift run read 25.0 ppm at tt against 25.5 ppm, but 25.7 ppm at ss_hot against 45.2 ppm, and the drift after cal falls read -17.8 ppm at tt against -5.9 ppm (scratch runs of start_drift with a 16.7 ps step, lock band and lock point, schematic). Device bypass cut the run's time by 31% and read 72.2 ppm at ss_hot. Both drift runs keep 50 steps a cycle and no bypass.

**Drift run continued from a saved state.** A drift run at tt continued from the node voltages and coil current that an earlier run left at 25 ns (wrnodev, then uic) ran 47 ppm slower than the uninterrupted run for the 20 ns that were compared, and the tail mirror's gate stood 0.17 mV off at the restart and recovered over tens of nanoseconds (scratch decks, schematic). The drift run therefore stays one transient.

**Tail noise in the jitter.** The first random-jitter estimate was 3.73 ps at tt, 3.31 ps at ss_hot and 3.59 ps at ff_cold, with 3.69, 3.24 and 3.56 ps of it from the tail (model bench on the model branch at commit 5fd0e00, schematic noise). The frequency falls by 82 to 95 MHz for each mA of tail current, and the tail's gate followed its diode directly, so the noise of the reference mirror, multiplied five times into the tail diode, reached the tank unfiltered inside the loop band. A low-pass on the tail gate (about 400 kOhm of res_high_po and 60 pF, a pole near 6 kHz) now takes that noise off, and the mirror feeds the diode 80 uA in place of 320 uA, a twentieth of the tail. The filter would hold the tail off for tens of microseconds after en, so two switches bypass it while cal is high, and the gate follows the diode within about 0.2 us of the bias. A first version with res_xhigh_po gave 0.43 ps at tt in a scratch estimate with a hand-set loop (tail 0.22 ps). The version on main gives 0.390 ps at tt, 0.498 ps at ss_hot and 0.343 ps at ff_cold (model bench at each corner, code of commit e18b9dd, schematic), and every osc row still holds at the three corners (osc bench, schematic).

**Fixed MIM counted with the devices.** With a quarter of the fixed tank capacitance moved to MIM (commit 2116491), the osc bench's tank breakdown took the new MIM as what was left after the varactor, bank and load, so tank_devices_ff held 134 fF of MIM and tank_mim_pct left it out. The breakdown now reads the fixed MIM from its own currents, prints it as tank_fixed_mim_ff (133.6 fF at tt) and counts it in the MIM share (23.4% at tt, `signoff sim signoff/nerquad.toml osc --corner tt` on commit 4939ba2, schematic). These figures are printed and judged by no row.

**Temperature drift by part.** At tt and 1.8 V, band 2 at vctrl 0.9 V ran at 2.5149 GHz at -40 C and 2.3583 GHz at 85 C, 156.6 MHz apart, and the tank's capacitance grew from 994.6 to 1130.4 fF (scratch copies of the osc deck on commit 0221aa4, with an ammeter on every device terminal at the tank and each part's capacitance taken from its current at the oscillation tone, schematic). The cross-coupled pfets gave +98.4 fF, the nfet_01v8_lvt gate capacitors +37.7 fF, the nfet pair +5.3 fF, the divider +1.3 fF and the wiring with the coil's oxide branch +1.3 fF, while the bank gave -0.1 fF and the varactor -8.1 fF. The kit's MIM has no temperature coefficient, and the coil model has none either. The beta multiplier's 15.2 uA at -40 C became 23.9 uA at 85 C, so the core drew 1.25 and 1.94 mA. With the oscillator's reference forced to 15.19 uA at 85 C the band ran at 2.4200 GHz, so the tail current carried 62 MHz of the drift (the pfet pair's +42.6 fF of it) and the devices at fixed current carried 95 MHz (pfets +55.9 fF, gate capacitors +37.8 fF, varactor -20.2 fF). At fixed current the pfets' inversion charge still grows as their mobility falls, so a current that falls as the mobility does can take out most of both of the pfets' shares. With MIM in place of the gate capacitors, the reference had to fall to 10 uA at 85 C, 0.66 of its value at -40 C, for the band to hold its frequency (2.4906 against 2.4918 GHz).

**Oscillator reference that falls with temperature.** Every run of the three attempts was on commit 0221aa4 with the attempt's changes uncommitted. The first attempt fed the oscillator from its own reference in the bias block, the gate-source voltage of a wide nfet_01v8_lvt in weak inversion across 23.5 kOhm of n-diffusion, with the beta multiplier's start-up and power-down. It gives 24.3, 19.9 and 16.7 uA at -40, 27 and 85 C at tt, and 17.3 uA at ss_hot and 23.8 uA at ff_cold. The bias rows held (startup 681, 912 and 492 ns at tt, ss_hot and ff_cold, icp_r1 unchanged, `signoff sim signoff/nerquad.toml bias --corner tt,ss_hot,ff_cold`). In the scratch decks band 2 at 0.9 V then drifted by -26 MHz. The model bench at tt gave bands 1 to 4 drifting by -36.7 to -46.6 MHz at the window edges, and drift_margin_mv stayed at -1000 mV with a shortfall of 27.5 MHz, for band 1 calibrated at 85 C and cooled to -40 C (`signoff sim signoff/nerquad.toml model --corner tt -j 2`, bias change alone, schematic). Bandwidth, phase margin, oscillator gain and jitter were 1.638 MHz, 67.4 degrees, 65.0 MHz/V and 0.367 ps. In the scratch decks the pfets' share fell to +16.4 fF, and the nfet gate capacitors' +31.7 fF, which no current moves, was then the largest, against -26.1 fF from the varactor. The osc bench at tt gave bands from 2.2275 to 2.5299 GHz, an overlap of 39.1%, 63.6 MHz/V at the lock point, pushing of 15.6 MHz/V against 28.8 on main, 1.755 V of oxide and a start drift of 27.0 ppm (`signoff sim signoff/nerquad.toml osc --corner tt -j 1` on a copy of the worktree with this change, schematic, divider extracted).

**MIM fixed capacitors.** The second attempt kept that reference and replaced the nfet_01v8_lvt gate capacitors with 23 by 23 um MIMs, equal to the gates' capacitance at 27 C. In the model bench at tt the window edges of bands 1 to 4 drifted by only -5.7 to +0.4 MHz, but drift_margin_mv was still -1000 mV, with a shortfall of 0.04 MHz before any drift: calibrated at -40 C for 2.4315 GHz, band 1 gave 2.4316 GHz at the window's bottom. At -40 C the new reference raises the tail, and with it the varactor gates, by about 0.15 V against main (1.36 against 1.21 V in the scratch decks), so band 1 tuned 50.1 MHz over the window there against 57.8 MHz at 27 C, and its tuning below vpark no longer spanned the band step. Bandwidth, phase margin, gain and jitter were 1.551 MHz, 67.2 degrees, 61.4 MHz/V and 0.359 ps (model bench at tt, schematic). The osc bench at ss_hot and ff_cold showed the other cost: the MIM's high corner now acts on a larger share of the tank, and the bands fell to 2.1614 to 2.4591 GHz at ss_hot, against 2.193 to 2.526 GHz on main (CI run of commit c4fb4cf), so osc_high was missed by 0.9 MHz, while ff_cold gave 2.3074 to 2.5890 GHz, overlaps of 26.9 and 42.9%, pushing of 17.5 and 15.5 MHz/V, oxide of 1.702 and 1.854 V and start drifts of 80.0 and 2.7 ppm (`signoff sim signoff/nerquad.toml osc --corner ss_hot,ff_cold -j 2`, schematic, divider extracted). At tt the bands ran from 2.2364 to 2.5259 GHz with an overlap of 36.2%, 60.9 MHz/V at the lock point, pushing of 15.6 MHz/V, 1.762 V of oxide and a start drift of 27.4 ppm (osc bench at tt on a copy of the worktree).

**Wider varactor against the calibration margin.** The third attempt kept both changes and widened the varactor to w = 100 with 38 by 38 um of coupling MIM, 25% more, so that each band tunes more than its step below vpark at -40 C as well. The fixed MIMs went down to 22.3 by 22.3 um, and the two changes together lift the top of band 0 at ss_hot by about 29 MHz (scratch decks). The model bench at tt then met the drift row, with drift_margin_mv at +15.5 mV. Its worst case was band 3 calibrated at 85 C for 2.4286 GHz and cooled to -40 C, where the lock point rose to 1.385 V, and the window edges of bands 2 to 4 drifted by -4.7 to +3.1 MHz. Bandwidth, phase margin, gain and jitter were 2.040 MHz, 63.4 degrees, 84.2 MHz/V and 0.371 ps (model bench at tt, schematic). The osc bench gave the ranges below (`signoff sim signoff/nerquad.toml osc --corner ss_hot,ff_cold,tt -j 2`, schematic, divider extracted).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands in the window (GHz) | 2.2448 to 2.5529 | 2.1712 to 2.4884 | 2.3138 to 2.6129 |
| smallest overlap (%) | 47.5 | 40.3 | 52.7 |
| gain at the lock point (MHz/V) | 82.9 | 87.2 | 73.6 |
| pushing (MHz/V) | 16.3 | 18.4 | 15.7 |
| oxide (V) | 1.762 | 1.704 | 1.852 |
| start drift (ppm) | 68.6 | 181.1 | 12.4 |

The start drift missed its row at ss_hot. Gate resistors of about 1.5 kOhm (l = 4.2) brought the gates' time constant there from 8.5 to 7.1 ns, but the start drift only to 147.9 ppm (osc bench at ss_hot), while the model bench at tt gave +40.4 mV of drift margin, 2.066 MHz, 63.2 degrees, 85.6 MHz/V and 0.372 ps. At ss_hot the same variant still gave -910 mV, with band 0 calibrated at -40 C for 2.4195 GHz lying 11.3 MHz above it at the window's bottom before any drift, while its edges drifted by -9.8 to +10.2 MHz, and 2.003 MHz, 62.5 degrees, 88.0 MHz/V and 0.505 ps. At ff_cold the model bench stopped on a tuning curve of band 6 at 85 C that was not monotonic, so it gave no figures there (`signoff sim signoff/nerquad.toml model --corner ss_hot,ff_cold -j 2` on a copy of the worktree). A rerun of that ss_hot drift deck with more nodes saved showed vctrl 1.15 mV below its final value at 20 ns and the varactor gates 1.3 mV above the tail, both settled by 50 ns, after which the frequency held within 6 ppm to 1 us. This is the start charge described under "Start charge on a floating filter". The wider varactor moves more charge into vctrl through R3 and converts it with a gain 25 to 30% higher, and the lock point at ss_hot moved to 0.70 V, against 0.96 V in the second attempt. The circuit therefore stays as it was. Meeting both rows with the wider varactor needs vctrl to settle well inside 20 ns after the start, for example with the lower R3 and larger C3 proposed under "Start drift read on a settling start charge".

## Behavioural closure

**XSPICE stall.** A first behavioural loop built from XSPICE digital models stopped advancing at 125.42 ns without an error. The stall moved with the time step, which points to an event landing within rounding on an analog time point. Every behavioural block is now built from B-sources and state capacitors.

**Counter stuck at mid levels.** Without regeneration, a reset release left intermediate values in the behavioural div3 that decayed and stopped fb. Latch data now passes through a clamp of 2x - 0.5, which restores rail levels.

**Advanced PFD edges.** The behavioural PFD's state began to move during the input edge, which moved up and dn by about 1 ps. The state is now set only once the input is fully high.

**Repeated time points.** Steps of a few fs near 2 us printed as equal times with eight digits, and the measurement refused the table. Every run now writes 15 digits, and the reader drops time points that are still repeated.

## Quadrature divider and output buffers

**Parallel devices through mult.** The first divider drew 59 uA because mult= only scales mismatch. Total width with fingers is used instead.

**Fingered devices of 6 um.** A total width of 6 um with more than one finger stops ngspice at ff_cold with a model parameter error (u0 not positive in that bin at -40 C). That width is avoided with fingers.

**Divider stuck balanced.** At ss_hot with a 0.4 V clock, the symmetric bench started balanced and never toggled. The bench kicks i_p with 200 uA for 100 ps at the start.

**Starved tail at ss_hot.** A clock pair of regular nfets 8 um wide at the tank's common mode pushed the tail into triode, with 1.2 mA and a small swing. An lvt pair 12 um wide cured it, but its mismatch gave 3.3 ps of quadrature error at ss_hot, so the pair is now regular nfets 24 um wide.

**Latching keepers.** Keepers on the buffer's first-stage outputs overpowered inverters driven by a ±0.24 V input, and clk_i stuck. Weak keepers now sit after the second stage only.

**Glitch in the duty cycle.** The AC-coupled single-ended input saw the divider's clock-overlap glitch, which spread the duty cycle over 45.2 to 54.6% in the mismatch run. A limiting preamp before the coupling brought it to 47.5 to 51.6%.

**Buffer delay tracking its bias.** The buffer delay moved 0.7 ps per mV of bias-unit offset, so the bias unit was made larger.

**Mismatch results that differed.** Scratch runs without ngspice's HSPICE-compatible mode gave other mismatch samples than signoff's runs (0.35 ps against 2.57 ps for one seed). Every run of the project now sets `ngbehavior=hsa`, as signoff does for this kit.

**Measure results read as figures.** Every `meas` in a control section prints `name = value`, which signoff took as figures. The benches send those lines to /dev/null, and a failed measure leaves a sentinel that stops the run with an error.

**Clock at vdd/2.** The divider and buffer benches drove cml_div2 at vdd/2 with a swing that followed the supply, from 0.4 V a side at ss_hot to 0.8 V at ff_cold. The rebuilt oscillator's tank sits at 0.69 to 0.76 V with 0.42 to 0.55 V a side over every band and the whole window, set by the corner rather than the supply (scratch sweeps of the osc deck, schematic), so the benches clocked the divider 0.12 to 0.26 V above the tank's common mode. Both benches now take each corner's lowest common mode and smallest swing. The worst of 30 samples of quadrature at tt rose from 1.47 to 1.97 ps, and every binding row of both benches still holds, while the stretch row at the pins stays missed at 7.19 ps (signoff sim of each bench at the three corners, schematic).

**Tail in triode at the tank's common mode.** At ss_hot, 0.74 V of common mode and 0.42 V of swing leave the divider's tail at 0.12 V on average against a saturation voltage of 0.17 V, and at 0.06 V at each clock crossing, so each latch draws 0.73 mA where it drew 0.83 mA at vdd/2 (scratch probes of the divider deck, schematic). The divider still divides on 0.125 V of swing at 2.4 GHz and up to 8 GHz at 0.42 V, and the rows hold, so the block is unchanged. A wider clock pair would add its gate capacitance to the tank and move the bands.

**Pin quadrature set by the buffers.** The stretch row quadrature_pins read 5.48 ps at worst of 30 samples at tt (sample 5, six samples over 4 ps) while the divider's own outputs gave 2.03 ps (`signoff sim signoff/nerquad.toml divider --corner tt --samples 30 -j 2` on commit 0221aa4, divider extracted, buffers schematic). To split the pin skew by stage, each sample's deck was rerun in a scratch copy with mult=1e12 on every device but one group, which keeps that group's mismatch alone because the kit's mult scales only mismatch. Taken as the rms over the 30 samples of each group's share of the mean pin skew, the input inverters gave 1.30 ps, the trip point replica 1.01 ps, the keepers 0.86 ps, the bias mirror 0.82 ps, the second stage 0.80 ps, the third stage 0.60 ps and the preamp pair 0.54 ps, for 2.46 ps in all, with 0.79 ps from the divider and what does not add linearly. The input gate slews at only 4.0 mV/ps at its crossing (0.6 V of preamp swing into about 50 fF), so each mV of threshold offset between an input inverter and its replica costs 0.25 ps. The stages after it fail through their drive, because the small second stage and keepers (wn 2 and 0.5) carry 6 to 15 mV of threshold sigma and the second stage alone takes 59 ps.

**Attempt 1, a faster input gate.** The preamp tail was doubled to 960 uA with the loads halved to 0.63 kOhm, which keeps the 0.6 V swing and doubles the slew at the input gate, and the replica, which loads no signal node, took twice its area. The pin figure fell only to 5.17 ps at worst (sample 27, one sample over 4 ps), with the core at 1.99 ps and duty at 51.70, 52.34 and 50.82% at tt, ss_hot and ff_cold (divider bench as above on the quad branch, and both benches at the three corners with no mismatch). Over the ten worst samples the replica's share fell from 1.10 to 0.36 ps and the pair's from 0.53 to 0.16 ps, as the faster slew expects. The input inverters' share fell only from 1.50 to 1.04 ps, because part of it comes from their drive into the second stage, and the keepers' share rose from 0.99 to 1.32 ps, so the stages after the gate then set the skew. The row stayed missed.

**Attempt 2, self-biased input inverters.** Attempt 1 was kept, and the replica was replaced by a 28 kOhm resistor from each input inverter's output to its own gate. Each inverter then sits at its own threshold, so its threshold mismatch no longer meets a replica's, and the replica's 107 uA are saved. The row was met at 3.76 ps at worst (sample 20, none over 4 ps), with the core at 1.89 ps, duty at 51.61, 51.96 and 51.16% at the three corners and 51.29 to 52.11% over 30 samples at tt. Taking the replica out shifts the random draws of every later device, so these samples cannot be compared one by one with those before. The ten worst samples put the keepers at 1.20 ps, the third stage at 0.94 ps and the second stage at 0.78 ps, against 0.42 ps for the input inverters. The margin of 0.24 ps was too small to keep.

**Attempt 3, area in the stages after the gate.** On attempt 2, the keepers took twice their width and length (the same strength at four times the area) and the second and third stages twice their width. The row is met at 3.48 ps at worst of 30 samples at tt (sample 20, next 2.37 ps, and 3.50 ps settled in a scratch run that measures from 40 ns), with the core at 1.89 ps, quadrature_corners at 0.35 ps at tt, ss_hot and ff_cold, duty at 51.23, 51.18 and 51.33% and 50.96 to 51.53% over 30 samples at tt (divider and buffer benches, and `signoff sim signoff/cml_div2.toml divider --corner tt --samples 30 -j 2`, which gives the same figures). The keepers' share fell to 0.16 ps, more than their area alone gives, because the doubled second stage also halves their strength against it. The largest shares left are the input inverters (0.65 ps), the second stage (0.58 ps), the third stage (0.53 ps) and the divider itself (0.48 ps). The same 30 samples give 4.82 ps at ss_hot (4.20 ps settled) and 2.75 ps at ff_cold, against 7.69 ps at ss_hot before, though the row is judged at tt only. The two buffers draw 3.79, 3.59 and 4.16 mA at tt, ss_hot and ff_cold against 2.66, 2.42 and 3.11 mA, about 2 mW more at each corner (scratch copy of the buffer bench with the buffers on their own supply). The bias bench at the three corners and the pump bench at tt give the same figures (spur -81.2 dBc, static phase error 5.86 ps), with the bias load copy now holding the 48-finger tail. The noise run no longer holds the replica's node, and the model bench at tt gives 0.397 ps of jitter with 0.036 ps from the buffers and the same bandwidth and phase margin. This change is kept.

Note that the self-biased inputs settle over the first cycles after start, so the nominal pin error at ss_hot reads 0.93 ps in the bench's window and 0.16 ps settled (scratch run from 40 ns).

## Detector and pump

**Flop delay spread in the static phase error.** The kit flip-flop's clock-to-Q delay varies by 15 ps or more between mismatch samples at ss_hot, and up and dn started on it. Each output now starts on a delayed copy of its own input edge through four slow inverters, 0.3 ns beyond clock-to-Q at every corner, and the flop only enables the gate.

**Ripple read at the ends of the spur window.** The ripple measurement took out the filter's drift by interpolating the mean of each reference period between period centres and held the end means flat beyond them, so a settling ramp read as ripple in the first and last half periods: a 0.5 mV tone on a ramp of 1 V/us read 0.45 mV in the pytest case. The drift is now carried on along the nearest pair of centres.

**Pulses cut by the clocks.** up was NAND3(rulate, qup, endb), so it ended when the delayed reference fell 5 ns after its edge, and dn 3.3 ns after the feedback edge. Each gate now starts on its delayed clock and then holds on its own output until the common end, so only the flip-flops end a pulse. The detector runs stay linear to ±5 ns (240 uA at +5 ns and -242 uA at -5 ns at tt, 48 uA/ns near zero) and lose the edge that falls in the reset at ±9 ns (schematic, `signoff sim signoff/nerquad.toml pump --corner tt`).

**Compensation of the old pump's skew.** After the pump was turned round so that up drives the source, the static phase error with the output held was 12 ps at tt. The dn delay chain's last pfet was 4 um against 5 um on the up side, which had balanced the old pump's slower source path. Both chains now match, and the sink path has three stages as the source path has.

**Static phase error over mismatch at ss_hot.** The second review's 31.6 ps came from three causes, found by shifting each device's threshold by 5 mV in a held-output run at ss_hot and weighting by its mismatch sigma (scratch decks, schematic). The replica pairs' ratio (xrsink 4.2 ps, xrsource 3.6 ps sigma) acted through the dump follower, whose 0.35 mS turned the idle difference of sink and source into an offset of dump from vpump that every switch transfer carried into vpump. The slow edge of the end delay cell made each output's end depend on its own pfet (2.8 ps each side). The start chains added 2.2 ps each side. A servo now trims the source until both currents cancel on dump, the end is sharpened by two inverters shared by both outputs, and the start chains and output stages are wider on the edges that set the pulse. The 30 fixed seeds of the match bench then gave 13.4 ps at worst (sample 9, mean 5.8 ps, sigma of each point 3.3 to 4.1 ps; schematic, `signoff sim signoff/nerquad.toml match --corner ss_hot`).

**Wider switches against the filter.** Doubling the steering switches halved their mismatch term, but their gate charge dipped the filter's 0.7 pF C2 by 13 mV during each pulse, and at the top of the window the source's current follows vpump, so the static phase error with the filter at tt reached -15 ps against about 0 with the output held (scratch runs of 150 and 400 ns). The switches are back at 40 and 10 um, and half-size dummies on vpump, driven with the dump switches, take back the gate charge. The dip fell to 4 mV and the error to -6.4 ps.

**Servo too fast.** With 5 pF on the trim node the servo settled a 2 uA step in about 0.35 us, a unity gain near 450 kHz and inside the low end of the loop band. 20 pF puts it near 100 kHz (2 to 4 us at the three corners, scratch step decks).

**Step grid at the detector's edges.** The match bench's result depends on where the clock edges fall on the 8 ps step grid. Releasing the detector 0.5 ns before the first edge in place of 1 ns moved the static phase error by up to 0.37 ps, and 0.504 ns, 62 steps short of 1 ns, gave the 1 ns figures again to 0.01 ps (sample 1 at ss_hot, scratch runs of the batched match deck, schematic). A 10 ps step moved the error by up to 0.44 ps, a 12 ps step by 0.6 ps, and steps chosen by the truncation error under a 50 ps limit by up to 0.7 ps, while a 4 ps step stayed within 0.07 ps of the 8 ps result. The bench keeps 8 ps and releases the detector 0.504 ns before the first edge.

**Bias next stages in the pump decks.** The bias outputs of the pump decks fed w=2 l=1 nfet diodes, and the spur run's oscillator had no divider. They now feed copies of each block's input devices at the blocks' own sizes (benches/bias_loads.sp), and the spur run carries the divider, the buffers and the TSPC stages (spur -80.52 to -80.40 dBc at tt, pump bench). The same copies now load the bias, oscillator, settling and model decks, where icp feeds a copy of every pump gate on it. No row moved by more than 2.7%.

**Skew parameter read as the settled point.** The model bench's detector_skew_ps, printed as +14.0, -4.0 and +10.0 ps at tt, ss_hot and ff_cold, was taken for the point where the loop settles, and at ss_hot for +8.7 ps of edge skew and -12.8 ps of pulsed pump charge. The -12.8 ps only cancels the model's own (up - dn) times both-on term of +12.7 ps: the timing run at ss_hot gives +0.042 fC at zero offset, 387.2 and 395.4 uA and a both-on time of 0.600 ns, and the charge at zero offset is +0.246 fC, -0.62 ps (scratch runs of the model's timing deck). The model's loop settles near -q0/i_up plus the input skew. Neither bench misses a -12.8 ps term.

**Static phase on bench edges.** The pump and match benches drove the detector with identical tanh edges, which left out the receiver's and counter's skew of +10.9, +8.9 and +10.3 ps at tt, ss_hot and ff_cold. The rows now run on benches/pump_edges.sp, with ref_rx fed through the reference's 50 Ohm and pad and div3 clocked by its TSPC stage. On those edges the worst sample of 30 at ss_hot rose from 12.58 to 18.08 ps (receiver driver sized to cancel the skew alone, sigma 3.76 ps).

**Pulse reference at an 8 ps step.** Two scratch runs of the real-edge deck stopped with "timestep too small" at the corners of a pulse source. The reference is a tanh of a sine of about 300 ps edges, which gave -5.58 ps against -5.62 ps for a linear ramp.

**First cycle against the locked cycle.** The previous pulse's tail and the detector's start chains' recovery shift the zero by -0.4 ps at tt and -0.7 ps at ss_hot between the first cycle after a clear and the steady state (scratch real-edge runs). The benches take the first cycle, because a second cycle adds about 70% of CPU, so they read that much optimistic.

**Mismatch row at the typical corner alone.** Taking corners = ["ss_hot"] out of static_phase_mismatch was meant to run its 30 samples at every corner, but a row with samples runs at the typical corner unless it names its corners, so the clean-clone CI run of commit 6881877 ran it at tt alone (12.25 ps at worst). The row now names all three corners. Its first run there gave 18.38 ps at worst at ss_hot (sample 28) and 10.63 ps at ff_cold (`signoff sim signoff/nerquad.toml match --corner ss_hot,ff_cold --samples 30` on the deck below, schematic), and it adds about 60 CPU minutes to CI.

**Diode sinks in the real-edge deck.** benches/pump_edges.sp, written for the static phase rows, sank the divider's and buffers' bias outputs in w=2 l=1 diodes, which the pump decks had given up for copies of the blocks' input devices. It now loads them with the same copies. Without mismatch the pump bench at tt gives the same static phase error with either deck (-5.83, -2.12 and -5.86 ps at the three points, `signoff sim signoff/nerquad.toml pump --corner tt`, schematic), but the mismatch samples moved (sample 2 at tt from 3.61 to 10.43 ps, sample 1 from 3.47 to 4.23 ps), so the added devices change the draws that the others take, and samples of the two decks cannot be compared one by one.

## Loop

**Filter values of the plan loaded by R3 and C3.** With the plan's values (R1 21 kOhm, C1 14 pF, C2 0.6 pF, R3 5 kOhm, C3 1.9 pF, 200 uA, 62 MHz/V), the model gives 1.43 MHz and 44 degrees with the whole network solved, and 1.72 MHz and 65 degrees only when C3 is left out. The filter now has separate vpump and vctrl ports, the pump runs at 500 uA, and the values were chosen on the loaded network.

**Bandwidth below the row with the first-cut filter.** R1 came out as two res_high_po units of 2.0 kOhm, 4 kOhm in all, so Icp·R1 was 2 V. With the measured 60 MHz/V the model bench gave 0.98 MHz and 46 degrees at tt. R1 is now five units (10 kOhm), C1 60 pF, C2 0.7 pF, R3 6 kOhm and C3 0.6 pF of MIM, which the model bench puts at 1.87 MHz and 63 degrees at tt (run: `signoff sim signoff/nerquad.toml model --corner tt`, model fitted to schematic benches).

**Stalled start of the whole transistor deck.** An `.ic` of ±0.3 V across the tank starts the coil with 130 mA through its 4.6 ohm series resistance, and the first transient steps failed with "timestep too small" in the pump and then in the bias. A kick of ±10 mV starts the oscillator within a few nanoseconds and no step fails.

**Slow transistor runs.** With transistor PFD and pump and behavioural oscillator the 2 us run took 1445 CPU s, against 148 s with every block behavioural. Each iteration loads about 1.2 ms of device models, most of it in the kit's flip-flops and delay cells of the PFD and the counter. KLU as the matrix solver saves about 10%; the run's length is set by the 50 steps a cycle that the oscillator needs.

**Lock 50 ps off on a slow feedback edge.** The first whole-transistor run at tt with the new filter (schematic, `signoff sim signoff/nerquad.toml model loop --corner tt`) settled with feedback leading the reference by 52 ps, and by 66 ps at ss_hot, while the pump bench gave 4 ps. The counter's retiming flop (dfrtp_1) drove the PFD's 40 fF input with a 460 ps rise against 160 ps for ref from the receiver, and the two input stages switched at different points of their edges. The retiming flop is now dfrtp_4, which gives fb a 140 ps rise, and the same run gave 21.5 ps.

**A run lost for a missing vector.** The model is started from the transistors' filter state, including C1's top plate, but the deck did not save that node, and the bench failed after the 52-minute run. The bench now checks the saved vectors on its first short pre-run.

**Loop run near its time limit.** The whole transistor deck took 52 minutes at tt and did not finish in 60 at ff_cold while other benches shared the machine. A 40 ns profile gave 4.0 Newton iterations a step, with 75% of the time in device evaluation, and the PFD's two lock-window chains of kit delay cells and flops were 26% of the deck's 720 transistors (a run without them took 30% less time). Each chain of six kit delay cells is now four inverters of l = 0.9 um, whose delay after the replica cell is within 4% of the old chain at tt, ss_hot and ff_cold (schematic, a chain deck of both at each corner). The pump bench still gives no window fault at any corner, and the tt loop run's ngspice CPU fell from 2858 s to 2317 s with the same lock figures (schematic, `signoff sim signoff/nerquad.toml loop --corner tt` before and after).

**Margin lost to the new pump's output capacitance.** The pump that sources on up adds about 1.4 pF at vpump, against 0.5 pF before, so the first loop's filter (R1 five units, C1 60 pF, C2 0.7 pF, R3 6 kOhm, C3 0.6 pF) gave 2.0 MHz and 49.8 degrees at ss_hot at the lock point, and 47.4 degrees at the worst of the lock points the band search can leave (trial model bench runs on the oscillator and pump branches, schematic). R1 is now four units, C1 36 units (73 pF) and C2 and C3 12 um squares, and the model bench gives 1.86 MHz and 66.3 degrees at tt, 1.79 MHz and 62.4 degrees at ss_hot and 2.00 MHz and 66.0 degrees at ff_cold (commit 5fd0e00, `signoff sim signoff/nerquad.toml model --corner CORNER`, model from schematic benches).

**Run length guessed from the model.** The loop run lasted twice the model's settling time and 25 cycles, 890 ns at tt and 1090 ns at ff_cold, after a characterisation that swept all eight bands, and took 1105 and 1214 CPU s. The bench now picks its band from one short run at vpark for each code that the search tries, sweeps that band alone, and drives ngspice in pipe mode, pausing every 50 ns to stop once 25 cycles within 10% of the step lie before the end. A trial that stopped at the first settled check, 500 ns at tt, left the error on the slow tail that follows the overshoot, at 44 to 54 ps over its last 20 cycles, and lock_phase_ps read 54 ps against 25 ps at 890 ns (loop bench at tt, commit d25c3d1, schematic), so no run now ends before 800 ns. With four or five simulations on the machine the whole deck took 1.7 to 1.9 CPU s for each simulated ns, against 0.9 to 1.0 in the earlier runs, and a 60 ns scratch run of the deck with the oscillator of those runs took 2.1 CPU s a ns beside it, so the machine and not the deck had slowed. The loop bench took 23.5 CPU minutes at tt, 26.2 at ss_hot and 28.6 at ff_cold, each run ending at 800 ns (code of commit e18b9dd), over the budget of 20.

**CI on a slower machine.** On the machine of this session the whole-transistor deck ran at 1.9 CPU s for each simulated ns alone and 2.0 to 2.2 in CI, and CI took 3652 s and 314.8 CPU minutes (CI run of commit fc21b5d), where the earlier machine took 2532 s and 220.4 CPU minutes for the same benches (commit 3767a28). Three cuts went in without changing a figure beyond the noise decks' own rounding. The noise decks run the bias block as its operating-point currents and the buffers and PFD as their input capacitance, kick the oscillator 8.35 periods apart, and start their held operating points with gmin stepping, which takes them from 330 to 105 CPU s at tt with every jitter share within 3% (side-by-side runs on the noisecut branch, schematic). The model bench no longer repeats the pump bench's four long detector runs, whose check now lives in the pump bench. Every transient bench solves with KLU, which ran the oscillator deck 9% faster with its edges the same to 1 fs. The loop run itself cannot be shortened: stopped at 500 ns, its lock figures would read 40 to 47 ps against the limit of 50 ps, on the tail that loop_large_signal describes (loop waveforms of the CI run of commit 0bf7dd6, cut at 500 ns).

**More overshoot with the filtered tail gate.** The whole transistor loop at tt peaked 53.9 ps past zero after the 300 ps step (18.0%), where the run before the oscillator's tail filter peaked at 40 ps (13.5%) and the model at 21 ps, and its tail decayed more slowly (loop bench runs at tt, code of commits e18b9dd and 5fd0e00, schematic). Two scratch copies of the same 800 ns run at tt separate the causes. With the pump's source trim held at its operating point, the error follows the free run within 0.5 ps, so the trim servo is not the cause. With the oscillator's tail gate held at its operating point, the peak falls to 37.6 ps and the whole record follows the run before the filter within a few picoseconds. A third copy that saves the gate shows the cause. The deck starts from an operating point with cal low, and as the oscillation builds in the first few nanoseconds the tail node falls by about 0.18 V and pulls the filtered gate down through the tail's gate-drain capacitance, from 0.60120 to 0.60082 V, where it stays, because the filter recovers with a time constant near 24 us. The oscillator then runs about 0.35 MHz slow of the curve that the model bench measured, and the loop settles at vctrl 1.008 V where the model predicts 1.002 V. With the gate held the run settles at 1.000 V. The transistor run thus starts with a frequency error as well as the 300 ps phase step, which the model, started from the filter's state alone, does not see. In the chip the sequencer holds cal high while the oscillator starts, so the bypass keeps the gate on the diode and no such offset is left when the loop closes. The fix belongs to the loop bench, which should start the oscillator with cal high as the sequencer does, and to the model, which can take the oscillator's frequency at the first edge from the run. The rows still held (overshoot at most 28%, agreement at most 20%).

**Start in frequency lock.** The loop bench's pre-run now lasts 45 ns with the pump idle, measures the oscillator's frequency over its last 20 ns from clk_i, and moves the model's tuning curve by the offset it finds. The run then starts at the vctrl where the deck's own oscillator runs at 2.4 GHz, and the model sees the same oscillator. At tt the deck ran -145.3 ppm from the model bench's curve and started at 1.0070 V in place of 1.0022 V. The overshoot fell from 18.0% to 14.6% and the gap to the model from 10.9% to 7.6% of the step, while the model, started from the same state, overshoots 7.2% (loop bench at tt on commit d0f6946, schematic and model). The run still settles on a slower tail than the model (23.7 against 4.6 ps at 760 ns). Taking the oscillator's frequency from the tt run's feedback edges shows where the two part; the other corners were not taken apart. From 50 to 250 ns, while vpump is pulled 60 to 80 mV below the lock point by the step, vctrl swings 4 to 8 mV further on the transistors and the oscillator runs 70 to 250 ppm slower than in the model, so the error crosses zero at 155 ns against 185 ns and overshoots twice as far. Two scratch runs show pump behaviour that the model's static current curves miss. With ideal edges at a fixed offset of 50 ps and the real filter on vpump, the PFD and pump deliver 42.5 uA/ns, where they deliver 48.9 uA/ns with vpump held by a source (scratch decks from the model bench's timing deck at tt, schematic). A model pump scaled down by that ratio reproduces neither the earlier zero crossing nor the overshoot (8.1% against 14.6%, agreement 9.0%), so the pump's large-signal response to its own vpump swing, which the model takes as a static current, is the likely cause. The loop does not ring: one overshoot is followed by a monotone tail. The gap stays listed as loop_large_signal.

**Pump taken from its DC sweeps.** The model's pump came from DC sweeps of vpump with up alone or dn alone held on, where the replica amplifier settles on the conducting branch. At tt they give 513.5 uA up and 501.9 uA dn at the lock point, so with a both-on time of 0.418 ns the model's detector balanced with the feedback 9.4 ps ahead. The timing run, whose pulses are a few hundred picoseconds long with vpump held, gives 487.1 and 482.9 uA near zero offset and only 0.30 fC at zero offset. Its pulsed currents and that charge now set the model's pump, each DC curve scaled to its pulsed current at the lock point. A second cause lay at the detector's inputs. The timing run drives both with the same 80 ps edges, while in the loop the reference comes from the receiver and the feedback from the counter's retiming flop, and the detector then acts 9 to 12 ps later on the reference than on the feedback, each counted from its crossing of half the supply (benches/model_edges.sp against the timing run, at each corner). The model takes both as a skew of the reference edge, +14.9 ps at tt, -4.1 ps at ss_hot and +10.0 ps at ff_cold in the loop bench's own fit (14.0 ps at tt in the model bench, whose timing run takes more offsets), and its loop settles with the feedback that much behind. Started from the transistors' states of the CI run of commit fc21b5d, the model with these two changes overshoots 15.2, 13.1 and 16.9% against the transistors' 14.6, 13.4 and 15.6%, settles at 150, 180 and 140 ns against 160, 190 and 150 ns, and follows their slow tail within 5 ps, where before it overshot 7.2, 5.2 and 8.4% and its tail lay 20 ps below (model of commit f838086 against the saved transistor waveforms, schematic and model). The slow tail after the overshoot is the R1-C1 zero's, and the skew sets where it ends. The loop bench therefore now stops at its first settled check from 500 ns. The transistor waveforms of that run, cut at 500 ns, give lock figures of 43.8, 40.1 and 46.9 ps and 33.7, 12.3 and 57.6 ppm.

**Pump branches that follow vpump.** The model gave 13 to 30% more charge in the first cycle after the step than the transistors (tt, ss_hot, ff_cold). With the pump and the real filter driven by ideal up and dn pulses, 0 V sources in series with the two output switches show where it goes. For a pulse that dn leads by 300 ps, the switches deliver 134 fC net at tt against 149 fC with vpump held, and 104 against 122 fC at ss_hot, and a pulse that up leads loses as much (scratch decks of the pump, filter and 0.4 pF on vctrl, schematic). The lost charge is taken by the switch nodes (psource and nsink), which partly follow vpump while their switch is on and return to the dump node's level, charged from the dump side, when it opens, and by the second switch, which closes onto a vpump that the first has moved. The model now adds a capacitance to C2 for each branch while it conducts and drops its charge when the switch opens. The model bench fits the two capacitances from a 96 ns run of three pulses that dn leads and three that up leads into the filter with the oscillator on vctrl (benches/model_conducting.sp, 40 to 54 CPU s). The fit gives 0.31 and 0.18 pF (up, dn) at tt, 0.60 and 0.40 pF at ss_hot and 0.27 and 0.20 pF at ff_cold, with vpump within 6.2 to 7.6 mV rms of the run. Against the loop bench's transistor runs of the CI run of commit fc21b5d, restarted from the same state with the fits of commit f838086, the largest gap in the first 150 ns falls from 16.0, 32.3 and 17.1 ps to 4.9, 9.7 and 4.6 ps, and the agreement from 5.3, 10.8 and 5.7% to 3.7, 5.6 and 4.0% (schematic and model). The model now overshoots 17.0, 14.6 and 18.5% against the transistors' 14.6, 13.4 and 15.6%, where it gave 15.2, 13.1 and 16.9% before. The fit leaves out the dump node's own swing of 10 to 15 mV a pulse, which its follower restores over 30 to 40 ns.

**Static phase rows on matched edges.** The pump bench and the match bench drive the detector's two inputs with the same edges, so the static phase error that they report leaves out the 9 to 12 ps by which the real receiver's and counter's edges skew the detector (edge runs of the model bench, schematic). The loop itself settles with that offset, as the model now shows. The static_phase rows are met at every corner (7.8, 6.1 and 7.0 ps), and the worst mismatch sample is 12.6 ps at ss_hot, so with the 8.7 ps of edge skew at ss_hot added in the same direction, the worst sample could reach about 21 ps against the row's 20 ps. A driver of wp 2.6 and wn 1.3 um in the receiver gives a skew near zero at tt and ff_cold but -6.5 ps at ss_hot (edge runs at each corner with the receiver's output stage resized, scratch), where the pulsed pump's own charge already puts -12.8 ps, so the receiver was left as it is. It is listed as find_static_phase_edges.

**Stopping rule on the overshoot's top.** The fit of F + A exp(-t/tau) with tau held at the model's slowest closed-loop pole, a tail under 1% of the step and the last 20 cycles within 2% of F, passed the model's own step at 710 ns at ss_hot with F = 44 ps against a true 6.1 ps, because near the flat top of the overshoot a curve with a small tail holds 20 cycles within 2%. The fit misses its own 40 cycles by 9 to 11 ps there and by under 0.5 ps on a real tail, so the run also requires the fit to match its 40 cycles within 1% of the step.

**Zero placed by a small model.** C1 of 38 to 40 pF, taken from a loop model without the pump branches' conducting capacitance and the pulsed pump's offset, overshoots 28.0 to 32.0% at ff_cold in the project's loop model at the lowest lock slope (0.78 of nominal) with a skew of +5 to +15 ps. C1 is 30 units (60 pF), which gives at most 26.3% over those cases (scaled model bench runs of commit cca35b0 at each corner).

**Cap from the 2% settling time.** With tau above about 290 ns the 1% tail term passes more than 20 cycles after the 2% time, so a cap of the 2% time plus 25 cycles would end the ss_hot run (tau 516 ns) at 1.79 us, before the model itself meets the rule at 1.95 us. The cap now follows the later of the two.

## Calibration logic

**Lock with cal high for one cycle.** Clearing enable in lock sent the sequencer to idle and raised cal at once, but the lock detector cleared one cycle later, so the lock pin and cal were high together for one clk_cfg cycle. The enable_low_return case of the logic bench showed it (cocotb in Icarus around a scratch plant with straight tuning lines). The detector is now held clear by enable as well as by the sequencer's state, so lock falls on the same edge as cal rises.

**Reference phase that moves nothing.** A sweep of ref_phase alone gave the same band and the same vctrl at lock (0.7109 V) in every run of the phase_sweep case, because clk_cfg and en follow the reference and the oscillator therefore starts at the same phase to it every time. The sweep now also delays the oscillator's start by the same share of a reference period. With the target 1 MHz below a band edge the search then ends in either neighbour, depending on the phase, and both lock inside the window (0.62 V and 1.21 V in the same runs).

**Lock from stale synchroniser samples.** With LOCK_COUNT 1 the detector declared lock 40 ns after the loop closed, on two samples that its synchronisers took before, with vctrl at 0.111 V at phase 0.375, and lol was then set on a calibration that succeeded (scratch runs of the logic bench at tt). The detector and the retry's surplus now ignore the first two tracking cycles.

**Lock during the first correction's ring.** With the stale samples skipped, counts of 1 to 3 still declared lock while vctrl rang above the window after the loop's first correction, up to 1.540 V at phase 0.1875 with a count of 1 (32-phase scratch sweep at tt). Lock now takes at least four clean samples, the number a loss takes, and the worst phase then locks at 1.345 V.

**Lock wait wrapped by a lowered LOCK_COUNT.** Lowering LOCK_COUNT from 255 to 16 during the wait made the equality timeout miss its value, so the 9-bit timer wrapped, the wait lasted 720 cycles, the surplus overflowed and the retry stepped to the faster band and cal_fail (lock_count_lowered on a copy with the old compare). LOCK_COUNT is now latched when the loop closes, and the surplus saturates.

**lol a cycle late after a lost reference.** lol was set on the first clk_cfg edge after the reference returned, because the clock stops with the reference. A flop clocked on ref_ok's falling edge now records the loss while lock is held, and a write of 1 to lol clears it through a clk_cfg copy.

**Bench cases that passed their faults.** The phase sweep did not check the search trials, and the bench passed a copy whose wait ignored LOCK_COUNT (failures 0 on commit cca35b0). The sweep now checks each trial against the flags that the logic counted after its 160-cycle wait and exactly one lock wait, and a plant whose search band cannot lock shows the whole 447-cycle wait.

**Cold start bound read in the wrong unit.** The logic bench's waits became counts of clk_cfg cycles, but the model bench's cold start still passed its 60 µs limit in seconds, so the run ended 201 ns after reset and printed no lock at any corner (cold_start 0 at tt, ss_hot and ff_cold in the clean-clone CI run of commit 07aca69). No test ran the cold start itself. The cold start is bounded by the harness's own cycle count for a whole calibration, and tests/test_cold_start.py runs it around the committed typical plant case (lock at 16.92 µs, band 3) and cut short to 100 cycles (no lock). The make run on a fresh clone of commit bd25ace printed cold_start 1 and cold_lock_us 17.0 at tt (model, schematic).

## Logic flow

The stock flow itself needed no fix. Its first run on sky130hd left 0 violations after the fourth pass of the detailed router, with 285 after the first.

**Corners looked up under the wrong name.** The first report script took the worst slack of each corner through sta::find_corner, which this build of OpenROAD no longer has, so openroad stopped before it wrote a figure (scratch session on the routed design of the first flow run). Its timer calls corners scenes: the script now asks sta::worst_slack for each corner by name and sta::find_scene for the power.

**Power of a clock that does not run.** ref_ok is declared a clock so that ref_loss is timed, and the power report therefore toggled it every 20 ns. That gave 0.758 mW at the typical corner, of which 0.118 mW came from ref_ok's tree, ref_loss and the gates behind ref_ok, although ref_ok stays high in lock (make flow on commit b196295). The report script now deletes the ref_ok clock and holds the port before it reports the power figure (0.640 mW), and it still prints the clocked figure beside it.

## Noise

**Kicks bunched in one part of the cycle.** The first impulse-sensitivity run at tt (band 3, 0.9 V) stepped each kick 1/24 of a nominal 2.4 GHz cycle on, but the oscillator ran at 2.3905 GHz, 0.4% slow, which over 10 cycles took back almost the whole step. All 24 kicks fell within 0.08 of a cycle and the Fourier fit missed by 36%. A stride of 7/20 of a cycle helped until a run at tt with the oscillator at 2.39725 GHz stepped 0.338 of a cycle a kick, near a third, so the kicks fell in three clusters, the series swung between them, and the estimate read 0.45 ps for the oscillator against 0.065 ps. A first run without kicks now measures the oscillator's own period, the kicks are spaced on it, and the run fails if they leave more than three kick steps of the cycle uncovered or if the series between them departs from their mean square by more than 25%.

**Crossing inside the kick.** At ss_hot one kick's centre fell 0.8 ps after a zero crossing, so the 10 ps pulse had already moved the crossing that the fit took as the last one before it, and that kick read a third of its neighbours. The fit missed by 20% and the run failed. A crossing within the pulse's lead now counts as after the kick, and a series of three harmonics in place of five lies within 4% of the kicks at the three corners.

**Stalled start at ss_hot.** With the bias current raised 5% for the tail sensitivity, ngspice stalled at 87 ps of the run at ss_hot, with steps near 1e-16 s, after an .ic had set the tank 0.4 V apart. A 240 fC current pulse across the tank now starts every run.

**Hold resistor in the noise.** The 1 GOhm resistor that holds the filter's DC level in the baseband deck set 4.8% of the varactor drive's noise at 1 kHz at tt, because C1's impedance there is a few MOhm. It is now noiseless (noisy=0), and every element of a noise bench outside the blocks must stay below 0.1% of the output noise or the run fails.

**Charging current from the operating point.** Taking each switching node's charging current from the DC current at its switching point gave 1 uA for the buffer's AC-coupled gate (tt), which its coupling capacitor charges and no device does, and so 4 ps for that one edge. The charge per volt now comes from the node's capacitance at 1 GHz times the slope of the run, with the node's conductance from the same small-signal run.

**Noise tests that could not fail.** pytest.approx keeps a 1e-12 absolute tolerance when only rel= is given, so every density and every jitter in seconds compared equal, and twelve mutants of noise.py passed every test. Every physical quantity is now compared with abs=0 or as a ratio, and a test of the jitter assembly checks white sources through a first-order loop against their closed-form shares. The stricter tests showed that an edge's slow noise read up to 1.7% high, because the white part was taken off after the spectrum was resampled, and that is fixed.

**First kick on a settling start.** With the oscillator of commit 2116491, whose off bank plates follow the tail through a divider that settles about 10 ns after the start, the impulse-sensitivity run at ff_cold fitted its three harmonics within 7.2% of the peak, and within 11.6% under the R1 fault, where the lock point moved by 64 uV. The bench stopped at its 10% bound, so the fault's model bench printed no phase margin at ff_cold and signoff counted no catch (faults stage of the CI run of commit 4939ba2). The whole excess came from the first kick, at 9 ns, whose crossings before it still lay on the settling frequency. The kicks now start at 20 ns, with their spacing taken from the period over the 8 ns before them, and the same fault case fitted within 0.5% (`signoff sim signoff/nerquad.toml model --corner ff_cold` on a copy with tests/faults/r1_small.patch applied, commit c26d4ac, schematic).

## Benches and CI

**Divider bench voided by its own fault.** With the slave latch clocked on the master's phase (tests/faults/slave_phase.patch), the divider oscillates by itself near 2.6 GHz with 0.16 V of swing, and clk_i gives six rises where the bench measures twelve. The bench quit on the missing pin edge, which voids the run, so quadrature_corners gave no value, and signoff does not count a void run as a catch. The bench now counts the pin rises first and leaves quad_error_out_ps unprinted when they fall short, so the core's error fails the row: 173 ps at tt, 168 ps at ss_hot and 207 ps at ff_cold (schematic, `signoff sim signoff/nerquad.toml divider --samples 0` on a patched copy at each corner).

**Coarse steps in the settling run.** With the step limit at 200 ps in place of 50 ps, the first error of the settling run read 281 ps in place of 299 ps and the record differed by up to 18 ps, because the integrator's feedback edge gives the simulator no breakpoint and it stepped over part of the edge. The run keeps 50 ps, where its lock figures lie within 2 ps of a 25 ps run (scratch settle runs at tt on the first-cut pump, with a stand-in for the tuning dynamics, schematic).

**Ten-cycle run off lock.** On the first-cut oscillator the ten-cycle run's feedback clock ran about 900 ppm fast at the probe's lock point, because the varactor gates were still settling, so the phase error fell by 10 ps a cycle whatever the pump did (cycles bench at tt, schematic). The correction sign is therefore taken from the charge that reaches C1, with the probe's gain and the preset error, and not from the trend of the error.

**Settling run stopped on a creeping error.** Stopped by the loop rows' rule (within 10% of the step about the mean of the last 20 cycles), the settling run ended at 420 ns with the error still creeping through the last 20 cycles, and printed 35 ps and 63 ppm. Run on to 1.5 us, the same run crept from -35 ps to +11 ps (settle bench at tt on the oscillator and pump under repair, schematic). The run now stops once the error holds within 2% of the step over the last 20 cycles, which it did at 620 ns with 20 ps and 42 ppm.

**Synthesis test hung without a terminal type.** Under `env -i`, as a clean CI shell can be, the test that synthesises the logic waited forever: yosys and its abc each waited on the other's pipe. It hangs with TERM unset or dumb and passes with TERM=xterm (pytest of that test alone, each way). .ci/run now sets TERM when it is unset or dumb, the test sets it for Yosys, and the test has a time-out, so a hang fails rather than stalls CI.

**CI budget after the loop's repair.** With the model and the transistors in agreement, the loop run stops at its first settled check, 500 ns, which takes about 300 simulated ns off each corner. A coarser step was tried on the whole-transistor deck: with the step limit at 12.5 ps in place of 8.33 ps, a scratch copy of the tt run took about 2.5 CPU s for each simulated ns against 2.0 at 8.33 ps, because the simulator then rejects and retries steps on the oscillator's edges, so the limit stays. The loop run at ff_cold took 1569 ngspice CPU s for its 500 ns on this machine with three other simulations beside it (`signoff sim signoff/nerquad.toml loop --corner ff_cold` on commit f838086), against 1792 CPU s for 800 ns in the CI run of commit fc21b5d, so the CPU time of the same deck also moves with the machine's load. The model bench gains one 18 ns edge run and one 96 ns conducting run of about 45 CPU s each at every corner. The CI run of commit f12bf12 then took 4832 s and 449.5 CPU minutes, where the osc, pump, cycles and settle benches, whose decks had not changed, took 1.7 to 1.9 times their CPU of the CI run of commit fc21b5d and the whole-transistor deck ran at 3.1 to 3.4 CPU s a simulated ns, so the machine was slower by about that factor and the budget stays missed.

**Fault run stopped by its own cold start.** With the extracted divider, the R1 fault's plant at ff_cold swung vctrl to 2.39 V during the cold start, past the tuning curve that the model holds (0.40 to 1.49 V). The plant raised an error, the cold start did not finish, and the model bench exited before it printed its phase margin, so signoff counted no catch for r1_small (faults stage of the CI run of commit c4fb4cf). A plant that leaves its model now ends the logic run as a failed case without lock, and the model bench prints the cold start as not locked with the reason and goes on. tests/test_cold_start.py runs that plant, which the fault run exported.

**Logic bench fault rerun.** Under the planted search_direction fault every case of the logic bench ran to its end out of lock, where the plant runs about ten times slower, so the rerun took 922.9 CPU s against 124.2 on the design (`signoff sim signoff/nerquad.toml logic -j 1`, commit 43e7eed, the patch applied to a copy). A case now stops at its next wait after a failed check, every calibration that searches checks the band at the loop's close, and the waits end on lock, cal_fail or the close within a count of cycles. The rerun takes 46.0 CPU s with 10 failures, and the design 118.0 CPU s with none (commit 262d335).

**Match bench over the CI budget at three corners.** With 30 samples at every corner the match bench took 97.7 CPU minutes of the 246.4 of the CI run of commit 6c03a45, and 45 CPU s a sample when it ran at tt alone (CI run of commit 6881877). A sample takes a placement run, one run of 14.1 ns at each of three control points and a second run for 1.7 points on average. Three cuts were tried and none taken. A maximum step of 16 or 30 ps in place of 8 ps moved the offset at the pins by 1.1 to 4.6 ps and the cycle charges by up to 2 fC (scratch match runs at tt, two samples, schematic). Ending the cycle's charge 7 ns after its start in place of 10 ns would take 21% off each run, but the charge still moves by up to 0.51, 0.63 and 0.45 fC at tt, ss_hot and ff_cold between 7 and 10 ns, about 2.5 ps at the pump's slope, because the idle pump carries a steady current to the end of the period (the saved tables of every run of the match bench, 140 to 158 runs a corner, commits 6881877 and 6c03a45). Over the 30 samples at tt, the second run's slope was 0.82, 1.01 and 0.92 times the one-run estimate's at the three points, with a spread of 0.05 to 0.08, so a factor for each point would still leave 11 to 14% of the distance, and would spare only about 8% of the runs. The budget stays missed and is listed as ci_budget.

**Settling run stopped on the overshoot's bottom.** The settle deck stopped once its phase deviation held within 2% of the step for 20 cycles. With the extracted divider at ff_cold the error reached the flat bottom of its overshoot, -47 to -51 ps, and the run stopped there at 470 ns and printed 51.1 ps against the row's 50 (CI run of commit aa4eb1a). The CI run of commit 6c03a45 had stopped at 870 ns at ff_cold with the error still creeping from -26 to -14 ps over its last 20 cycles, so its 22.8 ps was read on the tail too. The deck now runs its whole 2 us, four of the slowest tail's time constants at ss_hot after the overshoot, and the bench still fails if the error moves by more than 2% of the step inside the last 20 cycles.

**CI budget against the cost of the rows.** A further look at the match bench found two cuts and confirmed the earlier limits. On the edge deck of sample 1 at tt (lo point, run at -3.98 ps), the zero of the cycle's charge lay 0.02 ps from the 8 ps result with a 4 ps step, 0.88 ps away with 12 ps and 0.34 ps with 16 ps, and Gear integration moved it by 1.1 to 3.6 ps at 12 to 24 ps, so the step stays (scratch copies of that deck from the CI run of commit de8e8b4, schematic). Ending the window early and fitting the idle current's tail with a constant and one exponential over the 2.5 ns before the cut missed the whole window's charge by up to 0.59 fC with the cut 6 ns after the cycle's start and 1.12 fC at 5 ns (54 saved runs over the three corners of the same CI run), because the counter's edges every 1.67 ns move the idle current, so the window stays 10 ns. The held-off oscillator under vctrl took about a quarter of the deck's load time, and a copy of its control input now stands in for it (commit e8d579b). The worst point is now searched one run at a time, so a point that the settled worst bounds needs no second run (commit 5a87a7f). Both gave the same worst of samples 1 and 2 at each corner to 0.04 ps, in 28 runs against 32 (`signoff sim signoff/nerquad.toml match --corner tt,ss_hot,ff_cold --samples 2 -j 2`, against the same samples of that CI run). In the CI run of commit 4939ba2 (2300 s, 232.2 CPU minutes, SIGNOFF FAIL on the R1 fault's noise run, see First kick on a settling start) the match bench took 74.9 CPU minutes against 90.8, the loop bench 59.3, settle 21.7, osc 17.3, the R1 fault's model runs 14.4, the model bench 13.7, cycles 10.7 and pump 9.9. What remains is set by the rows. Ninety samples of about four and a half 14.1 ns runs at the 8 ps step, the loop's three runs to the 2% rule with the 60 pF C1's tail, and the model bench again under the R1 fault together take about 150 CPU minutes, and the other benches, pytest and the builds about 85. 200 CPU minutes are therefore out of reach while static_phase_mismatch runs 30 samples at every corner and the loop settles to 2%, and ci_budget stays listed with its best figure.

**Loop run past its time-out.** The CI run of commit 7a4f9c3 ran on a machine about twice as slow as the one of the recorded runs (519.7 + 6.7 CPU minutes against 261.9 + 4.8 for the same benches in the CI run of commit c26d4ac). Its loop bench gave no figure at tt, so the goal ip_power_mw found no power and the run failed (exit 2 after 6042 s). At that speed a run of the loop bench alone did not end at tt and ss_hot within the 60 minutes the bench then had. The bench's time-out is now 150 minutes; the run's own length is still set by the 2% rule and its cap, in simulated time.

## Crossings

The crossing runs of `make crossings` (doc/crossings.md) gave the misses below, all in the oscillator, on the blocks of commit b23f3e7. The bias, reference receiver, divider, buffer and counter chain meet every row at every crossing. The figures are schematic, from the osc bench of that run, and the causes come from scratch copies of its decks with more nodes saved.

**Start drift read on a settling start charge.** drift_ppm was 217.7 ppm at ss_cold, 214.6 ppm at ff_hot_low_vdd, 187.3 ppm at sf, 116.5 ppm at fs and 159.5 ppm at tt_passives_high, and 35.8 ppm at tt_passives_low. As the swing builds, the varactors move charge into vctrl (-27 mV at 4 ns at ss_cold, +47 mV at ff_hot_low_vdd), which leaves through R3 with a time constant of 7 to 8.5 ns, and the varactor gates settle with it. At 20 ns, where the row takes its first point, vctrl is still 1.6 to 3.2 mV from its final value and the gates 1.9 to 3.7 mV the other way, while from 50 ns to 1 us the frequency holds within 21 ppm (ss_cold, ff_hot_low_vdd, sf and tt_passives_high traced, fs not). The longest time constant is the one with R3 at its high corner. Calibration hides this in the loop, because the drift after cal falls stays at 0.1 to 6.3 ppm at every crossing (cal_drift_ppm). The oscillator and the filter belong to other parts, so the miss stays open. It can be closed by making vctrl and the gates settle after the start well inside 20 ns, for example with a lower R3 and a larger C3 that keep the pole, or with a gate bias that does not move when the swing builds.

**Top of band 0 below 2.46 GHz at ff_hot_low_vdd.** f_max_ghz was 2.4386 GHz. The tank falls in frequency as it warms: at ff and 1.71 V the top of band 0 is 2.614 GHz at -40 °C, 2.504 GHz at 27 °C and 2.439 GHz at 85 °C (scratch sweeps of the band 0 deck at each temperature). At 85 °C with the oscillator's reference current forced, for this diagnosis only, to 15.2 uA the top is 2.485 GHz, and at 23.6 uA it is 2.437 GHz. About 5% therefore comes from the tank itself at fixed current, and about 2% from the beta multiplier's current, which rises from 15.2 uA at ss_cold to 23.6 uA here while the frequency falls about 0.1% for each 1% of current. The bench's breakdown puts the growth in the devices (tank_devices_ff 697 fF at ss_cold, 892 fF here). Shifting the bands up does not help, because the bottom of band 7 at ss_cold is only 7.7 MHz below 2.34 GHz. The fix belongs to the oscillator: fixed capacitance that moves less with temperature, or bands that span about 1% more. Note that nearly 7% over the temperature range is about two and a half times what the window tunes, which also bears on the model's drift row.

**Oxide of the off bank switches at tt_passives_low.** oxide_max_v was 1.967 V on the bank switches. With low resistors the beta multiplier gives 27.3 uA, against 19.7 and 20.4 uA at sf and fs, so the oscillator draws 2.19 mA and its swing grows (amplitude_min_v 0.60 V against 0.39 to 0.50 V at the other crossings). The plates of an off unit sit at the tail (1.35 to 1.45 V) and swing up to 1.95 V while the switch gate is at vss (scratch sweeps of bands 0 and 2 with the bank saved). The fix belongs to the oscillator. Off plates biased near 1.0 V would swing from about 0.42 to 1.58 V at this amplitude, which keeps the junctions reverse-biased and the oxide under 1.89 V.

**Tuning slope at three crossings (stretch).** slope_spread_pct was 56.2% at ss_cold, 40.4% at ff_hot_low_vdd and 38.6% at tt_passives_high. The varactor's accumulation-to-depletion edge is narrower than the window, and its centre follows the tail that biases the gates. At ss_cold the slope of band 6 peaks near 1.08 V and falls to 0.45 of the band's mean at 0.54 V. At ff_hot_low_vdd the slope of band 0 peaks near 0.72 V and falls to 0.65 of the mean at 1.17 V. The lock points of these crossings lie near the peak, at 1.2 to 1.35 times the band's mean slope.

The entries below are the attempts on the first three of these misses, made on commit 0221aa4. Scratch runs are copies of the osc bench's decks at the crossing, schematic: band sweeps as the bench runs them, and drift runs cut at 200 ns, which read 233.4 ppm at ss_cold where the crossing run of commit b23f3e7 read 217.7 ppm over 1 us. The full figures are the osc bench through `python3 -m nerquad.crossings -j 1 --corner NAME --bench osc` (schematic) and `signoff sim signoff/nerquad.toml osc --corner tt,ss_hot,ff_cold` (schematic, divider extracted), both on the change that was kept.

**Off plates on a slow divider.** The off plates were returned to a divider at 0.71 of the tail (40.8 and 101 kOhm at tt, w = 0.35, l = 40 and 100) with 1.8 pF of MIM on its output, and the band drivers' plate pfets took their source from it. oxide_max_v fell to 1.531 V at tt_passives_low (`signoff sim` of the crossing configuration at that corner), and to 1.388, 1.373 and 1.377 V at tt, ss_hot and ff_cold with every osc row met there. The divider's 29 kOhm with its capacitor and the plates follows the tail's drop at the start with about 50 ns, though, and a 200 ns scratch drift run at ff_hot_low_vdd (with the gate resistors below) still ran 54 ppm off its end at 30 ns and 20 ppm at 100 ns. It was not kept.

**Off plates on a stiff divider.** The divider is now 10.9 and 25.8 kOhm at tt (l = 10 and 25), without a capacitor, at 0.70 of the tail. It draws 35 uA from the tail and follows it within about 10 ns, so the same scratch drift run lies within 13 ppm of its end at 30 ns and within 4 ppm after 50 ns. The off plates swing from 0.38 to 1.51 V at tt_passives_low, so their junctions stay reverse-biased. oxide_max_v is 1.488 V at tt_passives_low and at most 1.384 V at the other crossings, and 1.323, 1.327 and 1.291 V at tt, ss_hot and ff_cold (from 1.75, 1.75 and 1.71 V in the CI run of commit c4fb4cf), because the plates of an off unit were the highest stress at every corner. This was kept.

**Start drift with a lower R3 and a larger C3.** R3 was halved (l = 8.1, 3.0 kOhm at tt) and C3 made 23.3 um square (1.10 pF), which doubles the capacitance on vctrl with the oscillator's input and keeps R3 times it, and so the pole. The scratch drift run at ss_cold fell only from 233.4 to 176.4 ppm. At 20 ns vctrl was 1.7 mV low where it had been 3.2 mV, but the varactor gates still stood 3.4 mV above the tail, because they follow the tail's drop as the swing builds through 2.2 kOhm and the coupling MIM with a time constant near 6 ns, and R3 does not touch that. The filter was left as it is, so the model bench was not run for it.

**Start drift with 1.45 kOhm gate resistors.** Gate resistors of w = 1.5 (1.45 kOhm) with the plate divider and an all-MIM fixed capacitance (below) gave 120.2 ppm in the scratch drift run at ss_cold. Not kept.

**Start drift with 1.1 kOhm gate resistors.** At w = 2 (1.09 kOhm) the gates follow the tail with 3.30, 3.03 and 2.32 ns at tt, ss_hot and ff_cold (gate_tau_ns), and with 2.74 ns at tt_passives_low against 4.97 ns before. On the circuit of commit 0221aa4 alone this gave 65.3 ppm at ss_cold and -47.1 ppm at ff_hot_low_vdd in the scratch drift runs. With the other two changes, drift_ppm is 62.6, 16.6, 42.7, 7.3 and 53.1 ppm at ss_cold, ff_hot_low_vdd, sf, fs and tt_passives_high, 2.6 ppm at tt_passives_low, and 19.9, 2.7 and 20.2 ppm at tt, ss_hot and ff_cold (28.4, 53.3 and 28.9 ppm in the CI run of commit c4fb4cf). The resistors load the tank more, so the swing falls by about a tenth (amplitude_min_v 0.560 V against 0.599 V at tt_passives_low, and 0.441, 0.392 and 0.468 V at tt, ss_hot and ff_cold), and fast_to_static falls from 0.91 to 0.86 at tt_passives_low. This was kept. With all three changes the model bench at tt (`signoff sim signoff/nerquad.toml model --corner tt -j 2`, schematic, divider extracted) gives 1.939 MHz and 64.9 degrees, against 1.65 MHz and 67.4 degrees in the CI run of commit c4fb4cf, because the lock point at tt moved to 0.835 V in band 3 from 1.123 V with the first plate divider alone, where the gain is 77.8 in place of 64.0 MHz/V (osc bench at tt). At ss_hot and ff_cold the same bench gives 1.883 MHz and 64.6 degrees, and 2.064 MHz and 65.3 degrees (1.81 MHz and 64.7 degrees, and 1.88 MHz and 65.9 degrees before), with the cold start locked at all three corners. The filter is unchanged, and filter_fit is 0.50, 0.61 and 0.44%.

**Top of band 0 with half the fixed capacitance in MIM.** Half of the fixed gate (w = 154) with 16.4 um MIM squares in its place moved the top of band 0 at ff_hot_low_vdd from 2.4371 to 2.4418 GHz and the bottom of band 7 at ss_cold from 2.3323 to 2.3190 GHz (scratch sweeps, with the plate divider). The span grew by 0.77%, which would leave under 2 MHz at each end once the bands were moved up to meet 2.46 GHz. Not kept.

**Top of band 0 with all the fixed capacitance in MIM.** MIM squares of 22.9 um in place of the whole gate kept the bands at tt and put the top of band 0 at 2.479 GHz at ff_hot_low_vdd, and every osc row at every crossing was met with the other two changes. At ff_cold, whose capacitors are at their low corner, the bottom of band 7 rose to 2.3494 GHz, above the 2.34 GHz of osc_low, and at ss_hot the top of band 0 fell to 2.4661 GHz, because MIM then holds about half of the tank and its corner of about 11% moves every band by about 3%. Not kept.

**Top of band 0 with a quarter of the fixed capacitance in MIM.** The gate is now w = 224 with 11.4 um MIM squares (0.27 pF) on each side. The gate resistors above also widen the span, by about 0.8% between these two ends (scratch sweeps). f_max_ghz is 2.4661 GHz at ff_hot_low_vdd and the bottom of band 7 at ss_cold 2.3323 GHz, both about 6 to 8 MHz inside their limits. At tt, ss_hot and ff_cold osc_low is 2.245, 2.195 and 2.309 GHz and osc_high 2.556, 2.527 and 2.609 GHz. This was kept.

**Tuning slope after these changes (stretch).** slope_spread_pct rose to 61.6% at ss_cold, 43.4% at ff_hot_low_vdd, 35.1% at sf, 36.1% at fs and 43.2% at tt_passives_high, and is 31.3, 30.6 and 34.95% at tt, ss_hot and ff_cold. Both changes of the tank raise it. In scratch sweeps of band 7 at ss_cold the all-MIM fixed capacitance alone gave 59.7% and with the 1.1 kOhm gate resistors 64.3%, against 56.2% before, most likely because a smaller swing on the gates spreads the varactor's C-V edge less over the window. The row stays a stretch miss, now also at sf and fs.

The entries below are the attempts on the tuning slope, made on commit 3682e61, whose oscillator is that of commit 4939ba2. Its CI run gives slope_spread_pct 31.4, 30.6 and 35.1% at tt, ss_hot and ff_cold, so ff_cold now lies just over the limit as well, and kvco_mhz_per_v 77.8, 81.2 and 77.1 MHz/V. Scratch sweeps are the osc bench's own sweep of each band on a copy of spice/vco.spice, schematic. Full figures come from the osc bench at ss_cold in the crossing configuration (`python3 -m nerquad.crossings -j 1 --corner ss_cold --bench osc`, or `signoff sim` of the configuration it writes) and from `signoff sim signoff/nerquad.toml osc` at tt, ss_hot and ff_cold, on commit 3682e61 with each change.

**Where the varactor's edge sits.** Scratch sweeps of the unchanged oscillator put the steepest part of every band near 1.1 V at ss_cold, near 0.72 V at ff_hot_low_vdd and at the centre of the window at tt, ss_hot and ff_cold. The tail, and with it the gates, sits at 1.29 to 1.30 V at ss_cold, 1.22 to 1.23 V at ff_hot_low_vdd, and 1.26, 1.29 and 1.22 V at tt, ss_hot and ff_cold. ss_cold and ss_hot share the tail voltage and the supply, yet their edges lie 0.25 V apart, so the edge mostly follows the varactor's own threshold, which rises at the slow corner and in the cold, and not the tail. At tt, ss_hot and ff_cold the edge is centred and the spread comes from its width alone, with the slope at 1.3 times the band's mean in the middle and at 0.55 of it at the window's ends.

**Varactor gates on a supply divider.** The gate resistors were returned to a divider of the vco supply at 0.62 of vdd (res_high_po w = 0.35, l = 18.5 and 30.9, 51 kOhm and 35 uA, switched off by en at its bottom), which puts the gates 0.2 V below the tail at ss_cold. The osc bench reads the gates' offset from the tail as a shift of vctrl, so these runs took that offset from the divider node instead (a scratch change of nerquad/osc.py and benches/osc.sp, not kept). Scratch sweeps at ss_cold gave 27.0, 38.9 and 52.7% at 0.62, 0.66 and 0.70 of vdd. At 0.62 the osc bench gave 27.0% at ss_cold, but 41.9% at tt and 53.3% at ss_hot, and scratch sweeps gave 30.8% at ff_cold. A fraction of vdd is the same at ss_cold and ss_hot, so it moves both edges down by the same amount and cannot follow a threshold that differs between them. The other rows failed as well. The divider's 12 kOhm behind the gates sets gate_tau_ns to 28.1, 18.2 and 73.6 ns at ss_cold, tt and ss_hot, and drift_ppm rose to 303, 766 and 618 ppm. pushing_mhz_per_v was 54.6, 70.1 and 71.6 MHz/V at ss_cold, tt and ss_hot, and 70 MHz/V at ff_cold from the bench's two supply runs, because the gates now follow vdd. overlap_min_pct fell to 19.6% at ss_hot. At ff_cold the bench stopped at the control step, whose response was no longer a single pole. kvco_mhz_per_v was 87.2, 74.4 and 77.6 MHz/V at ss_cold, tt and ss_hot. Not kept.

**Two varactor pairs at the tail and at 0.70 of it.** The varactor was split into two pairs of w = 40 (nf = 5), each with its own 24 um MIM coupling square (1.15 pF) and 2.2 kOhm gate resistors (w = 1, l = 5.5), which keeps the coupling ratio and the resistors' load on the tank. One pair is biased from the tail as before and the other from a divider on the tail at 0.70 (w = 1, l = 15.7 and 36.5, 18 kOhm and 70 uA), so that its edge lies about 0.38 V lower in vctrl. The osc bench at ss_cold gave 21.7% (35.1% with the divider at 0.80, scratch sweeps), with kvco 78.9 MHz/V. At tt and ff_cold the bench stopped on a tuning curve that was not monotonic, and scratch sweeps show why: the lower pair reaches inversion at the top of the window, where its capacitance rises again, and the slope of the top segment falls to -0.1 of the mean at ff_cold and -0.3 at ff_hot_low_vdd. At ss_hot the spread was 59.4% and overlap_min_pct 11.6%, under its 20% limit. The lower pair follows the tail through the divider's 3.8 kOhm, so gate_tau_ns rose to 7.5 and 10.5 ns, and drift_ppm to 319 ppm at ss_cold and 127 ppm at ss_hot. Not kept.

**Shorter and longer varactor channels.** The varactor's area was kept at 28 um² a side while its length changed. Scratch sweeps at ss_cold gave 82.3% at l = 0.5 (w = 56) and 78.3% at l = 1 (w = 28), because the longer channels sharpen the C-V edge, which is what the comment on l = 0.35 in spice/vco.spice says. Shorter channels move the edge down instead: 25.5% at l = 0.25 (w = 112, nf = 14) and 40.2% at l = 0.15 (w = 186), where the edge has passed the bottom of the window. At l = 0.25 the osc bench gave 25.5% at ss_cold with drift_ppm 53.1 and kvco 80.5 MHz/V, but 46.6, 45.7 and 46.2% at tt, ss_hot and ff_cold, because the edge moves down by about the same amount at every corner. overlap_min_pct fell to 25.6% at tt and to 11.3% at ss_hot, under its limit. kvco fell to 65.8, 69.2 and 60.7 MHz/V at tt, ss_hot and ff_cold. drift_ppm, pushing and oxide stayed within their limits. Not kept.

**What the slope needs.** Each of the three changes meets 35% at ss_cold only by moving the edge down at every corner, so it misses at the corners that were centred. The gates would have to sit about 0.2 V lower at ss_cold and about 0.15 V higher at ff_hot_low_vdd than at tt, ss_hot and ff_cold, which means a bias that follows a pfet_01v8 threshold at a constant current and is referred to vss, so that it adds no pushing. A second pair at a fixed offset cannot do it either, because any pair biased well below the tail reaches inversion at the top of the window at the fast corners. Such a bias would still leave ff_cold at about 35%, where the edge is centred but narrower than the window. The row stays a stretch miss.

**Top of band 0 at ff and 85 C with low resistors.** At ff_cold's process, resistors and capacitors and 85 C, band 0 topped out at 2.4383 GHz at 1.71 V and 2.4338 GHz at 1.89 V, against 2.46 (`signoff sim signoff/nerquad.toml osc_top --corner ff_cold` on commit 7a4f9c3, schematic, divider extracted). The oscillator's tail mirrored the beta multiplier's current, which is 1.65 times its typical value there, because that current goes as the inverse square of the resistor. More tail current gives more swing, and more swing more of the core's capacitance. From typical to low R and C at ff, 1.89 V and 85 C, the oscillator deck that found the fault (with the divider and both buffers) drew 11.67 mA against 9.36 mA, its differential swing was 1.24 V against 0.99 V, and the top of band 0 lay 20 MHz lower (figures of the fault's report, not run again here). The fixed capacitance had been sized at ff, 85 C and 1.71 V with typical R and C only, and no sign-off or crossing corner held ff and 85 C with low R and C, so the row osc_high_fast_hot and its short bench osc_top now do. Three attempts follow, each on commit 7a4f9c3 with its changes uncommitted; a change that made a listed miss (drift, osc_slope) worse by more than a tenth, or broke a row where it held, was left out.

**Tail reference of a gate-source voltage in weak inversion.** The first attempt fed the tail mirror from the gate-source voltage of a wide nfet_01v8_lvt in weak inversion over a resistor alone, which follows the resistor once, not twice, and falls with temperature. It met the top of band 0, but the slope spread at ff_hot_low_vdd rose to 49.96%, against the 43.4% listed in signoff/pending (osc bench at that crossing, `python3 -m nerquad.crossings --corner ff_hot_low_vdd --bench osc`, schematic). Left out.

**The same reference in moderate inversion with more current.** The second attempt took the device into moderate inversion with more current. At ss_cold the pushing rose to 104.9 MHz/V, against its limit of 60, and the smallest overlap fell to 9.9%, against 20, and the slope spread at sf rose to 40.0%, against the 35.1% listed (osc bench at those crossings, schematic). Left out.

**A mix of the bias current and a gate-source voltage over a resistor.** The third attempt fed the old cascode mirror, through a 1:1 pfet mirror, with 3/8 of the bias current plus the current of a low-Vt gate-source voltage in moderate inversion over 32 kOhm (16 uA at tt), about 23 uA in all, and took the fixed gate from w = 224 to 212. The reference rose 1.27 times from tt to ff, 85 C and low resistors, where the bias current rises 1.66 times (operating points of the bias block and the oscillator at 1.8 V, scratch decks, schematic). Band 0 then topped out at 2.4773 GHz at 1.71 V and 2.4730 GHz at 1.89 V (`signoff sim signoff/nerquad.toml osc_top --corner ff_cold`, schematic, divider extracted). At tt, ss_hot and ff_cold the osc bench met every row, with slope spreads of 27.0, 28.2 and 31.5% (`signoff sim signoff/nerquad.toml osc --corner tt,ss_hot,ff_cold`, run in an earlier session on the same circuit, whose run folder was not kept), and the whole loop on transistors met every row at all three corners (`signoff sim signoff/nerquad.toml loop --corner tt,ss_hot,ff_cold`: lock within 1.24, 4.99 and 1.67 ps, overshoot 13.4, 12.2 and 16.7%, settling in 550, 730 and 580 ns). The crossing run (`make crossings` on the circuits of commit bfceff9) then showed what it broke: at ss, -40 C, 1.71 V and low resistors and capacitors (the crossing ss_cold_passives_low, added for the bottom of band 7 there) the start drift was 146.4 ppm and the pushing 83.9 MHz/V, against 67.7 ppm and 24.9 MHz/V with the old oscillator at the same corner (osc bench, `python3 -m nerquad.crossings --corner ss_cold_passives_low --bench osc`, on commit 7a4f9c3 with that corner added). The gate-source voltage is highest there, and the low resistor turns it into the most current, so the core drew 2.29 mA against 1.63 mA, and the tail source kept only 0.046 V above its saturation voltage (0.180 V with the old oscillator): at 1.71 V its current then follows the supply. The same mix scaled down through the pfet mirror kept that margin only by starving the fast and hot corners. At 0.85 (fixed gate w = 212) the crossing still gave 122.7 ppm of start drift. At 0.78 (fixed gate w = 228) it gave 88.2 ppm and 34.4 MHz/V, and band 0 reached 2.4689 GHz at 1.89 V, but the slope spread rose to 60.2% at ff_hot_low_vdd, 39.0% at ss_hot and 36.2% at tt, against the 43.4 and 35.1% listed (osc bench at those corners on a copy of the worktree), because less current lowers the tail and with it the varactor gates' bias. None of these was kept, and the oscillator is that of commit 7a4f9c3.

**What the top of band 0 needs.** The tail current has to stay near its typical value with low resistors, while the ss, cold and 1.71 V corner must not get more of it than now and the fast and hot corners must not get less. Every mix of the beta multiplier's current (as 1/R squared, rising with temperature) and a gate-source voltage over a resistor (as 1/R, falling with temperature) rises with low resistors, and a share large enough to hold band 0 at ff and 85 C also raises the current at ss and -40 C. A reference of twice the gate-source term less the bias current would be first-order free of the resistor, but it falls steeply with temperature and has not been simulated. The row stays unmet and is listed in signoff/pending.

## Drawn divider

**Unused gate heads below metal1's area.** At l = 0.15 the kit's nfet_01v8 generator gives alternate fingers their poly contact at the bottom and the others at the top, and puts a 0.29 by 0.23 um metal1 head on each. The latch joins each pair of fingers in poly above their shared drain and wires only the top heads, so the bottom heads of fingers 2 to 8 stayed alone at 0.067 um², under the 0.083 um² of met1.6. Magic's full rules on the first build of layout/cml_div2.tcl found 24 such heads (72 boxes), 4 in each of the six pair rows. The script now extends each unused bottom head 0.09 um downwards. Magic's full rules then found no error, and `signoff run signoff/cml_div2.toml` on commit 9a7a039 passed DRC in both the kit's KLayout deck and Magic.

**What extraction moved.** The extracted divider (commit f3d2899, Magic's "c" extraction with dummy loads at each end of the load row) carries 245.9 fF of wiring capacitance. Each output net takes 24.3 to 25.1 fF of it, each clock input 10.3 to 10.6 fF and each tail 46.5 fF. The core's quadrature error becomes 0.36 ps at every corner, against 0.04 to 0.05 ps on the schematic, and 0.29 to 0.60 ps at the CMOS pins against 0.05 to 0.30 ps. The duty cycle moves up by about 0.3 points, to 50.78% at tt, 51.33% at ss_hot and 50.05% at ff_cold (50.51, 51.05 and 49.78% on the schematic). These are the divider and buffer benches at tt, ss_hot and ff_cold with no mismatch: `signoff sim signoff/nerquad.toml divider buffer --corner tt,ss_hot,ff_cold --samples 0 -j 2`, once with `--schematic`. The mismatch run of `signoff run signoff/cml_div2.toml -j 2` on commit b3d6e6d gave 1.94 ps at worst of 30 at the core and 6.37 ps at the pins.

With the real divider load on the tank, the oscillator bench at ss_hot (`signoff sim signoff/nerquad.toml osc --corner ss_hot -j 2`, commit f3d2899, and with `--schematic` on commit 3a52422) counts 6.8 fF more load on the tank (90.5 fF). The band edges fall from 2.1998 and 2.5352 GHz to 2.1934 and 2.5256 GHz, the smallest overlap stays at 27.7 to 27.8%, and the drift goes from 58.5 to 53.3 ppm. At ss_hot the extracted divider still divides at 6.25 GHz and stops at 6.5 GHz, where the schematic divides up to 8.25 GHz. These come from a scratch copy of benches/divider.sp that also prints the divide ratio, run with `--at fosc=...` on commit 194dc7f.

**Extraction too slow to simulate.** Magic extracts every finger as its own device, so the divider went from 19 devices to 170, and the loop, oscillator and model benches that hold it took about 1.5 to 1.9 times their CPU (osc bench at tt 623.8 against 328.4 CPU s in the CI runs of commits aa4eb1a and 6c03a45, the first beside other jobs). make layout now merges the fingers that share model, size and terminals into one instance with m and the kit's mismatch area mult (layout/merge.py, on Magic's extraction by layout/extract.toml), keeping each group's summed drain and source areas and perimeters, and the benches simulate that netlist, which signoff matches against the schematic. The osc bench at tt then gave the same band edges to 0.1 MHz and a drift of 28.4 against 28.2 ppm, in 396.7 CPU s (`signoff sim signoff/nerquad.toml osc --corner tt` on the merged netlist, commit 14e9606), and the divider's own configuration passed with a nominal quadrature error of 0.3657 against 0.3637 ps.
