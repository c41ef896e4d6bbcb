.. ==============================================================================
.. loop.rst : loop bench, model and transistor runs
.. ==============================================================================

==========
Loop bench
==========

1 Design
========

The closed loop on transistors takes far longer than CI allows, so the loop is judged
by two kinds of run at every corner. The settling runs close the loop with the PFD,
pump, filter and bias on transistors and the oscillator and dividers behavioural,
fitted at the same corner. One follows the product's own start and gives the lock time,
and two start in lock, at the centre and at the landing of an in-band step, and give
the static error. Ten reference cycles with every block on transistors, started in lock
with a phase offset of each sign, show that the divider counts right and that the loop
corrects in the right direction. The model's response to the same offsets is compared
with them cycle by cycle.

``bench/loop.py`` serves two benches. Bench model (``--model``) measures the blocks at
the corner, fits the model and prints the model's rows, the cold start and the drift
case. Bench loop (no option) fits only what its own runs use: every band at vmid for
the count rule, the whole tuning curve of the band it chooses, the pump at that band's
leg code and the filter. It then runs the ring alone and a pilot run, whose first fb
edge after the divider's reset release gives the model its divider latency, and then
the lock points, their screen and the settling runs, and last the ten transistor cycles
and the model comparison. Each bench runs one ngspice process at a time, because
signoff runs the benches and corners side by side. Neither bench reads a result of the
other, and each prints its CPU time (own and children) as ``cpu_min``.

Every run is at 800 MHz with N = 16 (P = 8, S = 0), on the band the fit's count rule
chooses and with the leg table's pump code for that band. The reference is a
50 MHz pulse with 50 ps edges through an sg13g2_inv_1 and an sg13g2_inv_2, static codes
reach the IP through sg13g2_inv_1 cells, and clk_out drives 200 fF with the output
enabled. Edges are read at half the supply at the PFD inputs, and a positive phase
error means that fb lags the reference.

2 Model figures
===============

For bench model the fit measures the ring's band table, the pump's current and offset
charge at every leg code that the leg table gives for some band and ratio (2 to 10 in
this release), the PFD's reset pulse and late-sampler threshold, the filter and the
divider's latency, all on the corner's netlist. A run with the controller refuses a fit
that lacks a code the logic could choose. The figures printed by bench model are listed
below.

============== ==========================================================================
Figure         Definition
============== ==========================================================================
relock_us      worst one-step ratio change from 8 to 16 that the span rule takes in
               band at the corner, from the request to lock declared by the detector
cold_start_us  reset release to clk_en at N = 16, band search included, read from the
               drift case's run before its move
drift_*        the drift case (Design review, section 2, case 3): the move of
               ln f in percent, and 1 or 0 for lock lost, band search rerun and locked
               at the end of the run, 26 us after the move began
dvfs_*         the ratio walk (section 7)
============== ==========================================================================

The linear loop's bandwidth and margin are read by bench bandwidth over every leg code
the logic can drive (Loop equations document), not by bench model.

The relock steps that start from one ratio share one cold start at that ratio. The
first request comes 20.5 us after the run starts and each step runs 4 us. A second
step follows a step back to the first ratio, which the logic takes in band because it
is the calibrated ratio, so that the second step starts as it would after a fresh
calibration. A step whose run or way back leaves its band sends the steps after it to
a run of their own. Lock must have been declared for at least 1 us before every
request, read from the run itself, and the run fails otherwise. The drift case starts
its move at the same time, and the bench fails where the logic locks on a band
without a tuning curve in the fit.

3 Settling runs
===============

3.1 Lock points
---------------

The static error depends on the pump's code and on vctrl, so it is read where the
product settles. The centre is N = 16 on the band that the count rule chooses, with
the leg code of that band. A landing is the lock point after a one-step change of N
that the logic takes in band: calibration at ratio m on a band that it can choose
there (the chosen band and a neighbour within one count), a request for m - 1 or
m + 1 that lies inside the span counted at the taps by one count each side, and the
leg code that the logic gives for the new ratio from that span. The bench counts the
taps from the fit's curve where the fit has one and otherwise from the fit's ring deck
at the two taps alone. Each landing's vctrl is first placed by interpolating ln f
between the taps and vmid, and the lowest and highest landing of each leg code are
kept. The bench then measures the whole tuning curve of their bands, and the landing is
the point where that band runs at the new N times 50 MHz. In the tt bench run of commit
f3074ca, which measured every landing's curve, the interpolation lay -4.1 to +7.7 mV
from the curve's point at all 14 landings and kept the same two. The runs are made at
the centre and at those kept landings that can hold the largest error (section 3.3).

