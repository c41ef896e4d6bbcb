.. ==============================================================================
.. design_review.rst : findings on the plan and where each is covered
.. ==============================================================================

=============
Design review
=============

1 Findings on the architecture plan
===================================

The findings below came from concrete cases worked through the plan before design
work began. Each names the case that broke the plan, the fix adopted and the bench or
run that covers it. A finding whose covering test belongs to a part not yet built
has its key in ``signoff/pending`` and says so in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff with N = 8, band 15 reaches 390 MHz at 0.35 V but runs near 431 MHz
       at vmid, so the search ends on band 15 and sets cal_fail although the loop
       could lock at 0.41 V. N = 16 fails the same way on band 0 at ss.
     - critical
     - An end band is kept while its count lies within its half-width of the
       target, and the end bands reach 400 and 800 MHz inside the lock window.
     - Bench vco prints every band at vmid and judges range_low and range_high at
       the lock-window edges (section 2, case 2). The logic bench cases at
       N = 8 and 16 with the model fitted at ss and ff wait for the logic
       (pending key pll_ctrl).
   * - R2
     - At ss with worst-case passives and a hot beta multiplier the gain rises
       1.3 to 1.9 times, leaving 47 to 49 degrees of margin with C2 = 0.9 pF.
     - major
     - C2 = 0.6 pF, crossover 1.0 MHz nominal, gain spread held within 0.6 to 1.9
       of typical.
     - Row phase_margin at every corner, N and band in the loop model, which is
       not built yet (pending pll:spec:phase_margin).
   * - R3
     - The planned 1.0 to 3.0 MHz was a crossover, while the closed-loop -3 dB
       bandwidth is 1.5 to 1.9 times larger and reaches 4.5 MHz.
     - major
     - Bandwidth is reported as the closed-loop -3 dB bandwidth of the phase
       transfer with the sampling delay, designed 0.85 to 4.0 MHz.
     - Rows bandwidth_low and bandwidth_high and a model test on a loop with a
       hand-computed -3 dB point, with the model (pending
       pll:spec:bandwidth_low, pll:spec:bandwidth_high).
   * - R4
     - The kit flip-flop PFD pulse is 0.36 ns at tt and 0.5 ns at ss, and 2 fC of
       net charge needs 83 ps of offset, so the static phase error reaches 156 ps
       at tt and 190 ps at ss at a window edge.
     - major
     - Pulse width taken from the kit cells, steering pump with a follower on
       the idle source nodes, mismatch at most 8 % over the lock window and net
       charge at most 0.5 fC a cycle.
     - Bench cp at every leg code and at both lock-window edges
       (mismatch_window_pct, net_charge_fc), and row static_phase_error on the
       transistor loop. The extracted pump waits for the layout (pending
       pll:spec:static_phase_error).
   * - R5
     - The band count crossed from the fb domain as a live word, so a sample on
       the 63 to 64 step could read any value.
     - major
     - The counter freezes, a done toggle crosses by two flops and the word is
       read after it. A window with no fb edge times out as slow.
     - Logic bench cases with the fb phase swept against the window edge and
       with fb stopped (pending key pll_ctrl).
   * - R6
     - A reset while running at 400 MHz on band 12 moved the band at once, and
       the output synchroniser passed 2 to 3 fast cycles and a runt.
     - major
     - clk_en falls first, and band, legs and hold change only after
       gate_closed. No output period is under 95 % of the old one.
     - clock_buffer provides gate_closed and bench clock_buffer counts glitches.
       The logic bench cases of reset and recalibration while running wait for
       the logic (pending key pll_ctrl).
   * - R7
     - The lock detector's real window is td less clock-to-Q, the PFD pulse and
       setup, about 0.35 ns at tt and less at ss.
     - minor
     - td is at least three reset pulses at every corner.
     - Bench pfd prints late_threshold_up_ps, late_threshold_dn_ps, td_ps and
       reset_pulse_ps at each corner.
   * - R8
     - CI took 38 to 43 CPU-minutes a corner, about 35 minutes on 8 cores.
     - minor
     - The loop bench starts its transistor deck first, with a 20-minute budget
       at tt before the two-run form applies.
     - The loop bench prints loop_cpu_s, and the README records the CPU time at
       tt.
   * - R9
     - C1 alone is 14,700 um2 and the logic places at about 17,000 um2, so
       0.025 mm2 cannot close.
     - minor
     - Area budget 0.045 mm2 with the logic.
     - Area figures from the layout and the flow in the datasheet (pending keys
       charge_pump_layout and logic_flow).
   * - R10
     - The ring's 20 % frequency margin covers an extraction factor of 0.83 only,
       while a drawn ring runs at 0.45 to 0.8 of its schematic.
     - minor
     - The ring stays schematic with wire loads. Drawing it means resizing the
       bank from extracted tuning curves.
     - Stated in the ring section of the datasheet.
   * - R11
     - A reversed-leg fault is invisible at a nominal code of 6 (0110 reversed is
       0110).
     - minor
     - The nominal code is 7 and the model measures the pump at every leg code.
     - Bench cp prints currents at every leg code 1 to 15. The fault entry that
       must fail bandwidth_low or phase_margin comes with the model (pending key
       fault_reversed_legs).

2 Cases from the second reading of the plan
===========================================

A second reading of the plan and the specification, done without simulation,
gave five cases. Each is listed with its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - State
   * - 1
     - An in-band change from N = 15 to 16 launches P and S from clk_ref while the
       divider reloads on the prescaler clock, so a reload can capture P = 1111
       and one fb period of 40 ns, moving vctrl by about 0.25 V.
     - pll_ctrl holds the new P and S stable and sends one toggle through two
       flops into the divider's clock domain. The divider loads both together at
       the first reload after the toggle arrives.
     - Not built yet. The rule is in the logic plan and the divider section
       (pending key case_ratio_reload).
   * - 2
     - The range rows, judged over 0.35 to 0.85 V, can pass at ss while band 0 at
       vmid is too slow for N = 16, so calibration fails although the row passes.
     - f_high_mhz is measured on band 0 at vmid + 0.15 V and f_low_mhz on band
       15 at vmid - 0.15 V. Overlap is still judged over the tuning window.
     - Fixed in bench vco.
   * - 3
     - A tile calibrated cold at 1.20 V that heats to 125 C with the supply at
       1.14 V keeps only 0.10 V of tuning, and loss of lock only clears a status
       bit, so the band is never corrected.
     - Budget the drift inside the tuning window at a fixed band, add a model
       case that calibrates at one extreme and moves to the other, and rerun the
       band search on loss of lock.
     - Not built yet (pending key case_drift_recalibration).
   * - 4
     - While cp_en is low for a search the PFD holds UP and DN low, so the late
       bits read 0 and lock is declared before the pump starts. The output then
       opens with up to 20 ns of phase error.
     - The lock counter and locked are held at zero while cp_en is low and count
       only after fresh late samples have passed the synchronisers.
     - Not built yet. The rule is in the logic plan (pending key
       case_lock_while_disabled).
   * - 5
     - A ratio request after cal_fail, or during a search, can take the in-band
       path with hold high and the pump off, and never lock.
     - The in-band path is allowed only after a successful calibration with the
       pump running. Any other request is latched and runs a full band search.
     - Not built yet. The rule is in the logic plan (pending key
       case_request_after_fail).
