# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix. Runs are schematic simulations at the corner named, or model runs.

## Bias

**Parallel devices through mult.** An nfet written with mult=4 carried the current of one device, so the beta multiplier's K was 1 and the core sat at 1.7 uA (tt). The kit's device and resistor subcircuits use mult only to scale mismatch. The fix repeats the instance (or uses m= on the kit's subcircuit) wherever parallel devices are meant.

**Headroom of the standard pfet.** A core of pfet_01v8, whose threshold is near 1.0 V, collapsed to 5 uA at ff_cold. The mirrors now use pfet_01v8_lvt at about 0.75 V of gate-source voltage.

**Zero-current state.** Without a start-up circuit the beta multiplier settled at 0.4 uA. A weak pfet now raises a kick node that pulls vbp and vbn together until vbn rises, and en low holds it off.

**Compliance against start-up time.** Outputs of w=10 l=1 lost 12% of their current from 0.3 V to vdd - 0.4 V. Outputs of w=40 l=4 held it but stretched start-up to 1 us through the gate load on vbp. Devices of w=30 l=3 meet both.

**Pump reference 1% high.** Op-amp offset from load devices far from the output voltage, length modulation in an l=1 mirror and switch resistance in the divider added up. The fix matches the load voltage, uses l=4 in the mirror, widens the switch and shortens the bottom divider unit.

**Leaking divider switch.** A low-threshold pfet as the divider switch raised the power-down current to 110 nA at ss_hot. A standard-threshold pfet brought it back to 17 nA.

## Loop model

**Cached step never used.** The model compared the interval with the cached step after a subtraction that rounding made unequal, so every interval recomputed the matrix exponential and a 2 us run took 0.5 s. The step length is now taken directly and lands exactly on event times.

**Drifting feedback edges.** Setting the phase to the exact multiple of 24 at each feedback edge dropped the root finder's residual, and the edges drifted by 156 as over 2000 of them. The residual is now carried into the phase, which holds the last edge within 1 as.

**Slow root finding.** A Newton step that landed on the end of its bracket was bisected before convergence was tested, which took about 23 steps an edge. Convergence is now tested first.

## Dividers and reference receiver

**Chain bench driver too weak.** An inv_1 and inv_4 driver into 100 fF swung only 1.29 V at 1.2 GHz at ss_hot, and the divider seemed to stop at 1.8 GHz. The driver was the limit. An inv_2 and inv_8 driver swings rail to rail, and the chain then divides up to 2.2 GHz.

**Parameters in control statements.** Measures written with `{vdd/2}` failed with a syntax error, because ngspice does not expand parameters inside `.control`. The benches pass values in with `.csparam`.

**Missing-reference timer too slow.** A 105 kOhm timer resistor gave 67 ns at ss_hot, too close to the 100 ns limit. An 80 kOhm resistor gives 29 to 50 ns over the corners.

**Glitch count blind to a stuck-low ref_ok.** With ref_ok never rising, the glitch count reads 0. The fall and rise measures then fail, which voids the run instead of passing it.
