# Nerquad

Nerquad is an integer-N charge-pump PLL on SKY130 that makes the 1.2 GHz I and Q clocks of a DDR4-2400 interface from a 100 MHz reference. A complementary LC oscillator runs at 2.4 GHz with a 3-bit capacitor bank, a CML divide-by-2 gives the I and Q phases, and two TSPC stages and a modulo-3 counter close the loop at N = 24. The loop uses a type-4 PFD with lock-window samplers, a current-steering pump of 500 uA with a replica amplifier, and a passive third-order filter. A beta-multiplier bias feeds every block, and the pump current is set as a voltage over a resistor matched to R1, so that Icp·R1 tracks only the supply. Calibration logic in SystemVerilog, clocked by the reference divided by two, starts the blocks, picks the band, detects lock and holds the registers. Every analog block is a hand-written ngspice subcircuit on the kit's devices.

```
ref_in ─► ref_rx ─ref─► pfd ─up, dn─► charge_pump ─vpump─► loop_filter ─vctrl─► vco ═ coil
            │ clk_cfg    ▲  │ up_late, dn_late                                 ║ osc_p, osc_n
            │ ref_ok     │  ▼                                                  ▼
            ▼            │ nerquad_logic ─► en, cal, pfd_clear, band[2:0]   cml_div2
                         │ fb                                               ║ I     ║ Q
                        div3 ◄── tspc_div2 ◄── tspc_div2 ◄── clk_i ◄── out_buffer  out_buffer ─► clk_q
   bias ─► ibias of vco, cml_div2, out_buffers; icp of charge_pump; vpark of loop_filter
```

## Results

Every figure in this section comes from one CI run on this machine: `.ci/run` on a clean clone of commit 836ead5 with an empty HOME, 2026-12-23, which runs `signoff run` on `signoff/cml_div2.toml` and `signoff/nerquad.toml` on 8 cores. Figures marked schematic are transistor simulations of the SPICE netlists with junction areas and estimated wire loads. cml_div2 is drawn, and every bench that holds it simulates its extraction with wiring capacitance, marked divider extracted. Figures marked model come from the loop model fitted at the same corner to the model bench's own runs, and the flow rows from the routed logic. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, high R and C) and ff_cold (1.89 V, −40 °C, low R and C). The run ended `SIGNOFF PASS` for the divider and `SIGNOFF OPEN` for the whole IP, which is not a sign-off: every row of the specification is met at every corner but osc_high_fast_hot, the top of band 0 at ff_cold's process, resistors and capacitors taken to 85 °C, which is missed and listed in `signoff/pending` with the stretch misses and the CI budget. Every planted fault was caught.

