.. ==============================================================================
.. loop.rst : transistor loop bench, method and results
.. ==============================================================================

====================
Transistor loop test
====================

1 Method
========

The loop bench runs the whole IP in transistors, every block of ``spice/`` wired by
``tabby_pll.spice``, at 800 MHz with N = 16 (P = 8, S = 0) and the nominal pump code 7.
The reference is a 50 MHz pulse with 50 ps edges through an sg13g2_inv_1 and an
sg13g2_inv_2. Static codes reach the IP through sg13g2_inv_1 cells from the bench's own
supply, and clk_out drives 200 fF with the output enabled.

The bench first calibrates as the logic will. It forces vctrl to vmid, runs the ring for
45 ns on each trial band of a binary search, keeps the nearer of the two bands around
800 MHz, and then finds the control voltage for 800 MHz by the secant method. The last
calibration run also gives the divider's latency from reset release to its first fb
edge.

The closed run presets vctrl and every node of the loop filter to that voltage, holds the
PFD and pump off, and releases the divider reset so that the first fb edge lags its
reference edge by 2 ns. The PFD is enabled half a reference period before that edge. The
run lasts 150 reference cycles at a 25 ps maximum step (method trap).

The static phase error is the offset at which the pump delivers no net charge, since
that is where the loop settles. The closed run cannot show it directly, because its
slow tail is still moving after 150 cycles. A second deck holds vctrl at the calibrated
voltage with a source and drives the loop's own bias, PFD, pump and filter with
reference and feedback edges a set offset apart (the feedback through two sg13g2_inv_1,
about the drive of the divider's output flop). The charge into the source over three
cycles gives the net charge a cycle. Two runs at -50 and +150 ps bracket zero charge,
and false-position steps follow until the charge left over is worth less than 1 ps.

The figures are read from the reference and fb edges at the PFD inputs, at half the
supply, as below.

====================== ====================================================================
Figure                 Definition
====================== ====================================================================
initial_error_ps       fb edge minus reference edge on the first compared cycle
lock_us                time from the first compared reference edge to the edge from which
                       the error stays inside 250 ps to the end of the run, at least 20
                       more cycles
static_phase_error_ps  magnitude of the zero-charge offset between the PFD inputs
end_error_ps           magnitude of the mean closed-loop error over the last 20 cycles,
                       printed only when the means of the two halves of that window agree
                       within 5 ps
power_mw               mean power of the IP's supply over the last 20 cycles
loop_cpu_s             CPU time of the closed run on one ngspice thread
====================== ====================================================================

2 Results
=========

LOOP_RESULTS
