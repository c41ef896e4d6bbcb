.. ==============================================================================
.. loop_equations.rst : linear loop and the block fit behind it
.. ==============================================================================

==============
Loop equations
==============

1 Design
========

The bandwidth and phase margin rows are judged on the linear charge-pump loop of the
Tabby-Clock architecture, section 2, with every parameter fitted to the transistor
blocks at the corner being judged. Bench bandwidth (``bench/bandwidth.py``) fits what
the linear loop needs and evaluates it at every operating point that the logic can
drive at that corner. It prints the least bandwidth (``bw_min_mhz``), the greatest
bandwidth (``bw_max_mhz``) and the least margin (``pm_min_deg``), and its log names the
case of each.

The filter impedance, the open-loop gain and the closed-loop phase transfer are::

    Z(s) = (1 + s R1 C1) / ( s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)) )
    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s Tref / 2)
    H(s) = G(s) / (1 + G(s))

Kvco is in Hz/V and is taken as kappa times N x 50 MHz, with kappa read from the fitted
tuning curve of the band at its lock point. The factor exp(-s Tref/2) is the sampling
delay of the PFD (design review R2, R3). In bench bandwidth Icp is the mean of the UP
and DN currents of the pump's DC table at the driven leg code, interpolated at the lock
point. Bench model's own sweep (``equations.sweep``) takes Icp from its steady-pulsing
pump fit at the leg code of the nominal tap counts.

The bandwidth is the frequency at which ``|H|`` last falls through 1/sqrt(2). The last
crossing is used because the loop peaks above its zero, and ``|H|`` is checked to be 1 at
1 kHz. The phase margin is 180 degrees plus the phase of G at ``|G| = 1``, with the sampling
delay included. The search grid runs from 1 kHz to 1 GHz, and a loop whose -3 dB point
or crossover lies outside it fails.

A ratio at which the band search would end on an end band beyond its half-width makes
the sweep fail, because calibration fails there. Where two bands count within one edge
of each other at vmid, both are evaluated.

2 Fitted parameters
===================

``tabby/fit.py`` measures the blocks from transistor decks on the corner's netlist and
returns them as one fit. The decks are listed below. Every clock and code reaches the
blocks through kit cells, and each block is loaded by its own next stage.

================ ==================================================================
Parameter        Measurement
================ ==================================================================
band_freq        Ring fed by the bias block and loaded by the prescaler and
                 clock_buffer, one transient a band, vctrl stepped through 0.35 V,
                 vmid - 0.15 V, vmid, vmid + 0.15 V and 0.85 V. The ring starts for
                 two period bounds, each step is left to settle for one bound and
                 the rising edges of the next three bounds give the frequency
icp_up, icp_dn   Transistor PFD into the pump and the loop filter at the code's
                 lock point, fb 0.25 ns late and then early for ten cycles each at
                 50 MHz, the last four of each averaged. The slope of the line
                 through the two is Icp, split by the ratio of the DC currents at
                 the lock point (Loop model, section 3)
offset_charge    Intercept of that line (net charge a cycle at zero phase error)
                 less (Icp_up - Icp_dn) x reset_pulse. A model that drives its pump
                 for the PFD's pulse widths adds this charge during the overlap of
                 UP and DN
reset_pulse      Time UP and DN are both high, mean over the pump runs
late_threshold   The pfd bench's own offset sweeps, coarse in 100 ps steps from
                 0.4 to 1.2 ns and then in 10 ps steps, the smaller of the up_late
                 and dn_late thresholds
r1, c1, c2       Admittance of the vctrl node as the top wires it, fitted by the
                 loop filter bench's own function from 1 kHz to 10 MHz at each
                 point of section 2.1. c2 is the node's whole capacitance
filter_c2        The filter's own C2, fitted to the filter alone in the same deck
divider_latency  Ring on band 0 at vmid through the prescaler and divider at N = 16,
                 fb loaded by the PFD, from rst falling to the first fb rising edge.
                 Each later fb period is checked to hold 16 ring edges
================ ==================================================================

