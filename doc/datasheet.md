# Nerquad datasheet

Nerquad is an integer-N charge-pump PLL for SKY130 that makes the 1.2 GHz I and Q clocks of a DDR4-2400 interface from a 100 MHz reference. An LC oscillator at 2.4 GHz with a 3-bit capacitor bank drives a CML divide-by-2, whose two latches give the I and Q phases. Two TSPC stages and a modulo-3 counter close the loop at N = 24. A type-4 PFD with lock-window samplers drives a 500 µA current-steering pump with a replica amplifier into a passive third-order filter, and a beta-multiplier bias feeds every block. The calibration logic, in SystemVerilog and clocked at 50 MHz from the reference, starts the blocks, picks the band, detects lock and holds the registers.

```
ref_in ─► ref_rx ─ref─► pfd ─up, dn─► charge_pump ─vpump─► loop_filter ─vctrl─► vco ═ coil
            │ clk_cfg    ▲  │ up_late, dn_late                                 ║ osc_p, osc_n
            │ ref_ok     │  ▼                                                  ▼
            ▼            │ nerquad_logic ─► en, cal, pfd_clear, band[2:0]   cml_div2
                         │ fb                                               ║ I     ║ Q
                        div3 ◄── tspc_div2 ◄── tspc_div2 ◄── clk_i ◄── out_buffer  out_buffer ─► clk_q
   bias ─► ibias of vco, cml_div2, out_buffers; icp of charge_pump; vpark of loop_filter
```

You get two views: the analog top level `spice/nerquad_pll.spice`, one SPICE subcircuit a block with the divider also drawn in Magic (`layout/cml_div2.tcl`), and the logic `rtl/nerquad_logic.sv`, which sits beside it and drives its control inputs.

## Pins

| Pin of nerquad_pll | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | input | 100 MHz reference, CMOS levels |
| rst_n | input | active-low reset of div3 and of the clk_cfg divider |
| en | input | enables the bias and the oscillator |
| cal | input | parks the filter at vpark, steers the pump into its dump node and bypasses the oscillator's tail filter |
| pfd_clear | input | holds both PFD flip-flops reset |
| band0, band1, band2 | input | capacitor bank code, band0 the least significant bit; code 0 is the highest band |
| clk_i, clk_q | output | 1.2 GHz I and Q clocks, CMOS, 100 fF load each |
| clk_cfg | output | reference divided by 2, the logic's clock |
| ref_ok | output | low within 100 ns of the last reference edge |
| up_late, dn_late | output | PFD outputs still asserted about 1 ns after their edge (lock window) |

| Pin of nerquad_logic | Direction | Function |
|---|---|---|
| clk_cfg, rst_n | input | 50 MHz clock; reset asserted asynchronously and released synchronously |
| ref_ok, up_late, dn_late | input | from nerquad_pll; up_late and dn_late pass two-stage synchronisers |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | register bus, written on the rising edge of clk_cfg |
| reg_rdata[7:0] | output | read data, registered a cycle after the address |
| en, cal, pfd_clear, band[2:0] | output | to nerquad_pll |
| lock | output | lock pin, low while ref_ok is low |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] restart (a write of 1 restarts calibration; reads 0), [2] auto_recal, [3] manual_band | 0x01 |
| 0x1 | BAND | [2:0] band used when manual_band is set | 0x00 |
| 0x2 | STATUS | [0] lock, [1] lol (write 1 to clear), [2] cal_done, [3] cal_fail, [6:4] band in use | 0x00 |
| 0x3 | LOCK_COUNT | [7:0] clean samples needed for lock; values below 4 mean four | 0x40 |
| 0x4 | DCC | [7:0] reserved for duty-cycle correction, read and write, drives nothing | 0x00 |

Addresses 0x5 to 0xF read as zero. The bus ignores writes until the third rising edge of clk_cfg after rst_n is released.

## Calibration

You start the PLL by releasing rst_n with the reference running. The logic counts in cycles of clk_cfg (20 ns):

