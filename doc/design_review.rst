Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added five cases (R1 to R5). The first transistor loop was then read and simulated as it landed, which gave cases L1 to L14, and the plan changed for them was reviewed once more, which gave P1 to P5. The design after the three corners were closed was read and simulated again, which gave C1 to C13, and the plan changed for them was reviewed, which gave Q1 to Q4. F1 and F2 are faults found after those reviews. This table keeps each case, its fix and what covers it now. Runs named "every corner" are the sign-off benches at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Varactor wells on vdd gave body effect that raised the threshold to about 0.95 V, so the oscillator tuned only in the top 0.3 V of the window with a slope from zero to four times nominal.
     - serious
     - Varactor gates AC-coupled through MIM and biased through res_high_po, each device in its own n-well with source, drain and well on vctrl.
     - osc bench, slope_spread_pct (row osc_slope) at every corner
   * - DR2
     - Bands of 2% with a 0.78 step ratio overlapped 22% at tt and 2 to 8% at ss_hot, where the MIM step grows and the window shrinks.
     - serious
     - Bands of about 2.6% one 1.5% step apart, edges measured on each corner's own window. A fourth bank bit was not taken because the bank is 3 bits.
     - osc bench, overlap_min_pct (row osc_overlap) at every corner; crossing runs outside CI are later work
   * - DR3
     - A 2 nH coil needed 2 pF, made up mostly of MIM, so the MIM corner moved the band edges out of the range.
     - serious
     - MIM only in the bank and the varactor coupling, and a coil large enough that MIM stays under 40% of the tank.
     - osc bench, tank by part and tank_mim_pct; rows osc_low and osc_high at every corner
   * - DR4
     - up_late was sampled inside the PFD's own reset pulse, so the lock window was ±0.2 ns at tt and both flags were set every cycle at ss_hot.
     - serious
     - Both samplers clocked through a replica of the reset path and about 1 ns of kit delay cells, dn sampled after the feedback edge.
     - pump bench, window_faults at offsets of 0, ±0.5 and ±1.5 ns (project row lock_window) at every corner; the lock detector that uses the flags, in the logic bench (row logic_bench)
   * - DR5
     - A 3% pump mismatch times the both-on time gave 23 to 28 ps of static phase error at ss_hot.
     - serious
     - Replica amplifier that servos the source to the sink at the output voltage, one short reset delay.
     - pump bench, static_phase_error_ps at three vctrl points (row static_phase) at every corner
   * - DR6
     - The filter values of the plan crossed at 1.29 MHz, and at 0.84 MHz with 0.6 times the gain.
     - serious
     - Filter values recomputed from the measured oscillator gain, with the loading of R3 and C3 included (see R5).
     - model bench, rows bandwidth and phase_margin at every corner
   * - DR7
     - A beta-multiplier pump current made Icp·R1 move as 1/(µR), from 0.53 to 1.54 of nominal over corners.
     - serious
     - The pump reference is a fraction of vdd forced over two res_high_po units of R1's own unit, so Icp·R1 moves only with the supply.
     - bias bench, icp_r1_v; model bench, icp_r1_v at every corner
   * - DR8
     - Comparing at mid window and keeping the band above the target left lock up to 1.65 V, and a part calibrated hot lost lock cold.
     - serious
     - The filter parks at vpark, half a band step below the window centre, so the search ends in the band whose lock point is nearest the centre.
     - model bench, lock_window_pct, vpark_v and the range of lock points at every corner; model bench drift_margin_mv (stretch row drift)
   * - DR9
     - When the reference stopped after lock, clk_cfg stopped too and lock stayed asserted.
     - moderate
     - ref_rx detects a missing reference within 100 ns and the lock pin is gated by ref_ok.
     - ref_rx bench, ref_ok_fall_ns and ref_ok_glitches (project rows ref_ok_delay and ref_ok_steady) at every corner; logic bench case of a reference lost for 1 us in lock (row logic_bench)
   * - DR10
     - Counted work came to about 250 CPU minutes, beyond CI's time on two cores.
     - moderate
     - Settling run on one phase integrator, faults aimed at rows without samples, loop bench with minutes = 60.
     - .ci/run's wall and CPU times, recorded in the README (see L13)
   * - R1
     - The PFD keeps the previous trial's phase through the band search, so the count after a slow trial can clear a bit wrongly and leave lock outside the window.
     - serious
     - Each search trial clears the PFD with pfd_clear and waits 160 cycles before it counts (P5). The logic bench sweeps the starting phase and fails any lock whose vctrl lies outside the window.
     - logic bench, row logic_bench; model bench, row cold_start at every corner
   * - R2
     - ref_ok resetting the whole logic clears the sticky lol flag and the user's registers, and a returning reference restarts a PLL that was disabled.
     - serious
     - ref_ok's falling edge sets lol if lock was held (P4). Once ref_ok and the clock are back, only the sequencer, search and lock detector are reset, the registers keep their values, and calibration restarts only if enable is set.
     - logic bench cases of a reference lost for 1 us and of enable low while the reference returns (row logic_bench)
   * - R3
     - Static phase error is signed off without mismatch, which dominates it at ss_hot where the both-on time is longest.
     - serious
     - A project row holds the static phase error over 30 fixed mismatch seeds at ss_hot. The case held: in the CI run of commit e263100 the schematic gave 31.6 ps at worst, with 3 of 30 samples over 20 ps. Each pump output now starts on a delayed copy of its own input edge rather than on the flip-flop's clock-to-Q, and the worst of the 30 samples is 12.98 ps (match bench at ss_hot, schematic).
     - match bench, row static_phase_mismatch
   * - R4
     - A LOCK_COUNT of 255 cannot be reached within the 256-cycle lock wait, so calibration fails on a healthy PLL.
     - moderate
     - The lock wait is 192 + LOCK_COUNT cycles.
     - logic bench case with LOCK_COUNT = 255 (row logic_bench)
   * - R5
     - R3 and C3 load R1, so the plan's values give 1.43 MHz and 44° (model run below), not 1.7 MHz and 59°, and a single vctrl port left no place for the series pole.
     - serious
     - loop_filter has separate vpump and vctrl ports, and the values are set on the whole loaded network with a larger pump current.
     - model bench, rows bandwidth and phase_margin, from the .ac of the filter with its real loads
   * - L1
     - The varactor was pfet_01v8_lvt, where the specification names pfet_01v8. The standard device's threshold is near 0.99 V at tt, so in inversion mode with its gates at or above vss it reaches only the top of the window.
     - serious
     - The varactor is pfet_01v8 run between accumulation and depletion, with its gates biased near the top of the window. The tuning gain turns positive, so the pump sources on up, vpark moves to about two thirds of vdd and the model takes the sign from the measured curves.
     - osc bench rows osc_low, osc_high, osc_overlap and osc_slope at every corner, all met (2.234, 2.200 and 2.284 GHz at the bottom, 2.540, 2.535 and 2.570 GHz at the top at tt, ss_hot and ff_cold, schematic); L6; the model bench's vpark against the range of lock points
   * - L2
     - The transistor loop rang near 3.6 MHz at tt and 2.6 MHz at ss_hot, with a damping factor near 0.1, against 60 to 63 degrees in the model. The pump's source followed dvpump/dt through the replica amplifier's Miller capacitor, about 40 pF at 1 MHz on vpump while dn was on.
     - serious
     - The source's gate is held quiet in the loop band, and the pump's remaining output admittance is measured by .ac at vpump and carried in the model. The model's pump now comes from pulses a few hundred picoseconds long, not from DC sweeps, with the capacitance that each branch adds to vpump while it conducts, and the model carries the detector's skew from the real receiver and counter edges, so that it follows the transistors' overshoot and tail.
     - project rows loop_overshoot (at most 28% of the step) and loop_settle (within 10% of the step by 1000 ns) on the whole transistor loop at every corner, met with 14.6, 13.4 and 15.6% and 180, 210 and 170 ns at tt, ss_hot and ff_cold, where the model started from the same state gives 17.0, 14.6 and 18.5% and 200, 240 and 190 ns, so the transistors show at least the margin that the model prints; agreement 3.6, 5.5 and 4.1% (CI run of commit f12bf12, schematic and model; doc/failures.md, Loop)
   * - L3
     - The varactor gates settled through 200 kOhm with a time constant near 0.47 us after start-up, which moved the frequency by -680 ppm at tt while the loop run was stepping, and gave the tuning gain a pole and zero near 0.3 to 0.4 MHz that the model did not carry.
     - serious
     - The gates settle in nanoseconds and stay put, with a low-impedance bias while cal is high and a bias impedance in operation low enough against the swing's rectification. The pole, zero and fast-to-static ratio are fitted from one vctrl step at each corner and carried in the model.
     - project row osc_drift (at most 100 ppm from 20 ns to 1 us) at every corner, met with 23.6, 58.0 and 29.4 ppm at tt, ss_hot and ff_cold (osc bench, schematic); fast_to_static 0.91, 0.89 and 0.88 with gate time constants of 5.9, 6.8 and 4.1 ns, carried in the model as a pole and zero; agreement. The row misses at five crossing corners (signoff/pending)
   * - L4
     - up and dn were NAND3 gates of the delayed clocks, the flip-flops and the end signal, so each pulse ended when its own clock fell. The detector's range was about -120 to +180 degrees and pull-in had at most Icp/2 up and Icp/3 down.
     - serious
     - The flip-flops alone end the pulses. pfd_clear holds both flip-flops reset at the start of each search trial.
     - pump bench's detector characteristic over ±10 ns, checked there against the model's type-4 detector with the pump bench's own currents and both-on time (detector_gap_pct and detector_gap_5ns_pct), and the model bench's detector against its timing run within ±1.9 ns at the lock point (detector_gap_2ns_pct)
   * - L5
     - vdd from 1.75 to 1.85 V moved the oscillator by -239 MHz/V at tt, four times the tuning gain, because the swing was voltage-limited, the tail was in triode at ss_hot and ff_cold, and the fixed nfet capacitors left inversion at the bottom of each cycle.
     - serious
     - A current-limited core with the tail above its saturation voltage at ss_hot, and fixed capacitance kept off its C-V edge.
     - project row osc_pushing (at most 60 MHz/V from ±2.5% supply at the band centre) at every corner, met with 29.2, 32.9 and 29.1 MHz/V at tt, ss_hot and ff_cold (osc bench, schematic), the tail 0.18 V above saturation at ss_hot
   * - L6
     - At ff_cold, band 0 and vctrl 1.49 V the varactor gate swung to -0.53 V against a channel at 1.49 V, 2.02 V across a 1.8 V oxide.
     - serious
     - Swing, coupling and gate bias set so that no oscillator device sees more than the highest supply across its oxide.
     - project row osc_oxide (at most 1.89 V over the window and the bands) at every corner, met with 1.75, 1.75 and 1.71 V at tt, ss_hot and ff_cold (osc bench, schematic); 1.967 V at the crossing with low passives (signoff/pending)
   * - L7
     - The lock figures took the last 20 paired edges, so a run whose fb and clk_i stopped at 1.5 us of 2 us gave 10 ps and 0 ppm and passed.
     - serious
     - The lock figures take the last 20 reference edges before the stop, each with its partner, and require clk_i edges up to the stop.
     - pytest case of a stalled divider in tests/cases, which must fail; rows lock, lock_freq, settle and settle_freq
   * - L8
     - The filter fit accepted a doubled transimpedance with 44% error, and its printed fit error bounded nothing.
     - moderate
     - The fit is bounded near the crossover and the bench fails beyond the bound.
     - pytest case with a doubled transimpedance, which must fail; project row filter_fit, met with 0.75, 0.54 and 0.77% at tt, ss_hot and ff_cold once the idle pump's measured admittance is carried beside the fitted filter (model bench, code of commit e18b9dd)
   * - L9
     - Measurement code of the oscillator, pump, loop and ngspice readers had no tests.
     - moderate
     - Each measurement has tests with known answers, both orders where a worst is picked, and garbled input that must fail.
     - pytest
   * - L10
     - tspc_div2 had no wire loads, and the chain, reference receiver and oscillator benches loaded their blocks with less than the next stage.
     - moderate
     - Wire loads in tspc_div2, and every bench loaded with its real next block.
     - rows divide_chain, ref_ok_delay, ref_ok_steady and the osc rows at every corner
   * - L11
     - Static phase error over 30 mismatch samples at ss_hot was 31.6 ps at worst, with 3 samples over 20 ps (second review R3).
     - serious
     - The kit flip-flop's clock-to-Q delay varied by 15 ps or more between samples and started the pulses. Each pump output now starts on a delayed copy of its own input edge, 0.3 ns beyond clock-to-Q, and the flip-flop only enables the gate. The worst of 30 samples is 12.98 ps (match bench at ss_hot, schematic).
     - project row static_phase_mismatch
   * - L12
     - Pending reasons claimed attempts that the failure notes did not hold and used tt evidence for an ss_hot miss, python-control was installed but never imported, and comments contradicted the circuit.
     - moderate
     - Pending reasons restated from what the runs show, the phase-domain model taken through python-control, and the comments mended.
     - signoff/pending; tests of the model
   * - L13
     - CI took 49 minutes on 8 cores in its own run and 71 minutes and 330 CPU-minutes at the review, where the loop at tt passed its 60-minute limit and the run ended SIGNOFF FAIL.
     - serious
     - The loop run stops on settling and characterises only what it uses, the match bench runs fewer transients, and .ci/run prints its CPU time. Budget: about 30 minutes on 8 cores and 200 CPU-minutes in all, 20 CPU-minutes a loop run.
     - .ci/run's wall and CPU times, recorded in the README: 4832 s and 449.5 CPU minutes on 8 cores (CI run of commit f12bf12), on a machine state in which the unchanged osc, pump, cycles and settle benches took 1.7 to 1.9 times their CPU of the CI run of commit fc21b5d (3652 s and 314.8 CPU minutes). The loop runs now stop at their first settled check, 500 ns, once the model follows the transistors' tail, and took 1572 to 1714 ngspice CPU s each; the loop bench takes 33 to 37 CPU minutes a corner in that run, over its 20. Earlier cuts: the noise decks to a third, no repeat of the pump bench's detector runs, KLU in every transient bench. A coarser step on the whole-transistor deck ran slower and was dropped. CI stays inside 120 minutes but over the budget, so the case stays open in signoff/pending (ci_budget)
   * - L14
     - The R1 and slave-latch faults tested parts that already existed but were not planted.
     - moderate
     - Both faults are patches in tests/faults that signoff applies to a copy.
     - signoff faults r1_small (phase_margin) and slave_phase (quadrature_corners)
   * - P1
     - With a positive gain the lock point lies up to one band step below vpark. At the bias block's vdd/3, 66% of band alignments locked below 0.4 V.
     - serious
     - vpark at about two thirds of vdd from the measured band step.
     - model bench's vpark against the range of lock points at every corner; cold_start
   * - P2
     - An overshoot row of 25% asks for 53 degrees, and a 10% settling band about zero fails on a static offset.
     - moderate
     - Overshoot at most 28% of the step, and settling within 10% of the step about the mean of the last 20 cycles by 1000 ns.
     - project rows loop_overshoot and loop_settle
   * - P3
     - Settling the varactor gates through 200 kOhm takes 1.5 us, which makes every tuning point and the loop run too long for the budget.
     - serious
     - Gates that settle in nanoseconds and stay put (L3).
     - project row osc_drift; the loop run's CPU time
   * - P4
     - clk_cfg stops with the reference, so a synchronous lol and restart on ref_ok never act.
     - serious
     - lol is captured by ref_ok's falling edge as an asynchronous sticky flag, and the reset and restart are applied synchronously once ref_ok and the clock are back.
     - logic bench case of a reference lost for 1 us with clk_cfg stopped (row logic_bench)
   * - P5
     - Within about 6 MHz of a band boundary a leftover lag from the previous trial had not unwound by mid-count, so the decision followed the previous trial.
     - moderate
     - pfd_clear holds both PFD flip-flops reset for one cycle at the start of each trial, and a tie keeps the bit.
     - logic bench phase sweep with the target 1 MHz either side of a band edge (row logic_bench); cold_start
   * - C1
     - Band 2 at tt, 1.8 V and vctrl 0.9 V runs 2.5249 GHz at -40 C and 2.3658 GHz at 85 C, 525 ppm/C, while the window tunes 62 MHz, so a part calibrated at one temperature end loses lock at the other. The tail reference, the nfet fixed capacitors and the pfet pair's own capacitance carry most of the drift.
     - serious (stretch row drift)
     - Open. Split by part at tt, the tank gains 136 fF from -40 to 85 C, two fifths of the shift through the rising tail current and the rest from the pfet pair and the nfet gate capacitors at fixed current. Three attempts are recorded in the design failures (a falling oscillator reference, MIM fixed capacitors, a wider varactor); the third met the row at tt (+15.5 mV, model bench) but took the start drift at ss_hot to 181 ppm, so none is on main. A quarter of the fixed capacitance is now MIM for the crossing at ff, 85 C and 1.71 V, which took about 24 MHz off the shortfall at tt in the model bench on that change.
     - model bench, stretch row drift at every corner, listed in signoff/pending (drift)
   * - C2
     - The loop run stopped at 500 ns with the error still 35 to 37 ps from its final value on the R1-C1 tail, so the lock figures (43.8, 40.1 and 46.9 ps) read the tail, and the 10% settling rule about the mean of the last 20 cycles passed a creeping error.
     - serious
     - The run fits F + A exp(-t/tau) to the last 40 cycles, with tau the model's slowest closed-loop pole, and stops once the tail term is under 1% of the step, the fit matches its 40 cycles within 1% and the last 20 cycles lie within 2% of the step from F. The lock figures are taken over those 20 cycles, F is printed beside the model's settled error, and loop_settle is measured about F. The cap is the later of the model's 2% and 1% times plus 25 cycles. C1 is 30 units (60 pF), placed by the overshoot at the lowest lock slope.
     - rows lock, lock_freq, loop_overshoot and loop_settle at every corner: 1.62, 3.92 and 1.80 ps after stops at 1467, 1817 and 1157 ns (clean-clone CI run of commit 6881877, schematic); pytest cases of a tail that a window mean passes and this rule fails, and of the overshoot's flat top
   * - C3
     - Row 5 and the mismatch row drove the detector with matched edges, and mismatch ran at ss_hot alone. The case read the model's +14.0, -4.0 and +10.0 ps as the loop's settled point, and at ss_hot as +8.7 ps of edge skew and -12.8 ps of pulsed pump charge.
     - serious
     - The premise does not hold: those figures were the model's detector_skew_ps parameter, and its -12.8 ps only cancels the model's own (up - dn) times both-on term, while the timing run at ss_hot puts +0.246 fC, -0.62 ps, at zero offset. Both rows now run on the reference receiver fed through 50 Ohm and the pad and the counter clocked by its TSPC stage, and the mismatch row runs its 30 samples at every corner. The receiver's driver was sized against the skew at the three corners.
     - rows static_phase and static_phase_mismatch at every corner on benches/pump_edges.sp; the settled error F of the loop runs (-3.1, -6.5 and -4.1 ps at tt, ss_hot and ff_cold in the clean-clone CI run of commit 6881877, schematic)
   * - C4
     - pytest.approx kept its absolute tolerance of 1e-12 under rel=, so every noise density and every jitter in seconds compared equal, and mutants of noise.py passed every test.
     - serious
     - Every physical quantity is compared with abs=0 or as a ratio, and the jitter assembly is tested with flat sources through a first-order loop against their closed-form shares.
     - pytest; on a copy of commit 6881877, a halved path density failed 3 tests, a doubled edge variance 3 and the oscillator taken at 1.2 GHz 2 (tests/test_noise.py)
   * - C5
     - The admittance deck set its up and dn states from $&vdd after an ac run, which reads the AC vector, so the up sweep had both source switches off and the dn sweep the source cut.
     - moderate
     - The supply value is kept before the ac runs, and the bench fails unless each state's operating point gives its share of Icp into vpump.
     - pump bench at every corner (benches/pump_ac.sp); pytest of the state check
   * - C6
     - The pump decks held C1's top with an ideal source and loaded vctrl with 1 pF, the spur run's oscillator had no divider, and bias outputs fed w=2 l=1 diodes.
     - moderate
     - Each bias output feeds copies of its block's input devices (benches/bias_loads.sp), vctrl carries the oscillator's control input (the whole held-off oscillator until commit e8d579b, a copy of its varactors, coupling capacitors and gate resistors since, which gave the same static phase errors to 0.04 ps on two samples at each corner), and the spur run carries the divider, the buffers and the TSPC stages.
     - pump, match, bias, osc, settle and model benches at every corner
   * - C7
     - With LOCK_COUNT 1 or 2 lock was declared 40 ns after the loop closed from synchroniser samples taken while pfd_clear was high.
     - moderate
     - The detector and the retry's surplus ignore the first two tracking cycles, and lock takes at least four clean samples, the number a loss takes.
     - logic bench case lock_count_1 (row logic_bench)
   * - C8
     - A LOCK_COUNT lowered during the lock wait wrapped the 9-bit timer, and the overflowing surplus stepped the retry the wrong way.
     - moderate
     - LOCK_COUNT is latched when the loop closes, and the surplus saturates.
     - logic bench case lock_count_lowered (row logic_bench)
   * - C9
     - The phase sweep passed copies without pfd_clear or without the 160-cycle wait, and lock_count_255 passed a copy whose wait ignored LOCK_COUNT.
     - moderate
     - The sweep checks each search trial against the flags counted after its wait and exactly one lock wait, and a plant whose search band cannot lock shows the whole 447-cycle wait.
     - logic bench on copies of commit 6881877: no pfd_clear gave 5 failures, no 160-cycle wait 7 and a wait fixed at the reset count 5 (row logic_bench)
   * - C10
     - lol was set on the first clk_cfg edge after the reference returned, while the README said at once.
     - moderate
     - A flop clocked on ref_ok's falling edge records the loss while lock is held, and a write of 1 to lol clears it through a clk_cfg copy.
     - logic bench case reference_lost (row logic_bench)
   * - C11
     - Copies of lock_figures without their frequency window or without the feedback-stop check passed every test.
     - moderate
     - Tests with a clock that changes frequency before the last 20 cycles and a feedback train that ends 1.7 periods before the stop.
     - pytest; on a copy of commit 6881877, the copy without the frequency window failed 1 test and the one without the feedback-stop check 2 (tests/test_lock_figures.py)
   * - C12
     - drift_margin_mv extended the band's end slope to 9.25 V, which no user can act on.
     - moderate
     - The margin stays inside the control window, and the shortfall in MHz is printed beside it.
     - stretch row drift at every corner: -1000, -910 and -1090 mV with shortfalls of 156.2, 133.2 and 140.8 MHz (clean-clone CI run of commit 6881877, model), listed in signoff/pending (drift)
   * - C13
     - On a fresh clone with an empty HOME, make stopped with no module named scipy and the plots with no matplotlib, because only .ci/run built the Python environment.
     - moderate
     - make builds build/venv from requirements.txt when it is missing or older than requirements.txt, puts it first on PATH for the benches, and keeps HOME, caches and matplotlib's folder inside build when HOME is missing. .ci/run removes build/venv and lets make test build it.
     - make pytest on a fresh clone with env -i and no HOME (379 passed); make on fresh clones of commits 0221aa4 and f87a3b3 under env -i with no environment (built from requirements.txt with Python 3.13, then the layout, the model and the loop at tt and the plots, exit 0 each); make test in every clean-clone .ci/run, which removes build/venv first
   * - Q1
     - A final value taken as the mean of the last 20 cycles fires the 2% rule on the flat tail with 12 to 34 ps still to go.
     - serious
     - The fitted final value and stopping rule of C2.
     - as C2
   * - Q2
     - A zero placed at the 50 degree floor overshoots past the 28% row, and a lock point 30% below nominal slope needs C1 of at least 38 pF.
     - moderate
     - C1 of 60 pF, placed by the overshoot at the lowest lock slope (0.78 of nominal) with a skew of +5 to +15 ps in the project's model, where 38 to 40 pF gave up to 32%.
     - row loop_overshoot at every corner: 13.2, 11.1 and 14.9% (clean-clone CI run of commit 6881877, schematic)
   * - Q3
     - The -4.0 ps at ss_hot read as +8.7 ps of skew and -12.8 ps of pulsed pump charge.
     - moderate
     - Wrong premise, as C3 shows. The receiver was sized on the real-edge decks alone.
     - as C3
   * - Q4
     - The 1.2 us cap would end the ss_hot run before it settles.
     - moderate
     - Each run's cap from the model's settling at its corner plus 25 cycles.
     - loop bench caps of 1537, 1967 and 1247 ns, with stops at 1467, 1817 and 1157 ns (clean-clone CI run of commit 6881877)
   * - F1
     - Band 0 topped out at 2.434 to 2.438 GHz at ff, 85 °C, low R and C.
     - moderate
     - None kept: each tail reference tried broke a row elsewhere (design failures, Crossings).
     - row osc_high_fast_hot, unmet, in signoff/pending
   * - F2
     - With dfrtp_1's layout parasitics, clock-to-Q at ss_hot ends after the start chains; mismatch samples exceed 20 ps at tt and ss_hot.
     - moderate
     - None yet; the documents qualify static_phase_mismatch.
     - README and datasheet

The drawn divider
-----------------

cml_div2 is the one drawn block, and every bench that holds it now simulates its extraction with wiring capacitance. It closes L10 for the divider, where its outputs carried an estimated 5 fF each and now carry their extracted wiring (24 to 25 fF a net). It bears on C6, since the oscillator, the pump's spur run and the whole loop now load the tank with the drawn divider. The slave-latch fault of L14 is planted in the layout as well as in the schematic, because a fault in the schematic alone no longer reaches the benches. The layout's own fault, the Q output route drawn three times as long as I, is caught by quadrature_extracted_corners in the divider's configuration (signoff faults route_q).