Bench bandwidth runs only part of this fit (``fit.measure_loop``). Every band is read
at vmid for the count rule, and the whole curve is read on each band that the rule can
choose for some N from 8 to 16 at that corner (``fit.candidate_bands``). The pump's
current table comes from ``fit.pump_current_deck`` at every leg code from 1 to 15,
with the bias block feeding the pump and the leg inputs driven through kit buffers as
in the top, so a fault in the pump's leg wiring reaches the table. Each code is swept
in vctrl with UP and then DN held on, and the table keeps 11 points from 50 mV above
ground to 50 mV below the supply. R1, C1 and C2 are the node's fit of section 2.1. The
bench runs no steady-pulsing pump transient, no late-bit sweep and no divider run, and
writes its fit to ``loop_fit.json`` in its run folder.

The pump runs use the loop's own 20 ns period. At 10 ns a pulse's switched nodes were
still recovering into the next cycle, which moved the next cycle's charge by up to 0.9
fC (Design failures, "Block fits"). Each leg code starts from its own operating point.
A leg switched on during a running transient leaves a tail of about 1 uA for tens of
nanoseconds, which would be read as charge.

The coarse late sweep only has to bracket each threshold on its 100 ps grid, so it runs
at ngspice's default relative tolerance, which takes about a third of the time points.
That tolerance can put a threshold one coarse step off, so the fine sweep keeps the
bench's 1e-4. The fine grid starts from the programmed coarse offsets. A side on which the fine
sweep finds its late bit set at the lowest offset or clear at the highest is swept on
its own for 100 ps further, three sweeps at most, and the search fails beyond that.

2.1 The vctrl node
------------------

The capacitance that the equations call C2 belongs to the whole vctrl node, and not
to the filter alone. The node deck (``node_deck`` in the loop filter bench) wires the
filter, the pump, the ring and the bias block as the top does, with the top's 8 fF
route on vctrl. Hold, UP and DN stay low, so the pump's follower sits in its locked
state with every leg steered into dummy. The leg code and band come from kit cells as
from the logic, and a source at vctrl holds the lock point and carries the 1 V AC
drive. A second copy of the filter on its own hold and vmid sources sits in the same
deck, so the filter's own C2 and the capacitance the other blocks add are read at the
same point. One ngspice process runs every point in turn, each an operating point and
a sweep from 1 kHz to 30 MHz at 20 points a decade, about 2.5 CPU-seconds a point.

Bench bandwidth measures the node at the lowest and the highest lock point of each leg
code among the driven cases of section 3, with the band of that case. Bench model and
bench loop measure it at each fitted code's lock point, with the band that calibration
picks for the first ratio giving that code. R1, C1 and C2 of the fit are those of the
point with the largest node C2, because more capacitance lowers the margin and widens
the bandwidth. Each point is logged with the filter's own C2, the added capacitance at
1 MHz and its mean from 10 MHz to 30 MHz, and the fit's residual.

The added capacitance rises with frequency. At tt it holds near 0.23 pF up to about
2 MHz and reaches 0.37 pF above 10 MHz, with a conductance dip of up to 4.6 uS near
10 MHz. The rise lies where the follower's loop crosses over (4.5 to 10 MHz), above
which dummy no longer follows vctrl and the follower's input pairs are no longer
bootstrapped. A fit of R1, C1 and C2 over the whole sweep leaves a relative residual
of 1.7 % rms at tt with the earlier 19.5 um capacitor, against the 1 % limit of the
filter's own fit. The node is therefore fitted from 1 kHz to 10 MHz, twice the
greatest bandwidth that the rows allow, with a residual limit of 3 %. The fit absorbs
the conductance dip into R1, which reads 2 to 3 % above the filter alone.