| Row | Limit | tt | ss_hot | ff_cold | Kind |
|---|---|---|---|---|---|
| lock and lock_tt, phase error over the 20 settled cycles | ≤ 50 ps | 0.83 | 1.23 | 2.43 | schematic, whole loop, divider extracted |
| lock_freq and lock_tt_freq, frequency error over the same cycles | ≤ 100 ppm | 7.9 | 5.5 | 16.0 | schematic, whole loop, divider extracted |
| loop_overshoot, past zero after a 300 ps step (project row) | ≤ 28 % | 12.8 | 11.5 | 14.4 | schematic, whole loop, divider extracted |
| loop_settle, within 10% of the step about the fitted final value (project row) | ≤ 1000 ns | 470 | 430 | 460 | schematic, whole loop, divider extracted |
| agreement, model against transistors after the step | ≤ 20 % | 3.4 | 3.8 | 4.3 | schematic and model, divider extracted |
| power of the analog blocks in lock | ≤ 36 mW | 15.6 |  |  | schematic, whole loop, divider extracted |
| bandwidth at the lock point | 1 to 3 MHz | 1.94 | 1.88 | 2.06 | model, divider extracted |
| phase_margin at the lock point | ≥ 50° | 64.9 | 64.6 | 65.3 | model, divider extracted |
| filter_fit, within a decade of crossover (project row) | ≤ 5 % | 0.50 | 0.61 | 0.44 | model against schematic .ac, divider extracted |
| jitter, random-jitter estimate, 10 kHz to 100 MHz | ≤ 1.5 ps (stretch 1.2) | 0.381 | 0.502 | 0.322 | model from schematic noise, divider extracted |
| cold_start, band search through the logic ends in lock | 1 | 1 | 1 | 1 | logic on the model, divider extracted |
| cold_lock_stretch, cold start to lock (stretch) | ≤ 20 us | 16.9 | 17.1 | 17.2 | logic on the model, divider extracted |
| drift, window left after calibrating at one temperature end (stretch) | ≥ 0 mV | −1000 | −910 | −1090 | model, missed, divider extracted |
| settle, phase error after settling | ≤ 50 ps | 2.8 | 2.4 | 0.6 | schematic receiver, PFD, pump and filter; behavioural oscillator and dividers |
| settle_freq | ≤ 100 ppm | 0.0 | 0.3 | 0.7 | as settle |
| cycles_count, clk_i cycles in one fb cycle, ten cycles from lock | 24 | 24 | 24 | 24 | schematic, whole loop, divider extracted |
| cycles_sign, pump corrects the way the error asks | 1 | 1 | 1 | 1 | schematic, whole loop, divider extracted |
| osc_low, lowest band frequency in the window | ≤ 2.34 GHz | 2.245 | 2.195 | 2.309 | schematic, divider extracted |
| osc_high, highest band frequency in the window | ≥ 2.46 GHz | 2.556 | 2.527 | 2.609 | schematic, divider extracted |
| osc_high_fast_hot, top of band 0 at ff_cold's process, resistors and capacitors at 85 °C, 1.71 and 1.89 V (project row) | ≥ 2.46 GHz |  |  | 2.4383 and 2.4338, missed | schematic, divider extracted |
| osc_overlap, smallest overlap of adjacent bands | ≥ 20 % | 41.4 | 30.2 | 51.1 | schematic, divider extracted |
| osc_slope, tuning slope spread (stretch) | ≤ 35 % | 31.37 | 30.61 | 35.10 | schematic, missed at ff_cold, divider extracted |
| osc_drift, start drift at fixed vctrl, 20 ns to 1 us (project row) | ≤ 100 ppm | 21.3 | 3.4 | 18.5 | schematic, divider extracted |
| osc_pushing, ±2.5% supply at the band centre (project row) | ≤ 60 MHz/V | 26.2 | 29.0 | 24.2 | schematic, divider extracted |
| osc_oxide, largest gate-to-channel voltage (project row) | ≤ 1.89 V | 1.32 | 1.33 | 1.29 | schematic, divider extracted |
| spur, reference spur | ≤ −40 dBc | −79.5 | −78.9 | −79.1 | schematic, divider extracted |
| static_phase, worst of three vctrl points, receiver and counter edges | ≤ 20 ps | 5.87 | 8.02 | 4.46 | schematic, divider extracted |
| static_phase_mismatch, worst of 30 mismatch samples (project row) | ≤ 20 ps | 13.49 | 18.38 | 10.64 | schematic, the kit's plain flip-flop netlists; with the flip-flops' layout parasitics, samples fail 20 ps at tt and ss_hot (see Static phase error) |
| lock_window, wrong up_late or dn_late flags (project row) | 0 | 0 | 0 | 0 | schematic, divider extracted |
| quadrature, worst of 30 mismatch samples | ≤ 4 ps | 1.89 |  |  | schematic, divider extracted |
| quadrature_corners | ≤ 4 ps | 0.352 | 0.352 | 0.347 | schematic, divider extracted |
| quadrature_pins, worst of 30 mismatch samples (stretch) | ≤ 4 ps | 3.48 |  |  | schematic, divider extracted |
| duty, 30 mismatch samples | 45 to 55 % | 51.0 to 51.5 |  |  | schematic, divider extracted |
| duty_corners | 45 to 55 % | 51.2 | 51.2 | 51.3 | schematic, divider extracted |
| divide_chain, clk_i cycles per fb cycle (project row) | 12 | 12 | 12 | 12 | schematic |
| ref_ok_delay (project row) | ≤ 100 ns | 38.0 | 49.6 | 29.4 | schematic |
| ref_ok_steady, ref_ok glitches (project row) | 0 | 0 | 0 | 0 | schematic |
| icp_r1 (project row) | 0.188 to 0.212 V | 0.201 | 0.191 | 0.211 | schematic |
| bias_startup (project row) | ≤ 2000 ns | 680 | 912 | 502 | schematic |
| filter_park, vctrl within 1% of vpark after en (project row) | ≤ 2000 ns | 702 | 944 | 506 | schematic |
| flow_route, violations after detailed routing | 0 | 0 |  |  | routed logic |
| flow_setup, worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 11.71 |  |  | routed logic |
| flow_hold, worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.18 |  |  | routed logic |
| logic_power, routed logic at 50 MHz, typical corner (stretch) | ≤ 1 mW | 0.64 |  |  | routed logic |
| logic_bench, failures and unknown outputs of the cocotb cases | 0 | 0 |  |  | RTL in Icarus on the model |
| logic_reset, unknown outputs after reset from unknown inputs | 0 | 0 |  |  | RTL in Icarus |