3.2 Runs
--------

The step run starts as the product does. The band is chosen by the count rule at
vmid, vctrl and C1 are held at vmid through the filter's hold switches until hold
falls, and the 2 ns phase error is then applied. The bench fails when the first error
lies outside 1.5 to 2.5 ns. The run ends once the lock detector has declared lock and
the oscillator model's phase has stayed within 200 ps of the reference count for 22
cycles, which leaves 50 ps for the delay of the fb inverters and two cycles for the
last compared edge. The lock time is then read by its own rule from the cycles run,
and a run that never gets there ends at 120 cycles, which holds a lock time up to
1.98 us with its 20 cycles of hold. The stop is a breakpoint in the deck, so the run
length is a count of cycles and not of CPU time. The step run alone is solved with a
relative tolerance of 3e-3 instead of 1e-3, which cut its time points by 26 % at tt
and left both lock times the same (section 5.3).

The runs from lock start with vctrl and every filter node at the point's lock voltage,
on the point's band, ratio and leg code, with no controller. The lock voltage is the
one at which the oscillator card itself runs at the target. Its Hermite segments lie
on a grid of their own, and at ff on band 11 the card ran 170 ppm faster than the fit's
curve at the fit's lock point, which moved fb by 3.4 ps a cycle. At the centre fb starts
at the static error that the fitted pump predicts, corrected by the step run's first
error for the delay of the fb inverters. A landing starts at the settled error of the
nearest point of its leg code that has run, or else of the centre, scaled by the ratio
of the two points' errors that the fitted pump's current table predicts at their vctrl.
Each run is 24 reference cycles long and gives its static error only when the last 20
cycles have settled and its first error lies within 5 ps of their mean. A start farther
off leaves the fast transient in the window, and at ss a centre run started 20 ps off
passed the slope test on the dip and return of that transient. A run that fails either
test is followed by another from its last error, up to three runs a point. The next run
starts near the settled error, so it excites the filter's slow mode far less. The
oscillator model bounds its time steps towards every fb edge and every reference edge,
so the transistor PFD sees each edge to within 2 ps.

3.3 Search for the largest error
--------------------------------

The static error of one leg code moves with vctrl as the pump's up and down sources
lose headroom, and the fitted pump's current table gives the direction and size of
that move. Each leg code's landing with the largest predicted error is run first, then
the others from the largest down. A landing is not run when the bound on its error
lies under the largest error already settled. The bound is taken from every settled
point of its code as the larger end of that point's error moved by zero to six times
the table's predicted change. In bench loop of the CI run of commit 9bf65c0 at ss and
ff and of ``signoff sim`` on commit 034e54a at tt, every pair of settled points of one
code moved in the table's direction, by 1.1 to 3.0 times the predicted change, and by
5.0 times at ff between two landings of code 3 only 12 mV apart. A code that the fit
has no table for takes the centre code's table for the shape in vctrl. Each landing
left out is written in the bench's log with its bound.

The figures of the settling runs are listed below.

====================== ====================================================================
Figure                 Definition
====================== ====================================================================
initial_error_ps       error of the first compared cycle after the step (step run)
lock_us                from the first compared edge to the edge from which the error stays
                       inside 250 ps for the rest of the step run, at least 20 more cycles
lock_declared_us       from the first compared edge to the rise of locked from the lock
                       detector, whose threshold is the late samplers' own (step run)
static_phase_error_ps  the largest in size of the runs from lock, each the signed mean error
                       over its last 20 cycles, given only when a line fitted to those
                       cycles moves by at most 0.1 ps a cycle in every run
static_error_centre_ps the same mean of the centre's run, printed without a row
model_offset_ps        the static error that the fitted pump alone predicts at the centre,
                       printed without a row
====================== ====================================================================

4 Ten transistor cycles
=======================