The choice was checked by hand at tt, outside signoff, on the netlist that bench
bandwidth ran on commit d474533 (C2's capacitor still 19.5 um), with the node at
0.573 V and code 7. The loop gain was computed with the measured admittance itself,
interpolated on the sweep, and with the fitted R1, C1 and C2. The table below lists
the margin for the tt bw_max case (Icp 8.03 uA, Kvco 714 MHz/V, N = 16) and a case of
higher gain (14 uA, 1.2 GHz/V, N = 13).

=========================== =========== ============ =========== ============
Node model                  Margin,     Bandwidth,   Margin,     Bandwidth,
                            bw_max      bw_max       high gain   high gain
=========================== =========== ============ =========== ============
Measured admittance         63.18 deg   2.117 MHz    40.78 deg   8.06 MHz
Fit to 5 MHz                63.08 deg   2.119 MHz    42.57 deg   8.01 MHz
Fit to 10 MHz (used)        62.60 deg   2.164 MHz    41.15 deg   7.92 MHz
Fit to 30 MHz               62.16 deg   2.186 MHz    40.23 deg   7.82 MHz
Filter alone                65.80 deg   2.024 MHz    48.49 deg   8.83 MHz
=========================== =========== ============ =========== ============

The fit to 10 MHz stays within 0.6 degrees of the measured node on the side of less
margin in the case that the rows see, and within 0.4 degrees in the high-gain case.
The filter alone overstates the margin by 2.6 to 7.7 degrees.

3 Driven operating points
=========================

The sweep (``equations.sweep_driven``) follows the logic's own rules in
``sweep/leg_table.py``. For every calibration ratio c from 8 to 16 and every band b
that the count rule can choose for it, the tap counts (low, high) are those a window
gives at 3/8 and 5/8 of VDD on the fitted curve. A tap count can read one edge high or
low by the window's phase (design review R27), so each count is also moved by -1, 0
and +1, and every pair whose high count stays above its low count is kept. For each
pair the sweep takes the ratio c itself and every ratio N that ``leg_table.in_band``
accepts with those counts, and the leg code is ``leg_table.leg_code(b, low, high, c,
N)``. Each case is evaluated at its own lock point, the vctrl at which band b runs at
N x 50 MHz, with Kvco and Icp read there.

A case whose code lies outside 1 to 15, whose lock point lies outside the tuning window
(0.35 to 0.85 V) or whose code carries no current in the table is one the logic drives,
so it is written to the log and the bench then fails with no figure. Cases that share
N, band and code share one evaluation.

4 Figures
=========

4.1 Bench bandwidth
-------------------

The figures below were printed by ``signoff sim signoff/pll.toml bandwidth --corner C``
at each corner on the working tree just before it was committed as e31f2ad, with the
same bench, fit and netlist sources. They are model figures, from the linear loop
fitted to the schematic blocks with the pump's extraction from its drawn layout, and
C2 is the node's (section 2.1). Each worst case gives N, the calibration ratio, the
band, the leg code, the count shift of the low and high tap, and the lock point.

========================= ======== ========== ========== ==========
Figure                    Unit     tt         ss         ff
========================= ======== ========== ========== ==========
bw_min_mhz                MHz      1.147      1.545      0.947
bw_max_mhz                MHz      2.082      3.726      1.624
pm_min_deg                degrees  62.64      62.52      55.46
bw_spread                 -        1.82       2.41       1.71
node_c2_pf                pF       0.612      0.654      0.551
filter_c2_pf              pF       0.283      0.309      0.256
R1 of the node fit        kOhm     24.58      27.53      22.09
Cases swept               -        225        114        327
Distinct N, band, code    -        38         46         42
Leg codes driven          -        2 to 4     5 to 10    2 to 3
Bands with whole curves   -        3 to 10,   1 to 9     5 to 11,
                                   12                    13, 15
CPU time of the bench     min      4.26       3.96       3.97
========================= ======== ========== ========== ==========

The worst cases are listed below. The shift is that of the low and the high tap count
against the nominal counts.

====== ============ ==== ==== ===== ===== ====== ======== ======== ============
Corner Figure       N    c    Band  Code  Shift  vctrl V  Icp uA   Value
====== ============ ==== ==== ===== ===== ====== ======== ======== ============
tt     bw_min, pm   15   13   5     3     -1 +1  0.7416   6.012    1.147 MHz,
                                                                   62.64 deg
tt     bw_max       16   16   3     4     +1 -1  0.5726   8.026    2.082 MHz
ss     bw_min       15   15   1     5     -1 +1  0.5021   12.059   1.545 MHz
ss     bw_max, pm   14   14   2     10    +1 -1  0.5498   24.102   3.726 MHz,
                                                                   62.52 deg
ff     bw_min, pm   9    8    15    2     -1 0   0.7557   3.766    0.947 MHz,
                                                                   55.46 deg
ff     bw_max       12   15   6     2     -1 -1  0.4689   3.777    1.624 MHz
====== ============ ==== ==== ===== ===== ====== ======== ======== ============

Every row is met at every corner. The least margin is at ff, where kappa is highest
and the code lowest. The ss bw_max case is a span read two counts narrow, which gives
code 10 where the nominal counts give 7.

The table below shows how the node moved the rows. The first column is the CI run of
commit b4a33a4, with C2 from the filter alone and its capacitor at 19.5 um. The second
is bench bandwidth on commit 3f70d92, which fits the node on the same 19.5 um
capacitor. The third is the table above, with the capacitor at 13 um.

============== ================= ================= =================
Figure         Filter alone,     Node, 19.5 um     Node, 13 um
               19.5 um
============== ================= ================= =================
pm_min_deg     62.16 / 62.87 /   60.39 / 57.05 /   62.64 / 62.52 /
               54.49             53.77             55.46
bw_max_mhz     2.024 / 3.620 /   2.157 / 3.711 /   2.082 / 3.726 /
               1.582             1.657             1.624
bw_min_mhz     1.125 / 1.511 /   1.167 / 1.601 /   1.147 / 1.545 /
               0.932             0.953             0.947
C2 used, pF    0.601 / 0.659 /   0.926 / 0.999 /   0.612 / 0.654 /
               0.543             0.833             0.551
============== ================= ================= =================

Each cell gives tt / ss / ff. The node on the 19.5 um capacitor took 5.8 degrees off
the ss margin, where the pm_min case runs near 3.7 MHz, and less at tt and ff, where
the least margin lies at the low-bandwidth end. The node's R1 reads 2 to 3 % above the
filter alone (section 2.1), so the bandwidths stay 2 to 3 % above the first column
with the node's C2 back near its design value.

These three columns take the pump's DC current as Icp. The equations now take each
driven code's charge slope within 50 ps of zero offset, 1.44 to 1.59 times the DC
current on the pump with scaled steering gates, and with it bandwidth_high read
5.92 MHz at ss. R1 and C1 were then set to 16.8 kOhm and 31.4 pF, and bench bandwidth
on commit 1eaadcc reads 1.177 / 1.520 / 0.978 MHz to 2.038 / 3.730 / 1.669 MHz with
least margins of 64.39 / 65.76 / 57.06 degrees at tt / ss / ff (Charge pump document,
section 5.4).

At ss the loop gain of the pm_min case computed with the measured admittance itself
(the two node points of code 10 of the run above, by hand with the same equations)
gives 63.65 to 64.13 degrees and 3.80 to 3.84 MHz, against 62.52 degrees and
3.726 MHz from the fit. The fit thus reads the margin 1.1 to 1.6 degrees low and the
bandwidth 2 to 3 % low at that case, which leaves 0.66 MHz to the 4.5 MHz limit.

4.2 Full fit
------------

The fitted values are shown below. Each comes from ``fit.measure`` run by hand at the
named corner with ``Setup.standalone`` and one worker, on the schematic blocks of the
working tree at the time of the run. The bandwidth and margin are model figures of
``equations.sweep`` on that fit.

========================= ======== ========== ========== ==========
Figure                    Unit     tt         ss         ff
========================= ======== ========== ========== ==========
Band, vctrl at 800 MHz    -, V     4, 0.568   1, 0.668   5, 0.595
kappa at that point       1/V      0.641      0.391      1.331
Icp up, dn at code 7      uA       11.70,     14.41,     10.84,
                                   10.34      12.53      9.78
Offset charge, code 7     fC       -2.06      -3.42      -1.17
Reset pulse               ps       475        659        339
Late threshold            ps       659        961        500
R1                        kOhm     23.99      26.92      21.42
C1                        pF       22.07      24.28      19.87
C2, filter alone          pF       0.601      0.659      0.543
Divider latency           ps       2049       1682       1138
bw_min_mhz (model)        MHz      1.01       0.75       1.72
at N, band                -        11, 9      16, 0      9, 13
bw_max_mhz (model)        MHz      1.27       1.07       2.19
at N, band                -        14, 5      13, 3      11, 10
pm_min_deg (model)        degrees  60.6       59.8       63.3
at N, band                -        11, 9      16, 0      9, 13
CPU time of the fit       min      10.6       9.5        13.2
========================= ======== ========== ========== ==========

The ring netlist changed between these runs, so the corners do not describe one ring,
and the figures must be taken again once the ring is settled. The CPU time is well over
the 4 minutes a corner that bench model allows for the fit. At tt it splits into the
ring (3.6 min), the pump (2.1 min), the late-bit sweeps (2.4 min) and the divider run
(2.4 min).

The divider latency depends on the ring's phase when rst falls, by up to one prescaler
cycle, and it is read at one release time only.
