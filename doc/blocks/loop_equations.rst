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
blocks at the corner being judged. ``tabby/equations.py`` evaluates the loop at every
ratio N = 8 to 16 and at every band that the band search can keep for that ratio, and
reports the least bandwidth, the largest bandwidth and the least margin with the ratio
and band at which each occurs.

The filter impedance, the open-loop gain and the closed-loop phase transfer are::

    Z(s) = (1 + s R1 C1) / ( s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)) )
    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s Tref / 2)
    H(s) = G(s) / (1 + G(s))

Kvco is in Hz/V and is taken as kappa times N x 50 MHz, with kappa read from the fitted
tuning curve of the band at its lock point. Icp is the mean of the UP and DN currents at
the leg code that the leg table gives for that band and ratio. The factor exp(-s Tref/2)
is the sampling delay of the PFD (design review R2, R3).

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
r1, c1, c2       Admittance of the loop filter with hold low, fitted by the loop
                 filter bench's own function
divider_latency  Ring on band 0 at vmid through the prescaler and divider at N = 16,
                 fb loaded by the PFD, from rst falling to the first fb rising edge.
                 Each later fb period is checked to hold 16 ring edges
================ ==================================================================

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

3 Figures
=========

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
C2                        pF       0.601      0.659      0.543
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