4.1 Ring alone
--------------

The ring is first run alone at a forced vctrl, as transistors, fed by the bias block
and loaded by the prescaler, the clock_buffer with its 200 fF and the wire loads of the
top level. A kit inverter stands for the divider's clock pins because the divider
would triple the run's CPU time. The band is the one the fit's count rule chooses. The
first run is at the fit's lock point, the second a step of the fit's kappa from it,
and secant steps follow until the ring runs within 0.02 % of 800 MHz. The frequency is
read from 10 to 70 ns after the operating point, where the cycle runs' span begins. In
the last ring run of the ss bench run of commit ae3801a, 12 to 72 ns read 799.996 MHz
against 799.997 MHz from 25 to 85 ns, and every 10 ns window from 2 ns on lay within
0.011 % of it.
Without a fit the band is found by a binary search of short runs at vmid.

4.2 Runs
--------

Each run contains the whole of ``tabby_pll.spice`` on the corner's netlist. vctrl and
every node of the filter are preset to the ring's 800 MHz voltage, the ring starts
from one stage held low, and the divider leaves reset at 10 ns. A pilot run of the
same deck to 20 ns, with the pump never enabled, gives the time of the first fb edge
after the reset release, the delay of the reference inverters and the divider's latency
from the fall of div_rst to that edge, which the settling runs' model uses. The first
compared cycle is that of the first fb edge (about 12.5 ns), so the PFD and pump are
enabled while the divider is still in reset, and no reference edge reaches the PFD
before the first compared one. The reference is then placed 0.5 ns
before that edge (fb late) in one run and 0.5 ns after it (fb early) in the other. The
PFD and pump are enabled half a reference period before the first compared reference
edge, and each run ends half a period after its tenth edge. The two runs are made one
after the other.

The figures of the ten cycles are listed below.

================ ===========================================================================
Figure           Definition
================ ===========================================================================
count_errors     fb periods of both runs whose count of ring rising edges differs from 16
sign_errors      runs whose error on the tenth cycle is not smaller than on the first, or
                 whose vctrl at the end has not moved the way that corrects the error
                 (up when fb starts late), from 1 ns before the first compared edge
power_mw         mean power of the IP's supply over the ten cycles, the larger of the two
                 runs (the row is judged at tt)
model_error_pct  largest difference between the model's error and the transistors' error
                 on the same cycle, over both runs, as a percentage of 0.5 ns
================ ===========================================================================

The model comparison runs the behavioural loop on the same band and leg code, with the
same offset and no controller, preset to the model's own lock point. A preset at the
transistor ring's voltage would add the fitted curve's frequency error (about 0.7 % at
tt) to every cycle, which is a fit error and not a loop error. The per-cycle errors of both runs are printed and written to
``cycles_late.csv`` and ``cycles_early.csv`` in the run folder.

5 Results
=========

The figures below come from bench loop in one whole CI run (``.ci/run`` on a clean
clone of commit 8752e65). The pump is the extraction of its drawn layout in both runs,
and every other transistor block is a schematic with wire loads. The settling run has
the PFD, pump, filter and bias on transistors and the oscillator and dividers as the
model fitted at the same corner.

===================== ======== ======== ======== ==========================================
Figure                tt       ss       ff       Run
===================== ======== ======== ======== ==========================================
band, legs            3, 5     1, 4     5, 5     fit's count rule and leg table
initial_error_ps      2013.9   2028.0   2001.4   settling run
lock_us               1.28     1.60     1.18     settling run
lock_declared_us      1.56     1.96     1.62     settling run
static_phase_error_ps -61.12   -56.79   -70.20   settling run, settled mean
count_errors          0        0        0        ten cycles
sign_errors           0        0        0        ten cycles
power_mw              2.26     1.98     2.79     ten cycles
model_error_pct       16.68    16.96    9.95     model against the ten cycles
cpu_min               37.37    37.32    40.09    whole bench
===================== ======== ======== ======== ==========================================

The errors of the two runs at tt are given below in ps, one value a reference cycle,
for the transistors and for the model from its own lock point.

============ ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Run          1      2      3      4      5      6      7      8      9      10
============ ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
late         496.6  440.7  356.1  262.8  171.6  94.0   28.7   -25.1  -63.7  -89.7
late, model  498.5  420.7  333.5  254.7  187.3  131.5  86.0   48.5   18.1   -6.3
early        -500.0 -455.5 -379.1 -299.9 -226.4 -164.5 -115.8 -79.9  -54.3  -36.6
early, model -500.0 -426.6 -343.3 -268.2 -204.6 -152.1 -109.2 -74.3  -46.2  -23.9
============ ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The transistor loop heads for its own static error of about -61 ps, which the
extracted pump's offset charge sets, so the late run passes zero and the early run
stops short of it, while the model settles nearer zero. Before the pump was drawn the
largest difference was 9.8 % at tt, and it is now 16.7 %. The CI run of commit d9f3071
printed the same figures, and ``doc/ten_cycles.png`` plots its two runs at tt.

5.1 Runs at the lock points
---------------------------

The settling runs in their present form were run by ``signoff sim signoff/pll.toml
loop`` at each corner, with the extracted pump and every other block a schematic, on
a machine with a load of 5 to 12. The tt and ff runs are of commit f3074ca, which
started the runs from lock at the fit's lock point and measured the whole curve of
every band with a landing. The ss run is of commit 18e1a60. The figures are listed
below.

====================== =============== =============== =============== ==================
Figure                 ss              tt              ff              Run
====================== =============== =============== =============== ==================
lock_us                1.48            1.38            1.24            step run
lock_declared_us       1.66            1.80            1.84            step run
static_error_centre_ps -38.50          -24.45          -17.80          run from lock
static_phase_error_ps  -49.64          -26.90          not printed     runs from lock
worst lock point       16 to 15,       13 to 12,       10 to 9,        runs from lock
                       band 1, code 7, band 5, code 3, band 11, code 2,
                       0.509 V         0.484 V         0.544 V
model_offset_ps        -19.79          -25.40          -21.61          fit, at the centre
model_error_pct        17.84           11.74           7.54            ten cycles
count_errors           0               0               0               ten cycles
sign_errors            0               0               0               ten cycles
cpu_min                26.91           36.99           44.27           whole bench
====================== =============== =============== =============== ==================

At ff two of the five runs from lock had not settled in that bench run, because they
started at the fit's lock point (Failures, section 26). The same two runs from the
oscillator card's own lock point, made with that run's fit data outside the bench,
settled at -19.88 ps (10 to 9 on band 11) and -13.32 ps (8 to 9 on band 15). The other
three had settled in the bench run, the centre at -17.80 ps and two landings ending at
-11.7 and -14.4 ps, so the largest is -19.88 ps. The CI run of commit d5569e6 printed
-19.90 ps at ff from the same landing, with every run from lock settled. The ten cycles now start at the first fb edge after the reset release, about
20 ns earlier than before, and at ss (schematic pump, commit ae3801a against the same
commit with this change) every error of both runs moved by less than 1 ps and
model_error_pct from 16.61 to 16.65 %.

5.2 Run lengths
---------------

The step run stopped on held lock and the 24-cycle runs from lock with their search
were run by ``signoff sim signoff/pll.toml loop`` at each corner, with the extracted
pump and every other block a schematic, on a machine shared with other bench runs.
The tt run is of the tree of commit 18adead with a search bound of three times the
table's change instead of six, which leaves out the same landing, and its runs from
lock pass the start test of commit 29a4f8b. The ss and ff runs are of commit 29a4f8b. The earlier figures are those
of ``signoff sim`` on commit 034e54a at tt and of the CI run of commit 9bf65c0 at ss
and ff. The figures are listed below.

====================== =============== =============== =============== ==================
Figure                 ss              tt              ff              Run
====================== =============== =============== =============== ==================
lock_us                1.48            1.38            1.24            step run, as before
lock_declared_us       1.66            1.80            1.84            step run, as before
step run cycles        98 (120)        95 (120)        92 (120)        step run
static_error_centre_ps -37.35 (-38.50) -24.43 (-24.45) -17.79 (-17.80) run from lock
static_phase_error_ps  -45.67 (-49.64) -26.87 (-26.90) -19.36 (-19.90) runs from lock
runs from lock         3 of 24 (2 of   2 of 24 (3 of   3 of 24 (5 of   cycles
                       40)             40)             40)