The goal ip_power_mw, the analog power and the logic's, is 16.3 mW against 36. Stretch rows are printed and gate nothing, and their misses stand in `signoff/pending` with the crossing misses below. The planted faults (R1 ten times too small, the slave latch on the master's phase in the schematic and the layout, a band search that steps the wrong way, and the Q output route drawn three times as long as I) were each caught by the row they aim at in the same run.

### Loop

The filter is R1 of four res_high_po units, C1 of 30 MIM units (60 pF), C2 and C3 of 12 µm MIM squares and R3 between vpump and vctrl. The zero was placed by the overshoot row at the lowest tuning slope that a lock point can have, 0.78 of nominal, over a skew of +5 to +15 ps, where the model gives at most 26.3% (design review, Q2).

The band search settles in band 3 at 0.835 V at tt, band 2 at 0.769 V at ss_hot and band 5 at 0.967 V at ff_cold, with vpark at 1.189, 1.130 and 1.249 V, the top of the range in which a lock point can lie (0.70 to 1.19 V at tt). The pump gives 481, 395 and 605 µA in its short pulses into tuning slopes of 79.4, 81.6 and 78.5 MHz/V at those lock points (model bench). The model takes the pump's currents from pulses with vpump held, the capacitance that each branch adds to vpump while it conducts from pulses into the real filter, and the delay by which the detector acts on the receiver's reference edge against the counter's feedback edge from runs with the real blocks.

The loop bench first runs the deck for 45 ns with the pump idle and measures the oscillator's own frequency from clk_i. The deck runs 138, 131 and 140 ppm slow of the model bench's curve at tt, ss_hot and ff_cold, because it starts the oscillator with cal low, so the run starts at the vctrl where the deck's own oscillator runs at 2.4 GHz, and the model takes the same offset. The reference is placed 300 ps from the first feedback edge. The run then goes on until the error has settled by the 2% rule: F + A·exp(−t/τ) is fitted to the last 40 cycles with τ the model's slowest closed-loop pole (387, 532 and 259 ns), and the run stops when the tail term is below 1% of the step, the fit matches its 40 cycles within 1% of the step and the last 20 cycles lie within 2% of the step from F. The lock figures are taken over those 20 cycles. Each run's cap is the model's own settling time at that corner plus 25 cycles.

| Loop run | tt | ss_hot | ff_cold |
|---|---|---|---|
| length of the run on the deck, ns (its cap) | 1418 (1508) | 1679 (1829) | 1108 (1218) |
| overshoot past zero, transistors and model, % of the step | 12.8, 14.8 | 11.5, 11.1 | 14.4, 17.4 |
| within 10% of the step about F, transistors and model, ns | 470, 550 | 430, 540 | 460, 520 |
| within 2% of the step about F, transistors and model, ns | 1100, 1150 | 1260, 1370 | 880, 930 |
| settled error F, transistors and model, ps | −3.8, +0.3 | −4.1, −3.7 | −3.2, +2.6 |

The loop does not ring: the error overshoots once and then decays on the tail of the R1-C1 zero. The transistors overshoot a little less than the model and settle a little sooner, and their records stay within 3.4, 3.8 and 4.3% of the step of the model's (agreement row). The settled errors of the two lie within 6 ps of each other, inside the static phase rows' figures. The Loop notes in `doc/failures.md` give the runs behind the pulsed pump, the skew and the conducting branches. Each step plot marks the 20 cycles of the lock figures, the stop and the cap.

![Phase-step response at tt, schematic and model](doc/plots/step_tt.png)

![Phase-step response at ss_hot, schematic and model](doc/plots/step_ss_hot.png)

