Loop model
==========

1 Design
--------

The loop model is the PLL in ngspice with behavioural blocks in place of the ring, the
dividers and, where a run asks for it, the PFD, pump, filter and bias. Every parameter
comes from a fit of the block benches at the run's corner (``tabby.fit.Fit``), and the
control logic is the project's own pll_ctrl, run in Icarus through XSPICE d_cosim.

The ring and the dividers are one Verilog-A oscillator compiled by OpenVAF. It holds
the phase of fb, in fb cycles, on an internal node whose rate is f(vctrl, band) / N,
so no ring edge is simulated. fb is a steep function of sin(2 pi phase) and rises each
time the phase passes a whole number. Each band's tuning curve is given by ln f and its
slope kappa at five evenly spaced vctrl points across the tuning window (0.35 to
0.85 V), joined by cubic Hermite segments. Outside the window the frequency stays at
the window's end value, so a ratio that the band can't reach within the window is
never locked by the model, as it would not be locked in silicon. N = 2P + S is
read from p and s after the divider's reload rule, a ratio_load toggle opening held
latches and the next fb edge clocking them in. While rst is high the phase waits one
divider latency short of the next fb edge, so the first fb edge follows the release by
the fitted latency. The oscillator loads ibias_vco with a square-law diode, so the bias
block sees its load in the settling runs.

The oscillator bounds its own time step. Each step is at most half the time left to
the next rising fb edge or reference edge and never less than 2 ps there. Runs with
transistor blocks approach the falling fb edges in the same way. The behavioural
pump's pulses ramp in and out over 20 ps without breakpoints, so while cp_en is high
the step is held at 5 ps for 40 ps after each rising edge, where a pulse starts, and
for 40 ps after the reset pulse past it, where the pulse ends if that edge was the
later one. The steps halve towards each pulse end as they do towards an edge. The
oscillator takes cp_en as an input for this alone.

The steps were checked on a 200-cycle step start at N = 13 at tt with the filter as
SPICE elements, so that the filter's charge could be read. Each cycle's charge agreed
within 0.022 fC with that of a deck held at 2 ps for the reset pulse plus 150 ps after
each edge, which is the 2 ps edge resolution at 5.9 uA, and within 0.0002 fC over the
last 100 cycles. The static errors were 26.52 and 26.67 ps, vctrl agreed within
0.03 mV, and the deck took 31,297 time points against 114,434. With the Verilog-A
filter the static error depends on the number of time points (Design failures,
section 24).

The filter is a Verilog-A R1, C1 and C2 with the two hold switches to vmid. Its C2 is
the whole vctrl node's, fitted with the idle pump and the ring input wired to it (Loop
equations, section 2.1), because the behavioural pump and oscillator carry no
capacitance of their own. A run that puts the pump on transistors beside the model
filter therefore counts the pump's part of the node twice. The PFD is
made of XSPICE flip-flops and gates with every delay in picoseconds. Its reset path
carries the fitted reset pulse, and each late sampler clocks at the fitted threshold
plus the reset pulse after its input edge. The pump is a B-source whose UP and DN
currents are looked up by leg code and interpolated linearly in vctrl from a table of
eleven points between 50 mV from either rail, and whose offset charge flows while UP
and DN overlap. The table follows the transistor pump's DC current, scaled so that each
code carries its far slope (the charge slope of steady pulsing between 50 and 200 ps of
offset) at the lock point it was fitted at, so the model pump loses current where the
transistor pump loses headroom. Within 50 ps of zero the transistor pump delivers
1.44 to 1.59 times its DC current per picosecond, and beyond that 1.15 to 1.28 times
(Charge pump, section 5.4). The model therefore adds the difference between the fitted
Icp, the slope near zero, and the far slope for the first 50 ps of every one-sided
pulse, timed by an internal node that counts the pulse's length. A pulse shorter than
50 ps then carries Icp a picosecond, the gain the loop sees in lock, and a longer one
carries the far slope beyond its first 50 ps plus that fixed extra charge. Beyond the
outer points the current stays at their values. The bias model sources 10 uA and 20 uA and gives vmid
through 7.4 kOhm.

2 Parts and parameters
----------------------

The parts of the model and the fitted values they take are listed below.

=================== ============================ =============================================
Part                File                         Parameters
=================== ============================ =============================================
Oscillator, divider model/oscillator.va,         band_freq at five points a band (lf, kp),
                    model/oscillator.spice       divider_latency, vdd
Loop filter         model/loop_filter.va         r1, c1, c2 of the vctrl node, hold
                                                 switches 3.9 kOhm and 450 Ohm