settling CPU (min)     13.21 (13.35)   9.98 (14.09)    12.68 (20.24)   step and from lock
cpu_min                28.73 (27.19)   24.22 (26.65)   30.55 (37.41)   whole bench
====================== =============== =============== =============== ==================

The earlier figure stands in parentheses. Every other figure of the bench (band, legs,
initial error, count_errors, sign_errors, power_mw and model_error_pct) is unchanged.
The machine's load was higher than in the earlier runs, by 13 % at tt in the CPU time
of the unchanged runs, so the CPU figures compare only roughly. At ss the centre
started 20 ps from its error and was run twice, and the 40-cycle runs of commit 9bf65c0
had ended still moving 0.05 and 0.06 ps a cycle towards the new values, which are
flat over their last 20 cycles (Design failures, section 30). At ff the landing of 10 to 9
was still moving 0.04 ps a cycle in its 24 cycles, which puts its mean 0.54 ps under
the earlier one. The landings left out were 15 to 16 on band 4 at tt, and 12 to 13 on
band 9 and 8 to 9 on band 15 at ff, each with its bound in the bench's log.

5.3 One run at a time and the step run's tolerance
--------------------------------------------------

Bench loop was run by ``signoff sim signoff/pll.toml loop --corner tt`` on commit
83c9198, with the settling runs in a thread beside the ring-alone, pilot and ten-cycle
runs, and on commit 612bdbf, with every run in turn and the step run at a relative
tolerance of 3e-3. Both ran on the schematic as signoff labels it, on a machine shared
with other benches. The figures are listed below, the earlier in parentheses.

====================== =============== ==================
Figure                 tt              Run
====================== =============== ==================
initial_error_ps       2017.1 (2016.4) step run
lock_us                1.36 (1.36)     step run
lock_declared_us       1.78 (1.78)     step run
step run cycles        94 (94)         step run
static_error_centre_ps -24.23 (-24.28) run from lock
static_phase_error_ps  -26.83 (-26.89) runs from lock
model_error_pct        11.7 (11.7)     ten cycles
step run CPU (s)       389.1 (527.0)   step run
cpu_min                22.07 (25.18)   whole bench
====================== =============== ==================

Band, leg code, count_errors, sign_errors, power_mw and every error of the ten-cycle
runs read the same. The step run wrote 20,509 time points instead of 27,715 when its
deck was run alone, and its errors lay within 2.8 ps of the earlier run up to the lock
edge and within 6.4 ps after it.

6 Whole transistor loop
=======================

``python3 bench/loop.py --full`` keeps the first form of the bench outside CI. It
calibrates on the whole IP with vctrl forced, by a binary band search at vmid and
secant steps to 800 MHz, presets the filter to that voltage and runs 150 reference
cycles from a 2 ns step. At tt it took 65 CPU-minutes on the first ring, which is why CI
uses the two runs above. It was last run on commit 800f835, before the pump's repair
and layout, with 100 cycles and the leg table's code 5 on band 3: it locked in 0.52 us
at tt and took 78.2 CPU-minutes. It has not been run on the drawn pump. ``--stand-in`` replaces the named blocks by the behavioural stand-ins of
``model/stand_in/`` for bring-up.

7 Ratio walk
============

7.1 Design
----------

After its drift case, bench model runs pll_ctrl in one behavioural loop run from a
cold start at N = 8, then steps the ratio one at a time up to N = 16 and back down to
8, 16 steps in all, on the same fit as its other runs (``tabby/dvfs.py``). Every block
is behavioural and the RTL of pll_ctrl runs in Icarus through d_cosim. The fit holds
every code the logic can drive with either tap count read one edge off. The model pump
carries no current at a code that was not fitted, so the bench fails when the logic
drives such a code while cp_en is high.

The requests are raised by ``bench/dvfs/dvfs_sequencer.sv``, which is compiled into
the controller's Icarus image. It raises n_req with the next ratio once locked has been
high for 25 consecutive reference cycles, counted from the fourth cycle after the
previous request, so that a request never arrives during a gated search or a span. A
lock that drops before the count is complete starts the count again. The run stops
25 cycles after the last step has locked. Its length is bounded by 30 us for the cold
start, 5 us for each step that the span rule is expected to take in band, 25 us for
each step expected across bands and 25 us more, so a step that never locks ends the
run at that bound.

