Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added five cases (R1 to R5). This table keeps each case, its fix and what covers it now. Runs named "every corner" are the sign-off benches at tt, ss_hot and ff_cold.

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
     - pump bench, window_faults at offsets of 0, ±0.5 and ±1.5 ns (project row lock_window) at every corner; the band search that uses the flags is later work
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
     - model bench, lock_window_pct and vpark_v at every corner; the drift run (row drift) is later work
   * - DR9
     - When the reference stopped after lock, clk_cfg stopped too and lock stayed asserted.
     - moderate
     - ref_rx detects a missing reference within 100 ns and the lock pin is gated by ref_ok.
     - ref_rx bench, ref_ok_fall_ns and ref_ok_glitches (project rows ref_ok_delay and ref_ok_steady) at every corner; the logic bench case is later work
   * - DR10
     - Counted work came to about 250 CPU minutes, beyond CI's time on two cores.
     - moderate
     - Settling run on one phase integrator, faults aimed at rows without samples, loop bench with minutes = 60.
     - the loop run's CPU time and the CI wall time are recorded in the README at each landing
   * - R1
     - The PFD keeps the previous trial's phase through the band search, so the count after a slow trial can clear a bit wrongly and leave lock outside the window.
     - serious
     - Not built yet. The logic will wait long enough for the PFD to forget before each count, and its bench will sweep the starting phase and fail any lock whose vctrl is outside the window.
     - listed in signoff/pending until the logic exists
   * - R2
     - ref_ok resetting the whole logic clears the sticky lol flag and the user's registers, and a returning reference restarts a PLL that was disabled.
     - serious
     - Not built yet. ref_ok will reset only the sequencer, search and lock detector, set lol when it falls during lock, and restart only when enable is set.
     - listed in signoff/pending until the logic exists
   * - R3
     - Static phase error is signed off without mismatch, which dominates it at ss_hot where the both-on time is longest.
     - serious
     - A project row holds the static phase error over 30 fixed mismatch seeds at ss_hot. The case held: in the CI run of commit e263100 the schematic gave 31.6 ps at worst, with 3 of 30 samples over 20 ps and a sigma of 6.7 ps. No fix is made yet, so the row is listed in signoff/pending.
     - match bench, row static_phase_mismatch
   * - R4
     - A LOCK_COUNT of 255 cannot be reached within the 256-cycle lock wait, so calibration fails on a healthy PLL.
     - moderate
     - Not built yet. The lock wait will be 192 + LOCK_COUNT cycles, and the logic bench will test LOCK_COUNT = 255.
     - listed in signoff/pending until the logic exists
   * - R5
     - R3 and C3 load R1, so the plan's values give 1.43 MHz and 44° (model run below), not 1.7 MHz and 59°, and a single vctrl port left no place for the series pole.
     - serious
     - loop_filter has separate vpump and vctrl ports, and the values are set on the whole loaded network with a larger pump current.
     - model bench, rows bandwidth and phase_margin, from the .ac of the filter with its real loads
