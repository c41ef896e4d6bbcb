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
       the lock-window edges (section 2, case 2). The logic bench keeps end
       bands 0 and 15 within their half-width and sets cal_fail beyond it
       (cases end_band_0_n16, end_band_15_n8, end_band_15_n8_edge,
       end_band_15_beyond).
   * - R2
     - At ss with worst-case passives and a hot beta multiplier the gain rises
       1.3 to 1.9 times, leaving 47 to 49 degrees of margin with C2 = 0.9 pF.
     - major
     - C2 = 0.6 pF, crossover 1.0 MHz nominal, gain spread held within 0.6 to 1.9
       of typical.
     - Row phase_margin from bench model at every corner, over every N and
       every band that calibration can choose, with the corner's fitted
       passives and pump, in CI.
   * - R3
     - The planned 1.0 to 3.0 MHz was a crossover, while the closed-loop -3 dB
       bandwidth is 1.5 to 1.9 times larger and reaches 4.5 MHz.
     - major
     - Bandwidth is reported as the closed-loop -3 dB bandwidth of the phase
       transfer with the sampling delay, designed 0.85 to 4.0 MHz.
     - Rows bandwidth_low and bandwidth_high from bench model at every corner,
       in CI, and the test of ``equations`` on a loop with a hand-computed -3 dB
       point and margin.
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
     - Logic bench cases fb_phase_sweep_phase0 to 7, fb_stopped_in_search and
       fb_dead.
   * - R6
     - A reset while running at 400 MHz on band 12 moved the band at once, and
       the output synchroniser passed 2 to 3 fast cycles and a runt.
     - major
     - clk_en falls first, and band, legs and hold change only after
       gate_closed. No output period is under 95 % of the old one.
     - clock_buffer provides gate_closed and bench clock_buffer counts glitches.
       The logic bench cases reset_while_running, cross_band_8_10,
       cross_band_13_9 and loss_and_recalibration check every output period
       against 95 % of the old one.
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
     - Built. pll_ctrl holds P and S and flips ratio_load once (logic bench,
       in-band step 16 to 15 to 16), and bench divider toggles the load at
       eight phases against the reload and prints reload_errors = 0 at ss, tt
       and ff.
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
     - Built. Loss of lock reruns the gated band search (logic bench, case
       loss_and_recalibration). Bench model runs the drift case at every
       corner: the loop locks at N = 16, then the ring's ln f moves over 5 us
       by its own change on that band at the lock point, simulated at the
       supply and temperature extreme farther in temperature (1.14 V and
       125 C from tt and ff, 1.26 V and -40 C from ss) on the same process and
       passives. It prints the move, whether lock was lost, whether the search
       ran again and whether the run ends locked.
   * - 4
     - While cp_en is low for a search the PFD holds UP and DN low, so the late
       bits read 0 and lock is declared before the pump starts. The output then
       opens with up to 20 ns of phase error.
     - The lock counter and locked are held at zero while cp_en is low and count
       only after fresh late samples have passed the synchronisers.
     - Built. Every logic bench case checks that locked is low while cp_en is
       low and for 32 cycles after it rises.
   * - 5
     - A ratio request after cal_fail, or during a search, can take the in-band
       path with hold high and the pump off, and never lock.
     - The in-band path is allowed only after a successful calibration with the
       pump running. Any other request is latched and runs a full band search.
     - Built. Logic bench cases request_after_fail and
       request_during_search.

3 Findings on the first loop
============================

