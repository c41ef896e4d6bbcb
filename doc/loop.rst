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

The static phase error is the mean error over the last 20 cycles, printed only when
the means of the two halves of that window agree within 5 ps. The error still moves
slowly at the end of the run, so this is the error after 3 us and not a proven
settled value.

A diagnostic run, ``python3 bench/loop.py --offset-at VCTRL``, holds vctrl with a
source and drives the loop's own bias, PFD, pump and filter with reference and
feedback edges a set offset apart. It finds the offset at which the pump delivers no
net charge, which separates the PFD and pump from the rest of the loop. It is not
part of the loop bench's figures.

The figures are read from the reference and fb edges at the PFD inputs, at half the
supply, as below.

====================== ====================================================================
Figure                 Definition
====================== ====================================================================
initial_error_ps       fb edge minus reference edge on the first compared cycle
lock_us                time from the first compared reference edge to the edge from which
                       the error stays inside 250 ps to the end of the run, at least 20
                       more cycles
static_phase_error_ps  magnitude of the mean error over the last 20 cycles, with the
                       settling check above
power_mw               mean power of the IP's supply over the last 20 cycles
loop_cpu_s             CPU time of the closed run on one ngspice thread
====================== ====================================================================

2 Results
=========

The table below gives the figures at tt from
``signoff sim signoff/pll.toml loop --corner tt``, on the schematic with wire loads.
Calibration chose band 0 and a control voltage of 0.6548 V, and the divider's latency
from reset release was 2.104 ns.

====================== ========== =====================================================
Figure                 tt         Note
====================== ========== =====================================================
initial_error_ps       2073.6     fb lags the reference
lock_us                1.06       limit at most 10
static_phase_error_ps  84.6       limit at most 120 on the extracted pump, still
                                  tracking a slow drift at 3 us
power_mw               2.130      limit at most 14
loop_cpu_s             3919.8     closed run alone, calibration took 6.4 minutes more
====================== ========== =====================================================

At ss the same bench stops in calibration, because band 0 reaches only 657.9 MHz at
the top of the control range (0.84 V), so no loop figure exists there. The error peaks
at -399 ps near 0.7 us, enters the lock window at 1.06 us, peaks again at 96 ps near
2.2 us and falls slowly after that, while vctrl keeps rising by about 1.7 mV/us. The
plot is ``doc/lock_transient.png``, made by ``bench/plot_loop.py`` from the run folder.