| Step | Cycles | What happens |
|---|---|---|
| start | 100 | en and cal high: the bias and the oscillator start, the filter is parked at vpark and the oscillator's tail filter is bypassed |
| band search | 3 trials of 225 | one bank bit a trial from the top; each trial clears the PFD with pfd_clear, waits 160 cycles and counts up_late against dn_late for 64; a slow oscillator clears the bit, and a tie keeps it |
| lock wait | up to 192 + LOCK_COUNT | cal and pfd_clear fall and the loop closes; the first two samples are skipped, then lock is declared after LOCK_COUNT clean samples in a row (at least four) |
| retry | once | if lock does not come, the neighbouring band in the direction the pump pushed, and then cal_fail |

With the reset LOCK_COUNT of 64, a cold start reaches lock in about 17 µs (cold_lock in the table below). Lock is lost on the fourth sample in a row outside the window, which sets lol, and with CTRL.auto_recal set the logic searches again.

When the reference stops, clk_cfg stops with it. ref_ok falls within 100 ns, the lock pin falls with it, and a flop clocked by ref_ok's falling edge sets lol if lock was held. Once ref_ok and the clock are back, the sequencer, the search and the lock detector are reset, the registers keep their values, and calibration starts again if CTRL.enable is set. With CTRL.manual_band set, the search is replaced by 160 cycles with the filter parked in the band written to BAND.

## Electrical characteristics

The figures below come from one CI run: `.ci/run` on a clean clone of commit 836ead5, 2026-12-23, with the sign-off configurations `signoff/nerquad.toml` and `signoff/cml_div2.toml`. Schematic figures are transistor simulations of the SPICE netlists. Where the kind says "divider extracted", the bench simulated the drawn divider's extraction with its wiring capacitance and the other blocks from their netlists with estimated wire loads. Model figures come from the loop model fitted at each corner to the model bench's schematic runs, and the logic figures from the routed netlist of the stock OpenROAD flow. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, high R and C) and ff_cold (1.89 V, −40 °C, low R and C). Mismatch figures use 30 samples with fixed seeds, at tt unless the row is at every corner.