The netlists, benches and the lock transient of the first transistor loop were read,
and the whole CI run was repeated on a clean clone. The findings below came from that
reading. The runs named in the last column are ``signoff sim signoff/pll.toml BENCH``
at the corners given, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - In band 0 all twelve bank switches were off and the bank nodes floated,
       so the ring drifted about 1,500 ppm/us while they settled, and the
       closed loop tracked it.
     - critical
     - Each bank capacitor has its gate on a node that a local inverter drives
       to a rail in every band, so no bank node floats.
     - Row ring_drift from bench vco at ss, tt and ff, band 0 and band 15 at
       vmid over 2 us from the operating point, each step at its bound.
       Over 2 us the first ring gave -823 ppm/us on band 0 at tt in the same
       run, the repaired ring 0.81 ppm/us at tt, 0.74 at ss and 10.09 at ff.
   * - R13
     - Band 0 at vmid + 0.15 V reached only 623 MHz at ss, and the overlap at ss
       was 1.1 %.
     - critical
     - Stronger V-to-I (8 um over 2.1 kOhm), fixed share cut to three units,
       bank in accumulation when off. Bench vco feeds the ring from the bias
       block and loads it with the prescaler and clock_buffer.
     - Rows range_low, range_high and band_overlap from bench vco at ss, tt and
       ff (888.2 MHz and 9.59 % at ss in the CI run of 7e943b0). Bench divider
       counts the prescaler on band 0 at vctrl = VDD at every corner (1853 MHz
       at ff) and at 1.6 times that.
   * - R14
     - The loop bench preset vctrl and C1 to a voltage found with an ideal force
       and chose the band by exact frequency.
     - major
     - The settling run chooses the band by the count rule at vmid, holds vctrl
       and C1 at vmid through hold until it drops, then applies the 2 ns error,
       and fails unless the first error lies within 1.5 to 2.5 ns.
     - Rows lock_typical and lock_corners from bench loop at every corner
       (initial_error_ps is printed).
   * - R15
     - The static error's settling test passed while the error still fell
       0.35 ps a cycle.
     - major
     - Settled means a fitted slope of at most 0.1 ps a cycle over the last 20
       cycles, and the signed mean is printed. A lock point whose three runs
       of 24 cycles, each from the last one's end, have not settled prints no
       value.
     - Row static_phase_error from bench loop at every corner, and the tests
       of ``measure.settled_phase_error``.
   * - R16
     - The whole transistor loop took 65 to over 100 CPU-minutes at tt, and CI
       on a clean clone ran past its limit.
     - critical
     - Two runs at every corner, a settling run with the oscillator and
       dividers behavioural and ten transistor cycles started in lock. The
       whole transistor loop is ``make loop``, outside CI.
     - Rows lock_count, lock_correction, power and model_agreement from bench
       loop, and the whole CI run recorded in the README with each bench's CPU
       time.
   * - R17
     - About 90 lines of a zero-charge diagnostic that CI never ran.
     - minor
     - Removed from ``bench/loop.py``.
     - The CI run.
   * - R18
     - Every pulse carried the switched nodes' capacitance times (dummy - vctrl)
       into vctrl, and disabled legs switched too, so the code 1 UP step at ss
       was 0.086 mV at 0.3 V and -0.14 mV at 0.9 V.
     - major
     - Each leg has its own steering drivers, so an unused leg stays on the dummy
       side with its sink held, and the follower is a two-stage amplifier that
       tracks vctrl within 1.3 mV over the lock window at every corner.
     - Bench cp at ss, tt and ff: offset_ps (worst net charge over Icp, codes 1 to
       15, both lock-window edges) 18.9 / 25.3 / 27.6 ps at tt / ss / ff on the
       schematic of commit c3ca0ce, and follower_offset_mv 0.78 / 0.70 / 1.30.
       Row static_offset of the pump's own configuration judges it on the
       extracted pump, where it is missed at 124.0 / 146.9 / 146.0 ps (CI run of
       commit 8752e65) and stands in the pending list.
   * - R19
     - Bench cp drove the pump with a constant 0.35 ns pulse into a private copy
       of the filter from an ideal bias.
     - minor
     - The transistor PFD drives the pump from kit inverters on ref and fb, the
       loop_filter block is its load and the bias block its current.
     - Bench cp at every corner (reset pulse 0.50 / 0.69 / 0.35 ns at
       tt / ss / ff).
   * - R20
     - A pump gain fitted from one pulse width reads charge sharing as gain.
     - minor
     - Already fitted from two pulse widths each way: slope Icp, intercept the
       offset charge (``tabby.fit.pump_fit``).
     - Tests ``test_pump_fit_reads_charge_sharing_as_offset_not_gain`` and
       ``test_charge_line_in_both_orders`` in tests/test_fit.py.