![Phase-step response at ff_cold, schematic and model](doc/plots/step_ff_cold.png)

![Oscillator tuning curves at tt, schematic](doc/plots/tuning_tt.png)

![Lock transient at tt, schematic](doc/plots/lock_tt.png)

### Static phase error

Both static phase rows drive the detector from the reference receiver, fed through the reference's 50 Ohm and the pad, and from the modulo-3 counter, clocked by its TSPC stage, with the real filter and, on vctrl, a copy of the oscillator's control input (its varactors, coupling capacitors and gate resistors, with the tank and tail held where the oscillator rests when held off). Each point is the offset at which the first cycle's net charge is zero, at vctrl of 0.5 V, half the supply and 0.5 V below it, with C1 preset. static_phase is the worst of the three points on the nominal devices. static_phase_mismatch is the worst over 30 mismatch samples with fixed seeds at each corner (13.49, 18.38 and 10.64 ps at worst at tt, ss_hot and ff_cold, schematic), as the sign-off runs it.

That row is met only with the PFD's flip-flops simulated from the kit's plain cell netlists, which carry no junction areas and no wiring. With the flip-flops' layout parasitics (the kit's extracted view of sky130_fd_sc_hd__dfrtp_1), their clock-to-Q at ss_hot ends after the start chains, so up and dn start on the flops' Q rather than on the delayed copies of the edges, the flops' delay spread sets the offset, and mismatch samples fail 20 ps at tt and ss_hot. No requirement of the specification is missed by this: its static phase error row names no mismatch, and static_phase on nominal devices holds.

### Drift over temperature

A part calibrated at one end of the temperature range cannot hold lock at the other. The bands move by about four band steps from −40 to 85 °C, more than the control window tunes, so the stretch row drift prints the whole window short (−1000, −910 and −1090 mV) with the band falling 130.5, 97.1 and 131.7 MHz short (model). CTRL.auto_recal searches again after a loss of lock. The drift's split by part and three attempts at it are in `doc/failures.md` (Temperature drift by part and the entries after it), and the design review's C1 row sums them.

### Drawn divider

cml_div2 is the one drawn block. `layout/cml_div2.tcl` places the kit's own nfet_01v8 and res_high_po generators in Magic and wires them: the two latches are mirror images about the bias diode, every pair is common-centroid with a dummy at each end, the tail is three rows of fifteen fingers, the load resistors share one row with a dummy at each end, and osc_p, osc_n and the four outputs run on metal4 across the whole cell, each output beside its complement and a vss shield. `make layout` builds it into `build/layout`. Every bench that holds the divider simulates its extraction with wiring capacitance, with the parallel fingers merged into one instance each.