| Parameter | Limit | tt | ss_hot | ff_cold | Kind |
|---|---|---|---|---|---|
| **Frequency range** | | | | | |
| lowest band frequency in the control window | ≤ 2.34 GHz | 2.245 | 2.195 | 2.309 | schematic, divider extracted |
| highest band frequency in the control window | ≥ 2.46 GHz | 2.556 | 2.527 | 2.609 | schematic, divider extracted |
| highest band frequency at ff_cold's process, resistors and capacitors at 85 °C | ≥ 2.46 GHz |  |  | 2.438 at 1.71 V, 2.434 at 1.89 V | schematic, divider extracted, missed |
| smallest overlap of adjacent bands | ≥ 20 % | 41.4 | 30.2 | 51.1 | schematic, divider extracted |
| tuning slope spread (stretch) | ≤ 35 % | 31.37 | 30.61 | 35.10 | schematic, divider extracted, missed at ff_cold |
| frequency pushing, ±2.5% supply | ≤ 60 MHz/V | 26.2 | 29.0 | 24.2 | schematic, divider extracted |
| start drift at fixed vctrl, 20 ns to 1 us | ≤ 100 ppm | 21.3 | 3.4 | 18.5 | schematic, divider extracted |
| **Loop** | | | | | |
| loop bandwidth at the lock point | 1 to 3 MHz | 1.94 | 1.88 | 2.06 | model |
| phase margin at the lock point | ≥ 50° | 64.9 | 64.6 | 65.3 | model |
| overshoot past zero after a 300 ps phase step | ≤ 28 % | 12.8 | 11.5 | 14.4 | schematic, divider extracted |
| settling within 10% of the step | ≤ 1000 ns | 470 | 430 | 460 | schematic, divider extracted |
| phase error in lock, 20 settled cycles | ≤ 50 ps | 0.83 | 1.23 | 2.43 | schematic, divider extracted |
| frequency error in lock | ≤ 100 ppm | 7.9 | 5.5 | 16.0 | schematic, divider extracted |
| cold start to lock, band search included | ≤ 20 us | 16.9 | 17.1 | 17.2 | logic on the model |
| **Clock quality** | | | | | |
| random-jitter estimate at clk_i, 10 kHz to 100 MHz | ≤ 1.5 ps | 0.381 | 0.502 | 0.322 | model from schematic noise |
| reference spur | ≤ −40 dBc | −79.5 | −78.9 | −79.1 | schematic, divider extracted |
| static phase error, nominal devices | ≤ 20 ps | 5.87 | 8.02 | 4.46 | schematic, divider extracted |
| static phase error, worst of 30 mismatch samples | ≤ 20 ps | 13.49 | 18.38 | 10.64 | schematic, the kit's plain flip-flop netlists; fails at tt and ss_hot with the flip-flops' layout parasitics (see below) |
| I to Q quadrature error, worst of 30 mismatch samples | ≤ 4 ps | 1.89 |  |  | schematic, divider extracted |
| I to Q quadrature error, nominal devices | ≤ 4 ps | 0.352 | 0.352 | 0.347 | schematic, divider extracted |
| quadrature error at clk_i and clk_q, worst of 30 samples (stretch) | ≤ 4 ps | 3.48 |  |  | schematic, divider extracted |
| duty cycle at clk_i, 30 mismatch samples | 45 to 55 % | 51.0 to 51.5 |  |  | schematic, divider extracted |
| duty cycle at clk_i, nominal devices | 45 to 55 % | 51.2 | 51.2 | 51.3 | schematic, divider extracted |
| **Supply** | | | | | |
| analog power in lock | ≤ 36 mW | 15.6 |  |  | schematic, divider extracted |
| logic power, routed, 50 MHz | ≤ 1 mW | 0.64 |  |  | routed logic |

The oscillator has eight bands of about 2.6%, one 1.5% step apart, and the band search picks the band whose lock point lies nearest vpark, band 3 at 0.835 V at tt, band 2 at 0.769 V at ss_hot, band 5 at 0.967 V at ff_cold (model bench). The tuning slope at those lock points is 79.4, 81.6 and 78.5 MHz/V, and the pump gives 481, 395 and 605 µA in its pulses.

### Jitter by source

The random-jitter estimate at clk_i in ps rms from 10 kHz to 100 MHz, model from schematic noise, by source. The method is in `doc/noise.md`.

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

![Phase noise at clk_i by source at tt](plots/phase_noise_tt.png)

### Power by block

Supply power of each block in lock in mW, averaged over 50 ns of a run of the whole PLL with each block on its own supply source (power bench, schematic with the divider extracted). The two output buffers drive 100 fF each. The coil has no supply, and the loop filter carries only leakage.

| Block | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_rx | 0.10 | 0.08 | 0.13 |
| pfd | 0.37 | 0.34 | 0.40 |
| charge_pump | 1.48 | 1.20 | 1.88 |
| loop_filter | 0.00 | 0.00 | 0.00 |
| vco | 2.95 | 2.61 | 3.12 |
| cml_div2 | 2.79 | 2.42 | 3.02 |
| out_buffer_i | 3.45 | 3.00 | 3.97 |
| out_buffer_q | 3.45 | 3.00 | 3.97 |
| tspc_div2_1 | 0.06 | 0.06 | 0.07 |
| tspc_div2_2 | 0.03 | 0.03 | 0.03 |
| div3 | 0.04 | 0.04 | 0.05 |
| tspc_div2_q | 0.05 | 0.05 | 0.05 |
| bias | 0.84 | 0.69 | 1.04 |
| total | 15.62 | 13.52 | 17.73 |