4 Findings after the pump layout
================================

The landed design was read again after the pump was drawn: the ring, pump and bias
netlists, the loop, cp and jitter benches, the logic's in-band rule, the model's pump
fit and the ten-cycle tables, with a whole CI run on a clean clone. The runs named in
the last column are ``signoff sim signoff/pll.toml BENCH`` or the whole CI run of
commit dea45b2, as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The in-band rule and the leg codes used the typical ring's half-widths and
       kappa at every corner. On the ss band table, 10 of the 14 one-step changes
       taken in band needed vctrl outside the lock window, and the model hid it
       because its ring extrapolated ln f and its pump had no headroom.
     - critical
     - Calibration counts the chosen band at taps of 3/8 and 5/8 of VDD on the bias
       block's divider, preset through the hold switches. A ratio is taken in band
       only inside that span by one count each side, the leg code holds legs x span
       at 52, and a relock without lock declared in 200 cycles drops clk_en and
       searches. The model ring stops at the tuning window's ends, and the model
       pump follows the current table that the fit measures against vctrl.
     - Bench logic: ss span walks at 0.37 and 0.49 /V, where no accepted step lands
       outside the lock window, and the relock-limit case. Bench model at every
       corner: relock_us over every one-step change the span rule takes in band,
       each landing vctrl in its log, and bw_spread. Bench dvfs at every corner:
       the walk from 8 to 16 and back, no failure in the CI run of commit
       d5569e6. Bench bias and bench loop_filter print the taps and their 1 mV
       settle times (1.41 us at ss).
   * - R22
     - The settling run locks only at N = 16 near vmid, where the pump's offset is
       smallest.
     - major
     - Bench loop finds every landing of a one-step change that the logic takes
       in band at the corner, from the counts at the taps, and runs the loop from
       lock at the centre and at those of each leg code's lowest and highest
       landing whose bound can reach the largest error (Loop bench, section 3.3). The
       row takes the largest settled error in size, and the centre's is printed
       beside it as static_error_centre_ps. The lock time comes from a step run of
       its own.
     - Row static_phase_error from bench loop at every corner, with each run's
       lock point and code in its log (Loop bench, section 3).
   * - R23
     - The model's pump offset came from one-sided pulses after an idle cycle with
       vctrl on an ideal source, and bench cp read its offset from the first
       cycle after idle.
     - major
     - The fit pulses both phases through the loop_filter block at each code's lock
       point and reads four cycles at each offset after six left out. Bench cp
       reads the eighth aligned cycle, within 0.02 fC of a 100-cycle run at code 5
       and tt. Bench loop prints model_offset_ps beside the settling run's error.
     - Row model_agreement from bench loop at every corner (12.6 % at tt on the
       fit of commit 1697572, against 16.7 % before). doc/blocks/charge_pump.rst
       records the 100-cycle comparison.
   * - R24
     - The static-offset budget no longer fits the codes the leg table uses.
     - major
     - The budget is re-derived in time for each code from the measured kappa
       and the codes driven at each corner (Charge pump document, section 5.3).
       Each leg's steering and dummy gates scale with its current (0.3 to
       2.4 um), every gate-net column has a vss column on each side, and each
       leg's two gate nets run on adjacent tracks (third attempt record).
     - Row static_offset by signoff sim cp on the charge pump configuration,
       commit 93de784 (extracted layout): 55.06 / 79.69 / 50.62 ps at tt / ss /
       ff against 120 ps (125.9 / 156.3 / 202.9 ps before). The schematic gives
       31.18 ps at tt. The leg change's first cycle at code 3 to 4 is 5.5 % short
       (-0.44 fC) against 3 % before.
   * - R25
     - Enabling a leg under a running pump dumped its gate charge onto pbias and
       nbias, and two cycles carried charge of the wrong sign.
     - moderate
     - Every leg stays biased and is selected by its steering gates alone. The
       leg enables are removed from the schematic and the layout.
     - Bench cp at every corner: leg_change_error_fc -0.22 fC and
       leg_change_cycles 0 at tt on the extraction of commit f7431a6, against
       -15.84 fC and 12 cycles with the leg enables (schematic, same deck).
   * - R26
     - CI printed about 216 CPU-minutes, which a machine with two cores can't finish
       within CI's 120 minutes.
     - major
     - KLU in every transient deck (about 20 % on the loop decks), shorter
       ring-alone readings, the model's fine steps only at the pump pulses' ends
       and shared cold starts for its relock runs, seven aligned pump cycles a
       code. The levers that failed are recorded in doc/failures.rst, sections
       21 to 26.
     - The CPU time printed by each bench in the whole CI run, summed in the
       README: about 277 CPU-minutes in the CI run of commit f5357c3 (about 240 in
       that of commit 9bf65c0), with two attempts in doc/attempts/. Not met, in the
       pending list (key ci_cpu_time).