![Layout of cml_div2, drawn with the kit's generators](doc/plots/cml_div2_layout.png)

| Figure of the drawn divider | Value | Kind |
|---|---|---|
| area | 1541.6 µm² | signoff run of `signoff/cml_div2.toml`, same CI run |
| DRC, the kit's KLayout deck and Magic's full rules | no violation | same run |
| LVS in netgen | 19 devices and 9 ports match | same run |
| wiring capacitance | 245.9 fF | extracted, same run |
| quadrature_extracted, worst of 30 mismatch samples | 1.89 ps (≤ 4) | extracted, same run |
| quadrature_extracted_corners, nominal devices | 0.347 to 0.352 ps over the three corners (≤ 4) | extracted, same run |
| quadrature_extracted_pins, worst of 30 samples (stretch) | 3.48 ps (≤ 4) | extracted divider, schematic buffers, same run |
| highest frequency it divides at ss_hot | 6.25 GHz, against 8.25 GHz for the schematic | scratch divider decks with the clock raised in steps of 0.25 GHz, commit 194dc7f, extracted before the fingers were merged |

### Logic flow

`make flow` takes the calibration logic through the kit's stock OpenROAD flow on sky130hd (`flow/`), with the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners, which are harsher than ss_hot and ff_cold because the kit has no cell Liberty at 1.71 or 1.89 V, and a 5% derate early and late. The flow bench runs it and reads its reports. ref_ok is timed as a clock of its own, and the paths between it and clk_cfg are false paths, because clk_cfg stops with the reference before ref_ok falls. The logic's power is taken at the typical corner with ref_ok held high, as it is in lock.

### Jitter by source

The random-jitter estimate at clk_i, in ps rms from 10 kHz to 100 MHz, by source (model bench of the same run, model from schematic noise; the method is in `doc/noise.md`). The total is the root sum of squares.

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump | 0.249 | 0.378 | 0.184 |
| oscillator tail current | 0.192 | 0.191 | 0.183 |
| oscillator tank and core | 0.115 | 0.125 | 0.104 |
| dividers | 0.107 | 0.169 | 0.088 |
| reference crystal | 0.091 | 0.090 | 0.094 |
| loop filter | 0.075 | 0.092 | 0.058 |
| bias | 0.050 | 0.070 | 0.034 |
| varactor gate bias | 0.049 | 0.053 | 0.041 |
| output buffer | 0.037 | 0.044 | 0.036 |
| reference receiver | 0.036 | 0.051 | 0.034 |
| total | 0.381 | 0.502 | 0.322 |

![Phase noise at clk_i by source at tt, model from schematic noise](doc/plots/phase_noise_tt.png)

### Crossings

`make crossings` ran each block's shortest bench once at ss_cold, ff_hot_low_vdd, sf, fs, tt with low and with high passives, and ss at −40 °C and 1.71 V with low passives (ss_cold_passives_low), outside CI, on the blocks of commit 836ead5 (schematic, divider extracted; the table is in `doc/crossings.md`, generated by that run, which ran beside the CI run). The bias, reference receiver, PFD, pump, divider, buffers and counter chain met every row at every crossing, and so did the oscillator but for two rows:

- The bottom of band 7 lies at 2.379 GHz at ss_cold_passives_low, above the 2.34 GHz of osc_low, so the low end of the range is not covered at that corner. It is listed in `signoff/pending` as a find.
- The stretch row osc_slope misses at six crossings, with 61.45% at ss_cold, 59.14% at ss_cold_passives_low, 43.46% at ff_hot_low_vdd, 43.21% at tt_passives_high, 36.11% at fs and 35.10% at sf against 35%, and is listed in `signoff/pending` with its cause.

The datasheet, `doc/datasheet.md`, gives the pins, registers, calibration sequence, electrical characteristics, power by block and area as a user guide.

## Getting started

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Magic, OpenROAD with its flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Icarus Verilog 13, Yosys, Python 3.11 and the packages in `requirements.txt`, and the sign-off tool `signoff`, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which is not a sign-off.

| Command | What it does |
|---|---|
| `make` | runs the model bench and the whole transistor loop at the typical corner and draws the tuning curves, the lock transient and the step response into `doc/plots` |
| `make test` | the test command of CI: pytest, then the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws cml_div2 in Magic into `build/layout` and writes the extraction that the benches simulate |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into `build/flow` |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI, into `doc/crossings.md` |
| `.ci/run` | installs what is missing, builds the Python environment from scratch and runs `make test` |

## Ports

The analog top level is `spice/nerquad_pll.spice`. The calibration logic `rtl/nerquad_logic.sv` sits beside it and drives its control inputs.

| Port of nerquad_pll | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 100 MHz reference |
| rst_n | input | active-low reset of div3 and of the clk_cfg divider |
| en | input | enables the bias and the oscillator |
| cal | input | parks the filter at vpark, steers the pump into its dump node and bypasses the oscillator's tail filter |
| pfd_clear | input | holds both PFD flip-flops reset |
| band0, band1, band2 | input | capacitor bank code, band0 the least significant bit; code 0 is the highest band |
| clk_i, clk_q | output | 1.2 GHz I and Q clocks, CMOS, 100 fF load each |
| clk_cfg | output | reference divided by 2, the logic's clock |
| ref_ok | output | low within 100 ns of the last reference edge |
| up_late, dn_late | output | PFD outputs still asserted about 1 ns after their edge (lock window) |

| Port of nerquad_logic | Direction | Function |
|---|---|---|
| clk_cfg, rst_n | input | 50 MHz clock; reset asserted asynchronously and released synchronously |
| ref_ok, up_late, dn_late | input | from nerquad_pll; up_late and dn_late pass two-stage synchronisers |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | register bus, written on the rising edge of clk_cfg |
| reg_rdata[7:0] | output | read data, registered a cycle after the address |
| en, cal, pfd_clear, band[2:0] | output | to nerquad_pll |
| lock | output | lock pin, low while ref_ok is low |

## Calibration

After reset the logic raises en with cal high, so the filter is parked at vpark and the oscillator's tail filter is bypassed while the bias and the oscillator start. After 100 cycles it searches the band in open loop, one bit at a time from the top. Each trial clears the PFD with pfd_clear, waits 160 cycles and then counts up_late against dn_late for 64 cycles; a slow oscillator clears the bit, and a tie keeps it. The logic then drops cal and pfd_clear to close the loop and waits 192 + LOCK_COUNT cycles for lock, with LOCK_COUNT as it was when the loop closed. The lock detector skips the first two samples after the close, which its synchronisers took before it. Lock is declared after LOCK_COUNT samples in a row with neither flag set, and never on fewer than four, and it is lost on the fourth sample in a row outside the window. If lock does not come, the logic tries the neighbouring band once in the direction the pump pushed, and then ends in cal_fail.

When the reference stops, clk_cfg stops with it. A flop clocked by ref_ok's falling edge sets lol at once if lock was held, and the lock pin falls with ref_ok. Once ref_ok and the clock are back, the sequencer, the search and the lock detector are reset, the registers keep their values, and calibration starts again only if enable is set.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] restart (a write of 1 restarts calibration; reads 0), [2] auto_recal, [3] manual_band | 0x01 |
| 0x1 | BAND | [2:0] band used when manual_band is set | 0x00 |
| 0x2 | STATUS | [0] lock, [1] lol (write 1 to clear), [2] cal_done, [3] cal_fail, [6:4] band in use | 0x00 |
| 0x3 | LOCK_COUNT | [7:0] clean samples needed for lock; values below 4 mean four | 0x40 |
| 0x4 | DCC | [7:0] reserved for duty-cycle correction, read and write, drives nothing | 0x00 |

Addresses 0x5 to 0xF read as zero. The bus ignores writes until the third rising edge of clk_cfg after rst_n is released.

## Benches

Every bench feeds its clocks through a source impedance with real edges and loads each block with its next stage. Transients use trap with 50 steps a 2.4 GHz cycle, and 200 where jitter is measured.

| Bench | Blocks | Figures |
|---|---|---|
| osc | vco, coil, cml_div2 as load, bias | band edges on the corner's own window, overlap, slope spread, start drift, pushing, oxide stress, tuning pole, tank capacitance by part |
| osc_top | as osc | the top of band 0 alone, for the row at ff_cold's process, resistors and capacitors at 85 °C and both supply ends |
| pump | ref_rx, div3, pfd, charge_pump, loop_filter, vco, bias | static phase error at three vctrl points, reference spur, lock window faults, pump currents and output admittance, detector characteristic over ±10 ns and the loop model's detector against it |
| match | ref_rx, div3, tspc_div2, pfd, charge_pump, loop_filter, vco as load, bias | static phase error over 30 mismatch samples at every corner |
| divider, buffer | cml_div2, out_buffer, tspc_div2 as load | quadrature error at the divider and at the pins, duty cycle, clocked at the tank's own levels |
| chain | tspc_div2, div3 | divide ratio from clk_i to fb |
| ref_rx | ref_rx | ref_ok timing and steadiness |
| bias | bias | currents, Icp·R1, vpark, start-up time |
| model | every block | the loop model fitted at the corner: bandwidth, phase margin, filter fit, random-jitter estimate, cold start through the logic, drift over temperature |
| loop | every block, the whole transistor deck | lock phase and frequency error after settling, overshoot and settling of a 300 ps step, settled error against the model's, power, agreement with the model |
| settle | behavioural oscillator and dividers, transistor pump and filter | lock phase and frequency error after settling |
| cycles | every block | ten reference cycles started in lock: divide ratio and the sign of the correction |
| logic | nerquad_logic on Icarus, around the event-driven plant | failures and unknown outputs of the self-checking cases |
| flow | nerquad_logic through the stock OpenROAD flow | route violations, setup and hold slack at the slow and fast corners, logic power |
| power | every block, each on its own supply | power of each block in lock, for the datasheet |
| divider, in `signoff/cml_div2.toml` | the drawn cml_div2's extraction, out_buffer and tspc_div2 as loads | quadrature over 30 mismatch samples and at every corner, at the divider and at the pins |

The model bench characterises the oscillator, the pump, the PFD's both-on time and the filter at its corner, fits the loop model to them, and picks the band as the band search will with the filter parked at vpark. The loop bench characterises only what it uses, presets the band and vctrl that the model predicts, places the reference about 300 ps from the first feedback edge, and runs the whole transistor deck until the phase error has settled by the 2% rule of the Results section. It then starts the event-driven model from the transistors' measured state and compares the two phase-error records cycle by cycle. The random-jitter estimate is described in `doc/noise.md`.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil, the top level nerquad_pll.spice, and behavioural stand-ins in spice/behavioural |
| benches/ | plain ngspice decks |
| nerquad/ | the loop model, the plant, measurements and the command benches |
| rtl/, verif/ | the calibration logic and its cocotb cases |
| signoff/ | the sign-off configurations of the IP and of the drawn divider, the locked limits and the pending list |
| layout/ | the divider's Magic script, the merge of its extraction and the layout plot |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow |
| tests/ | pytest, with planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, noise method, crossings and plots |

## Run times

| What | Final code (CI run of commit 836ead5) | Budget run (CI run of commit 4939ba2) |
|---|---|---|
| CI wall time, `.ci/run` on a clean clone with an empty HOME, 8 cores | 3266 s (54 min) | 2300 s (38 min) |
| CI CPU time (bash `times`: the shell's children, user and system) | 282.1 + 5.1 CPU minutes | 227.9 + 4.3 CPU minutes |
| signoff's spec and faults stages for the whole IP, wall | 2448 s and 688 s | 1639 s and 561 s |
| ngspice CPU of the match bench, 30 samples a corner | 26.3, 27.1 and 36.9 CPU minutes at tt, ss_hot and ff_cold | 19.7, 24.0 and 31.1 |
| ngspice CPU of the loop bench, characterisation and the run | 77.4 CPU minutes | 59.3 |
| ngspice CPU of the whole-transistor run alone | 1459 s at tt (1418 ns), 1621 s at ss_hot (1679 ns), 1177 s at ff_cold (1108 ns) | 1028, 1291 and 917 s (1418, 1679 and 1108 ns) |
| the same run's ngspice CPU at 500 ns, to compare machines | 477, 444 and 500 s | 353, 357 and 392 s |
| ngspice CPU of the model bench, and again under the R1 fault | 16.0 and 16.7 CPU minutes | 13.7 and 14.4 |
| ngspice CPU of the settle, osc, cycles and pump benches, three corners each | 14.8, 21.2, 8.2 and 12.3 CPU minutes | 21.7, 17.3, 10.7 and 9.9 |
| ngspice CPU of the osc_top bench, two supplies | 0.5 CPU minutes | not in that run |
| CPU of the event-driven model for the loop runs | 0.06 to 0.07 s | 0.05 to 0.07 s |

CI stays inside its 120 minutes on this 8-core machine, but it is over the 200 CPU minutes of its budget (design review, L13), which `signoff/pending` lists as ci_budget with the reason. The run of commit 836ead5 holds the final code and the results above. Its circuits are those of commit c26d4ac, and it gave the same figures to the printed digits. It ran beside `make crossings` with two jobs for its whole length, so ten single-thread simulations shared the 8 cores for most of it. A second clean-clone CI run, of commit 2b844be (documents and the pending list changed, no circuit), ran alone and still took 296.5 + 5.2 CPU minutes in 2992 s, so on this machine the CPU time moved between runs by more than the sharing explains. The run of commit 4939ba2 gives the budget figure. It ran alone but for a 7-minute oscillator run at its start, and its code differs from the final code only in the noise run's kick start (20 ns in place of 9 ns, about 3 CPU s a corner) and the osc_top bench (0.5 CPU minutes in the final run). It failed its R1 fault on that noise run, which commit c26d4ac mended, and that fault's model run at ff_cold stopped there, so its faults stage took a little less than a whole one. CI has not been run on a 2-core machine. At the review's measured rate of about CPU minutes divided by 1.9, the budget run would take about 122 minutes there.

The loop bench may run for up to 150 minutes (its time-out in `signoff/nerquad.toml`); on a machine about twice as slow as this one it needs more than 60 at tt and ss_hot (design failures, Loop run past its time-out).