PFD                 model/pfd.spice              reset_pulse, late_threshold
Charge pump         model/charge_pump.spice      icp_up, icp_dn, offset_charge, pump_vctrl,
                                                 pump_far per leg code, pump_up_table and
                                                 pump_dn_table at pump_points, reset_pulse
Bias                model/bias.spice             10 uA, 20 uA, vmid = VDD/2 through 7.4 kOhm
pll_ctrl            rtl/ through tabby/cosim.py  none, the RTL as it is
=================== ============================ =============================================

``make models`` compiles the Verilog-A into build/model/. A run uses those files when
they are newer than their sources and otherwise compiles into its own folder. A run
fails when neither is possible.

3 Pump fit
----------

The pump is fitted in the state it has in lock, where both phases pulse for about
0.46 ns every 20 ns and the follower's dummy node, which each pulse moves by about
60 mV, is in its pulse-to-pulse state. The transistor PFD drives the pump, whose output
passes a 0 V ammeter into the loop_filter block. Hold presets vctrl and C1 to the lock
point through the filter's vmid pin for the first cycle and is then released. fb is
then stepped through offsets of +200, +50, 0, -50 and -200 ps in steady pulsing at a
relative tolerance of 1e-4 (Charge pump, section 5.4). The least-squares line through
the charges within 50 ps of zero gives Icp as its slope and the net charge at zero
phase error as its intercept, and the mean slope from 50 to 200 ps on the two sides
gives the far slope, kept as its ratio to Icp (pump_far). Icp is split into Icp_up and Icp_dn by the ratio of the two DC
currents at the lock point, and the offset charge is the intercept less (Icp_up -
Icp_dn) x reset_pulse, which the model's own pulse widths add.

The lock point is the fit's own, from the tuning curve of the band in use. Bench loop
fits the code of its band at the lock point of N = 16. Bench model fits every code of
the leg table, each at the mean lock point of the ratios whose band takes that code, or
at vmid where none does.

The current table comes from DC sweeps of vctrl from 0 V to VDD in 10 mV steps with up
or dn held on through kit inverters, on the pump fed by the bias block. It is read at
0.05, 0.15, 0.25 and 0.35 V, at vmid and vmid +/- 0.15 V, at 0.85 V and at three points
evenly spaced from 0.85 V to VDD - 0.05 V.

The fit of code 5 at tt in bench loop (``signoff sim signoff/pll.toml loop --corner
tt`` on commit 1697572, extracted pump) gave the figures below.

=============================== ============ ==========================================
Figure                          Value        Note
=============================== ============ ==========================================
Lock point                      0.5705 V     Band 3 at 800 MHz
Icp_up, Icp_dn                  11.156 uA,   Slope of the steady charge
                                11.090 uA
Net charge at zero offset       +0.280 fC    Intercept
Offset charge                   +0.248 fC
Static error the pump predicts  -25.1 ps     model_offset_ps
Reset pulse                     486 ps       Mean UP and DN overlap
Charge drift, kept cycles       0.0001 fC    Largest slope a cycle
DC current, up                  10.05 uA     At vmid, 4.89 uA at 1.15 V
DC current, dn                  10.01 uA     At vmid, 5.57 uA at 0.05 V
=============================== ============ ==========================================

The slope across zero is 11 % above the DC current at the lock point, and its cause
was not traced. The same pump fitted from one-sided 0.5 and 2 ns pulses after one idle
cycle, with vctrl held by an ideal source at vmid, gave 9.36 and 9.30 uA and +0.151 fC
(bench loop at tt on commit 84ce5e1). In a run of code 5 at tt outside signoff with
thirty cycles at each of +0.25, -0.25, +1 and -1 ns (the same deck with a 200 ps
largest step, on the extracted netlist of bench loop), the charge came within 0.02 fC
of its final value after six cycles at each offset. The first cycle after the change
from +0.25 to -0.25 ns read -1.46 fC against a settled -2.52 fC.

The model's agreement with the ten transistor cycles improved with this fit, as the
table below shows. Both runs are bench loop at tt (``signoff sim signoff/pll.toml loop
--corner tt``) on the extracted pump. The ten transistor cycles and the settling run do
not use the fitted pump, and they gave the same figures in both runs.

=============================== ================= =================
Figure                          Commit 84ce5e1    Commit 1697572
=============================== ================= =================
Pump fit                        One-sided, idle   Steady pulsing
model_error_pct                 16.68 %           12.64 %
model_offset_ps                 not printed       -25.14 ps
static_phase_error_ps           -61.12 ps         -61.12 ps
Late run, last cycle, model     -6.3 ps           -41.3 ps
Late run, last cycle, circuit   -89.7 ps          -89.7 ps
bench loop CPU time             36.08 min         51.84 min
=============================== ================= =================