5 Findings after calibration at every corner
============================================

The landed design was read again once calibration measured the span at every corner:
the span logic and sequencer, the bias taps and the ring's fixed-share filter, the pump
with every leg biased, the model's linear sweep and relock runs, and the logs of a whole
CI run. The findings whose fix is not built yet say so in the fix column.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The bandwidth and margin rows were read only at the leg code of the nominal
       tap counts. A tap count reads one edge high or low by the window's phase,
       so at ss the code runs 6 to 10 around the nominal 7, and in-band steps
       change the code again.
     - serious
     - Bench bandwidth sweeps the loop equations over every case the logic can
       drive: each band the count rule can choose for N = 8 to 16, each pair of
       tap counts one edge off, and each ratio the logic then takes in band, at
       its own lock point and code, with the pump's DC current table measured
       through the product's wiring (Loop equations, section on the driven
       operating points).
     - Rows bandwidth_low, bandwidth_high and phase_margin from bench bandwidth
       at every corner. By signoff sim on commit a196a20 (linear loop fitted to
       the schematic blocks and the extracted pump) they read 1.13 / 1.51 / 0.93
       MHz, 2.02 / 3.62 / 1.58 MHz and 62.2 / 62.9 / 54.5 degrees at tt / ss /
       ff, over 225, 114 and 327 cases with codes 2 to 4, 5 to 10 and 2 to 3.
       The planted fault on reversed pump legs moves bandwidth_high to 9.34 /
       6.77 / 7.34 MHz and fails it at every corner (charge pump document,
       section 7).
   * - R28
     - A reset while the bias is off after a failed calibration sets bias_en at
       once, so the ring's fixed-share filter does not re-arm its start-up bypass.
     - serious
     - The ring takes the bias enable, and a PMOS on it recharges the start-up
       timer whenever the bias is off, so the bypass is ready within 11 ns at
       every corner (Ring oscillator document, section 4). The controller still
       restarts the bias at reset, and its 200-cycle wait after cal_fail is
       margin.
     - Bench bias's restart case by signoff sim on commit 050dba8 (schematic):
       after 0.5 us off, the ring in the first band trial's window reads
       +0.035 / -0.047 / +0.043 % from its settled frequency at tt / ss / ff,
       within half a count (0.78 %). With the PMOS removed the same case at ss
       read 4.27 % slow and the bench failed (outside signoff). Logic case
       reset_after_fail (rst_n pulsed 0.5 us after cal_fail) passes in bench
       logic on commit 1d824f0.
   * - R29
     - Inside the lock window adjacent bands overlap by much less than over the
       tuning window, and the static error is not read at the first-lock points
       of every ratio.
     - moderate
     - Bench vco prints overlap_lock_min_pct beside band_overlap. The search for
       the worst lock point is not widened yet.
     - Bench vco by signoff sim on commit d749874 (schematic): 13.70 / 1.94 /
       23.43 % between the taps at tt / ss / ff, set by bands 0 and 1, against
       30.56 / 9.37 / 52.07 % for band_overlap.
   * - R30
     - Small sequencer gaps: reachable has no clearance, retried survives a new
       request, the controller document's span constants, and the follower's
       DN-only case.
     - minor
     - reachable clears each tap count by one as the in-band test does, retried
       is cleared when a request is taken, and the controller document takes its
       constants from the RTL and its include. Bench cp prints dummy - vctrl in
       a DN-only interval at the highest code the logic drives at its corner.
     - Logic cases same_ratio_15_n8, end_band_15_at_tap and retry_then_request
       pass in bench logic on commit 1d824f0 (the last two miss on the RTL
       before it), and bench flow routes it with positive slack. The follower's
       DN-only figure is printed by bench cp in the CI run (README, section 1).
   * - R31
     - CI cost about 227 CPU-minutes, and the two circuit faults not yet planted
       would rerun bench vco and bench model at every corner. Bench dvfs
       repeated bench model's fit, and two thirds of bench vco was its drift
       runs.
     - major
     - The locked rows were regrouped. Bench model runs the ratio walk on its own
       fit and bench dvfs is gone, the drift runs stand in bench drift, and the
       linear loop's rows stand in bench bandwidth, which fits only the rings,
       the pump's DC table and the filter. The fault on the bank's top bit is
       caught by band_order on bench vco (about 3 CPU-minutes a corner), and the
       fault on reversed legs by bandwidth_high on bench bandwidth (about 3.7).
       Bench loop runs one ngspice process at a time.
     - The CPU time printed by each bench in the whole CI run, faults included,
       summed in the README (section 1.1) and in the fourth attempt record: the
       CI run of commit b4a33a4 printed about 225 CPU-minutes from its benches and
       about 29 from its faults (255.8 of user and system time), so the aim is not
       met and the row ci_cpu_time stays in the pending list. Both circuit
       faults were caught by their rows at every corner in that run.
   * - R32
     - The transistor loop's first corrections are about half the model's.
     - serious
     - Two causes were measured and put into the model (R33, R34): the node's
       capacitance, and a pump whose charge slope is 1.44 to 1.59 times its DC
       current within 50 ps of zero offset and 1.15 to 1.28 times beyond. The
       model's pump carries the far slope and adds the excess for the first
       50 ps of each one-sided pulse. The first transistor cycle still corrects
       less than the model's, and its cause is not found.
     - Row model_agreement from bench loop at every corner in the whole CI run
       (README, section 1). With the slope near zero throughout the model, it
       read 22.1 % at ss (signoff sim on commit 1eaadcc).
   * - R33
     - Neither the model's filter nor the loop equations carry the capacitance
       that the pump and ring add to vctrl (about 0.34 pF beside C2 at tt).
     - serious
     - The fit measures vctrl as the top wires it (filter, idle extracted pump at
       its code, ring input at its band) at each driven code's extreme lock
       points, and the loop equations and the model's filter take that node's
       C2. C2's capacitor went from 19.5 to 13 um, so the node stays near 0.6 pF
       (Loop filter document, sections 1 and 4).
     - Bench bandwidth by signoff sim on commit 3f70d92: the node read 0.926 /
       0.999 / 0.833 pF with the 19.5 um capacitor and the least margin fell to
       57.05 degrees at ss. On commit 1eaadcc the node reads 0.617 / 0.659 /
       0.554 pF and the rows phase_margin, bandwidth_low and bandwidth_high hold
       at every corner (64.39 / 65.76 / 57.06 degrees).
   * - R34
     - The fit's pump current, the slope between two offsets, reads 5 to 30 %
       above the DC table and is not monotonic at the major carry.
     - moderate
     - The charge runs at a relative tolerance of 1e-4 read the delivered charge
       from 50 to 400 ps either side at every driven code. The default 1e-3 had
       caused the old fit's scatter. The slope within 50 ps of zero is the gain
       the loop sees in lock, and bench bandwidth and the model take it. With it
       bandwidth_high read 5.92 MHz at ss, so R1 and C1 went to 0.7 and 1/0.7 of
       their values (16.8 kOhm, 31.4 pF), and the controller's tap wait to 112
       cycles, which the larger C1 needs at ss.
     - Each code's slope beside its DC current in bench bandwidth's journal at
       every corner (Charge pump document, section 5.4). Bench bandwidth on
       commit 1eaadcc reads 2.04 / 3.73 / 1.67 MHz for bandwidth_high at tt / ss
       / ff.