The oscillator model bounds its steps to 20 ps at each edge instead of the 2 ps of
bench model, because the walk is judged on lock, gating and frequency, which do not
need the phase of each pump pulse to 2 ps. The deck integrates the time the output
gate is open (gate_closed low) on a 1 F node, and the run is written every 5 ns.

7.2 Figures
-----------

Each step runs from its request to the next request, or to the end of the walk. A step
fails when no lock is declared in it, when locked is low at its end, when the ratio
driven at its end (2P + S) is not the requested one, or when output cycles pass the gate
while the output should be gated. The output should be gated from the first sample at
which hold is high or the band has moved, until locked rises. The output cycles are
the open-gate time of each sample interval times the ring frequency there, which is
the ratio times the rise of the oscillator's phase. A step counts as across bands
when clk_en is low at any sample of it. The cold start is judged by the same rules
from reset release, with the output gated until the first lock, and a step that is
never requested counts as failed. The figures are listed below.

=================== ==========================================================================
Figure              Definition
=================== ==========================================================================
dvfs_failures       failed steps, the cold start included, with more than 0.01 output
                    cycles through the gate counted as a leak
dvfs_overshoot_pct  largest output frequency above N x 50 MHz over the in-band steps up, in
                    percent, from reference periods beginning 3 cycles after the request
steps_in_band       steps with clk_en high throughout
steps_across        steps with clk_en low at some sample
=================== ==========================================================================

The bench's journal gives each step's kind, its bands, the time from the
request to lock declared, the landing vctrl (mean of the last 10 reference cycles) and
the output cycles while gated. ``dvfs_trace.csv`` holds the ring frequency, gate, band,
N and lock of every reference period, which ``bench/plot_dvfs.py`` plots.

7.3 Results
-----------

The figures below come from ``signoff sim signoff/pll.toml model --corner C`` on commit
3d455af, with the model fitted to the blocks (schematic, charge_pump extracted). Every
step ended in declared lock at the requested ratio, and no output cycle passed the gate
while it was closed.

=========================== ======== ======== ======== =====================================
Figure                      tt       ss       ff       Note
=========================== ======== ======== ======== =====================================
dvfs_failures               0        0        0        cold start and 16 steps
steps_in_band               8        2        9
steps_across                8        14       7
dvfs_overshoot_pct          1.297    0.648    2.513
leg codes driven            3        6 to 8   2        with cp_en high
walk CPU (s)                109.7    134.7    107.3
fit CPU (min)               7.52     11.01    6.89     shared with the other model runs
cpu_min                     13.16    14.40    13.09    whole bench model
=========================== ======== ======== ======== =====================================

Bench dvfs, which ran the same walk on a fit of its own before it was folded into bench
model, gave in the CI run of commit d5569e6, whose model takes fine steps only at the pump pulses'
ends, printed the same failures (0 at every corner) and steps in band (8, 1 and 9),
cold starts of 18.31, 17.71 and 18.53 us, peak_overshoot_pct 1.298 at tt and 2.060 at
ff, and cpu_min 9.51, 11.78 and 9.33 at tt, ss and ff.

``doc/dvfs.png`` plots the tt run of bench model on commit 3d455af (``make dvfs_plot``),
with the ring frequency in grey while the output is gated. An earlier walk at ss
needed a second search on the step from 9 to 8 (Design failures, section 25).

The walk on one tt fit (a standalone fit with the schematic pump, decks of commit
44dcc08) was also run with the 2 ps edge steps of bench model. It took 738.6 CPU-s
against 166.0 at 20 ps over the same 191.7 us. Every relock agreed within 20 ns, every
landing within 0.1 mV, and the peak overshoot read 1.536 against 1.537 %.

Run as bench dvfs on a fit of its own, the walk took 11.2 to 14.8 CPU-minutes a corner,
and the fit 70 to 80 % of that. In bench model the walk adds 107 to 135 CPU-seconds a
corner to the shared fit and runs (table above). The lighter fit of bench dvfs, with whole
curves only on the bands the count rule can choose, is not used, because the drift
case's cold start needs every band's tuning curve.