The model now moves faster than the circuit in the first cycles after the 0.5 ns step
(404 against 441 ps after one cycle of the late run), because its Icp is the slope
across zero, which is above the circuit's current at half a nanosecond of offset. The
remaining error is largest there and in the last cycles, where the model still ends
about 48 ps above the circuit. The settling run, whose PFD, pump, filter and bias are
transistors, settles at -61.1 ps, while the fitted pump alone predicts -25.1 ps
(model_offset_ps). Where the other 36 ps come from was not traced, and the fit does not
yet capture them.

Both settling runs are the same deck, and the second took 25.27 CPU-minutes against
17.58. The ring searches, pilot run and ten cycles, which this change leaves alone,
grew in the same proportion (17.2 to 24.3 CPU-minutes), so the difference is the
machine's load at the time and not the model. The fit of bench loop at tt took 2.27
CPU-minutes in all, against 1.35 with the
earlier pump fit, so the steady pump fit adds about 0.9 CPU-minutes for each code that
a bench fits. Bench model fits every code of the leg table at each corner.

4 Runs
------

``tabby.behaviour.loop_deck`` builds a deck and ``run_loop`` runs it and returns the
reference and fb edges, the phase error and vctrl at every reference edge, and the
logic outputs. The blocks named in ``transistors`` are taken from the corner's netlist,
with their codes driven through kit inverters and fb passed through two kit inverters.
The start modes are listed below.

======= ==============================================================================
Start   Sequence
======= ==============================================================================
lock    vctrl and C1 preset (the fitted lock point by default), pump on, the first fb
        edge offset from the first reference edge by the given phase error
step    band by the count rule, legs from the leg table, vctrl and C1 held at vmid for
        two cycles, then hold released and pump enabled half a cycle before the first
        reference edge, and fb placed the phase error after it by the divider reset
cold    pll_ctrl from reset (rst_n rises at 100 ns): bias wait, band search, hold
        release, lock detection and output enable
======= ==============================================================================

With the controller, a cold start runs the whole of pll_ctrl, and a step start runs
pll_ctrl's own synchronisers and lock detector alone on up_late and dn_late, so that
lock declared can be read from a preset start.

5 Figures
---------

The figures below are from the model at tt with the hand-written fit in
tests/cases/fit_tt.json (the ring's band table at vmid with kappa from 0.35 to 0.26 /V,
the pump at 2.02 and 2.014 uA a unit with 0.04 fC a code, and the PFD and filter values
of their datasheets), not from a fit measured by the benches. Each relock run starts
cold at the first ratio, requests the second at 16 us and runs 6 us more.

=========================== ========= ===============================================
Figure                      Value     Condition
=========================== ========= ===============================================
relock_us, 16 to 15         3.555     in band, n_req to locked
relock_us, 15 to 16         3.675     in band, n_req to locked
relock 8 to 9, 9 to 8       none      across bands, search not done within 6 us
cold_start_us, N = 16       11.55     rst_n rise to clk_en, band 0 chosen
lock_us, step start         2.65      2.0 ns step at N = 16, band 0, leg code 3
lock declared, step start   1.95 us   pll_ctrl's detector on the same run
static error, lock start    -21.9 ps  expected -21.2 ps from the offset charge and
                                      the UP/DN mismatch at leg code 3
=========================== ========= ===============================================

The CPU time of each kind of run, all behavioural unless noted, is given below.

=================================== ==========
Run                                 CPU time
=================================== ==========
lock start, 500 cycles              6.5 s
step start, 500 cycles              7.7 s
step start with the detector        10.9 s
cold start, 25 us                   43 s
one relock step, 22 us              37 to 51 s
relock_us and cold_start_us         3.6 min
=================================== ==========

A step start with the PFD, pump, filter and bias on transistors took 76 to 93 CPU-s
for 20 reference cycles at tt. A 5-cycle run of that deck accepted about 280 time points
a cycle, rejected 30 % more, and spent 1.9 ms on device loading at each Newton iteration,
so a 10 us settling run takes about 30 CPU-minutes in this form. The drift case needs
no second fit: bench model measures the ring's own change on its band at the lock point
at the other supply and temperature extreme and moves ln f by it (Loop bench,
section 2).

6 Bench model
-------------

Bench model (``bench/loop.py --model``) fits the model once at its corner and runs every
behavioural figure on that fit. The fit reads the whole tuning curve of every band and
the pump at every code that the logic gives for N = 8 to 16, a tap count one edge off
included. On the fit it runs the relock of every one-step change that the span rule
takes in band, the cold start and drift case at N = 16, and the ratio walk.