The figures come from `signoff sim signoff/nerquad.toml power --corner tt,ss_hot,ff_cold -j 3` on commit bae88fa, whose circuits are those of the CI runs of commits c26d4ac and 836ead5, started at the lock points that the model bench of the CI run of commit 4939ba2 printed. The total at tt equals the loop bench's power of the CI run of commit c26d4ac to 0.01 mW. The sign-off runs the power bench only on request, since no row judges it.

## Plots

![Oscillator tuning curves at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

![Phase-step response at tt against the model](plots/step_tt.png)

![Layout of cml_div2](plots/cml_div2_layout.png)

## Area

| Part | Area | Source |
|---|---|---|
| cml_div2, drawn | 1541.6 µm² | signoff run of `signoff/cml_div2.toml` in the CI run of commit 836ead5 |
| nerquad_logic, routed | 22916 µm² of core, 780 cells | flow bench (stock OpenROAD flow on sky130hd) in the CI run of commit 836ead5 |
| the other analog blocks | about 0.22 mm², an estimate | `python3 -m nerquad.area` on commit c26d4ac, three times the devices' drawn area |
| coil | not estimated | |

The estimate sums each block's drawn device areas from its netlist (MOS gate and diffusion, resistor bodies, MIM plates) and multiplies them by three for spacing and wiring, a first estimate that gives 0.95 of the drawn divider's area. It counts MIM at the same factor, which likely overstates the filter and the pump, whose area is mostly MIM. The coil is not estimated, because its netlist is a lumped model with no outer dimension.

## What is not met

Every row of the specification that the sign-off judges is met at tt, ss_hot and ff_cold, but for one: osc_high_fast_hot takes ff_cold's process, resistors and capacitors to 85 °C at 1.71 and 1.89 V, and is missed there, so the sign-off ends open, not passed. The other misses below gate nothing in CI. Each stands in `signoff/pending` with its run.

- Top of band 0 at fast transistors, 85 °C and low resistors and capacitors (row osc_high_fast_hot). The frequency range of the specification's first row is not covered at fast transistors and 85 °C, where band 0 falls short of 2.46 GHz (2.438 GHz at 1.71 V and 2.434 GHz at 1.89 V with low resistors and capacitors, so the top 23 to 26 MHz of the range is not reached; osc_top bench in the CI run of commit c6ff6e6, schematic, divider extracted), nor at its low end at slow transistors, −40 °C and 1.71 V with low resistors and capacitors, where band 7 reaches down only to 2.379 GHz (crossing run of commit 836ead5, schematic). The 2.4 GHz lock point is still reached. The oscillator's tail follows the bias current, which is highest with low resistors; three attempts at another tail reference each broke a different row and were not kept.
- Temperature drift (stretch row drift). The bands move by about four band steps from −40 to 85 °C, more than the control window tunes, so a part calibrated at one temperature end cannot hold lock at the other (the band falls 131, 97 and 132 MHz short at tt, ss_hot and ff_cold). Set CTRL.auto_recal, and the logic searches again after a loss of lock. Three attempts at the oscillator are recorded in `doc/failures.md`. The best met the row at tt but took the start drift at ss_hot past its row, so it is not in the design.
- Tuning slope spread (stretch row osc_slope). It is 35.10% at ff_cold against 35%, and 35.10 to 61.45% at six crossing corners. The varactor's tuning edge is narrower than the control window and moves with its own threshold. Three attempts are recorded, and none held the other oscillator rows.
- Static phase error over mismatch with the flip-flops' layout parasitics. The worst of 30 mismatch samples meets 20 ps only with the PFD's flip-flops simulated from the kit's plain cell netlists. With their layout parasitics, the flip-flops' clock-to-Q at ss_hot ends after the start chains, so up and dn start on the flops, and samples exceed 20 ps at tt and ss_hot. The specification's static phase error row, on nominal devices, holds.
- CI budget. CI takes about 232 CPU minutes against a budget of 200 (CI run of commit 4939ba2, alone; 287 in the CI run of commit 836ead5, beside other simulations). The mismatch runs of the static phase error at three corners, the whole-transistor loop runs and the loop model's fault run account for about 150 of them.