The ratio walk runs pll_ctrl with the sequencer of ``bench/dvfs/`` in one Icarus image,
from a cold start at N = 8 up to 16 and back down, and ``tabby/dvfs.py`` judges each
step (Loop bench, section 7). A walk that drove a leg code the fit lacks, a failed step
or a walk with no step across bands is put in the bench's failed list, so the bench
exits non-zero as it does for a failed relock or drift run. The run folder holds
``dvfs_trace.csv``, which ``bench/plot_dvfs.py`` draws into ``doc/dvfs.png``
(``make dvfs_plot CORNER=tt``).

The figures printed by bench model are listed below.

======================== ======================================================
Figure                   Definition
======================== ======================================================
relock_us                worst relock in band, request to lock declared
cold_start_us            reset release to clk_en at N = 16, band search included
drift_shift_pct          move of ln f in the drift case
drift_lock_lost          1 where the drift case lost lock
drift_band_search_rerun  1 where the drift case searched again
drift_locked_at_end      1 where the drift case ends locked
dvfs_failures            failed steps of the walk, the cold start included
dvfs_overshoot_pct       peak output frequency above the target over the in-band
                         steps up, not printed where the span rule takes none
steps_in_band            steps of the walk with clk_en high throughout
steps_across             steps of the walk with clk_en low at some sample
======================== ======================================================

The figures below come from ``signoff sim signoff/pll.toml model --corner C`` on commit
3d455af, with the model fitted to the blocks (schematic, charge_pump extracted). Every
step of the walk ended in declared lock at the requested ratio, and no output cycle
passed the gate while it was closed. The relock, cold start, walk failures, steps in
band and overshoot equal those of the CI run of commit 05eb156, where the walk ran in a
bench of its own on a fit of its own.

======================== ========= ========= ========= ================================
Figure                   tt        ss        ff        Note
======================== ========= ========= ========= ================================
relock_us                2.195     1.955     2.995     limit 4 us
cold_start_us            18.21     18.67     18.09
drift_shift_pct          -7.123    12.765    -12.965
drift lost, search, end  1, 1, 1   1, 1, 1   1, 1, 1   lock lost, searched, locked
dvfs_failures            0         0         0         cold start and 16 steps
steps_in_band            8         2         9
steps_across             8         14        7
dvfs_overshoot_pct       1.297     0.648     2.513
leg codes driven         3         6 to 8    2         walk, with cp_en high
walk simulated (us)      189.9     284.9     178.5
walk CPU (s)             109.7     134.7     107.3
fit CPU (min)            7.52      11.01     6.89
cpu_min                  13.16     14.40     13.09     whole bench
======================== ========= ========= ========= ================================

These runs predate the filter's 16.8 kOhm and 31.4 pF, the 112-cycle tap wait, which
ends the cold start about 1.9 us later, and the model pump's far slope. The datasheet,
section 6, gives the later figures.

With C2 taken from the vctrl node (Loop equations, section 2.1) and C2's capacitor at
13 um, bench model was run once at ss on commit 924c687 (``signoff sim`` from a
scratch copy whose d_cosim image paths were made relative, because ngspice lowercases
the absolute path and the copy's path holds a capital). The fit read a node C2 of
0.648 pF beside the filter's own 0.309 pF. The figures below were printed.

======================== ========= ================================================
Figure                   ss        Note
======================== ========= ================================================
relock_us                1.975     limit 4 us
cold_start_us            18.69
drift lost, search, end  1, 1, 1   lock lost, searched, locked
dvfs_failures            0         cold start and 16 steps
steps_in_band            2
steps_across             14
dvfs_overshoot_pct       0.636
cpu_min                  16.34     whole bench
======================== ========= ================================================

Bench loop at ss on the same commit (``signoff sim signoff/pll.toml loop --corner ss``)
printed model_error_pct 15.17 % against 19.04 % in the CI run of commit b4a33a4. The
late run's first four corrections were 52, 73, 80 and 76 ps a cycle on transistors
against 76, 91, 85 and 72 ps in the model, so the first cycle still lags. Neither
bench was run at tt or ff.

The CI run of commit 05eb156 printed 10.7, 10.4 and 10.7 CPU-minutes for bench model
and 8.2, 10.3 and 7.1 for the walk's own bench at tt, ss and ff, 57.4 in all against
40.7 here. CPU time of the same work rises with the machine's load, so the two sums
compare only roughly.

The lighter fit of the former walk bench, with whole curves only on the bands that the
count rule can choose, is not used. The drift case may send the search to any band,
and its deck refuses a fit without every band's curve. At tt that fit would lack the
curves of bands 0, 1, 2, 11, 13, 14 and 15. Its saving would lie in the ring deck
alone, which took 172 CPU-s of the 7.5 CPU-minute fit at tt.
