.. ==============================================================================
.. pll_ctrl.rst : loop control logic
.. ==============================================================================

=====================
Loop control pll_ctrl
=====================

1 Design
========

pll_ctrl is synthesisable SystemVerilog in ``rtl/`` and runs on clk_ref (50 MHz).
It starts the bias, finds the ring band by counting fb edges, loads the pump legs,
declares lock, gates the tile clock and steps the ratio. The only logic outside the
clk_ref domain is the fb edge counter of the band search. The files, one module
each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - ``pll_ctrl.sv``
     - Sequencer, band search, ratio change and the analog code registers
   * - ``fb_counter.sv``
     - Counter clocked by fb, with its window and done toggle
   * - ``lock_detect.sv``
     - Lock and loss-of-lock counters
   * - ``leg_table.sv``
     - Writable base leg code of each band, scaled by N
   * - ``sync2.sv``
     - Two-flop synchroniser
   * - ``leg_table_reset.svh``
     - Reset base codes, inverse ratios and half-widths, generated

The RTL passes ``verilator --lint-only -Wall`` with no warning and synthesises with
``yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`` with no error and no latch
(``make -f rtl/rtl.mk logic_lint logic_synth``).

2 Ports
=======

The ports are listed below. Every input except fb, up_late, dn_late and gate_closed
is synchronous to clk_ref.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - clk_ref
     - in
     - 50 MHz reference, which must run while rst_n is low
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released synchronously to
       clk_ref by the tile's reset logic
   * - n_target[4:0], n_req
     - in
     - Requested ratio N = 8 to 16 and its one-cycle strobe. A request outside 8 to 16 is ignored
   * - fb
     - in
     - Divider output, clocks the band counter
   * - up_late, dn_late
     - in
     - Late samplers of the PFD, synchronised by two flops each
   * - gate_closed
     - in
     - High while the clock_buffer holds its output low, synchronised by two flops
   * - cfg_we, cfg_addr[3:0], cfg_data[3:0]
     - in
     - Write of the base leg code of band cfg_addr
   * - band[3:0]
     - out
     - Ring band, 0 fastest and 15 slowest
   * - legs[3:0]
     - out
     - Pump legs, 1 to 15 units of 2 uA
   * - p[3:0], s
     - out
     - Divider ratio, N = 2P + S
   * - ratio_load
     - out
     - Toggles once, one cycle after p and s change
   * - div_rst
     - out
     - Holds the divider in reset, active high
   * - hold
     - out
     - Ties vctrl and C1 to vmid while high
   * - cp_en
     - out
     - Enables the PFD and pump
   * - clk_en
     - out
     - Opens the clock_buffer gate
   * - bias_en
     - out
     - Enables the bias block
   * - locked, cal_done, cal_fail
     - out
     - Lock, successful and failed calibration

3 Sequence
==========

3.1 Start-up
------------

In reset the band is 8, hold and div_rst are high, and cp_en and clk_en are low.
bias_en is high from reset, so the ring runs and flushes the clock_buffer's
synchroniser. After rst_n rises, 64 cycles are given to the bias. The ratio is then
taken from n_target, or from a request that arrived during the wait, and the band
search starts.

3.2 Band search
---------------

Each trial sets a band, waits 8 cycles and opens a window of 64 cycles. The window
and a trial tag cross into the fb domain through two flops. A new tag clears the
counter, the counter counts fb edges while the window is open, and it freezes when
the window closes. A single done toggle then crosses back through two flops, and the
count is read only after it arrives. A window whose toggle has not arrived 32 cycles
after it closed reads as zero, so a stopped divider looks slow. A count above 64 means
the ring is too fast at vmid and a slower band is needed.

Four successive-approximation steps from band 8 find the fastest band that still
counts above 64. A fifth trial measures the neighbour that the steps did not measure,
and the band whose count is nearer 64 is kept, the faster on a tie. The whole search
takes about 8 us.

The lock window of a band is its count range for vctrl within vmid +/- 0.15 V. Its
half-width in counts is 64 (1 - exp(-0.15 kappa)), with kappa the band's gain over the
lock window at tt, and is 6 on band 0, 7 on bands 1 and 2 and 8 on bands 3 to 15 with
the present table. The search ends as follows:

* Band 0 with a count below 64 minus its half-width, or band 15 with a count above 64
  plus its half-width, sets cal_fail. bias_en falls, div_rst rises and the output
  stays off.
* An inner band whose count lies beyond its half-width starts the search once more,
  because a trial read while fb stopped leaves it on a wrong branch. The second result
  is taken.
* Otherwise hold falls, the legs are loaded, cp_en and cal_done rise, and the product
  of the count and N is stored for the ratio change.

3.3 Lock
--------

The lock detector counts only while cp_en is high, and ignores the first 3 cycles
after cp_en rises or the ratio changes, which still hold samples taken before. Lock is
declared after 32 consecutive cycles with neither late bit set. It is lost after 4
consecutive cycles with one set. clk_en rises at the first lock and stays high through
later relocks. Loss of lock, or no lock within 1024 cycles after the pump starts or
the ratio changes, starts a gated search.

3.4 Ratio change
----------------

A request is taken at once only while the pump runs after a successful calibration.
The new count at vmid is predicted from the stored product as count x N_old / N_new.
If it lies within the band's half-width, only p and s change, ratio_load toggles on
the next cycle, lock is cleared and the loop relocks with the output running.
Otherwise the request is handled as a recalibration.

A request during start-up, during a search or after cal_fail is latched, and the
latest one is served by a full search when the current step ends. After cal_fail the
bias is restarted first.

3.5 Gating
----------

On a recalibration clk_en falls first, and band, legs and hold keep their values until
gate_closed is seen high. The same holds for a reset while running. clk_en and cp_en
are cleared by rst_n at once, while band, legs and hold have no asynchronous reset and
take their reset values only after gate_closed is seen. The gate synchroniser itself
is kept out of reset for that reason.

4 Registers
===========

The leg table holds one writable 4-bit base code for each band. The legs driven are
given by

  legs = clamp((base x N x recip + 512) >> 10, 1, 15)

where recip is 1024 x 50 MHz over the band's frequency at vmid. The pump current then
follows N over the band's own ratio at vmid, which holds Icp x kappa x R1 steady as
kappa falls with frequency inside a band. The reset base code is round(7 x 0.55 / kappa)
(7 legs at 0.55 /V being the nominal loop gain), and it is written through cfg_we,
cfg_addr and cfg_data. recip and the half-width are constants.

The reset values are generated by ``python3 -m sweep.leg_table`` (``make -f
rtl/rtl.mk leg_table``) from the printed output of the oscillator bench at tt, which
must be run first with ``signoff sim signoff/pll.toml vco --corner tt``. The values now
in ``rtl/leg_table_reset.svh`` come from the ring of this release, and some of them
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 12 12 16

   * - Band
     - MHz at vmid
     - kappa (1/V)
     - Base
     - recip
     - Half-width
   * - 0
     - 1092.90
     - 0.704
     - 5
     - 47
     - 6
   * - 4
     - 749.00
     - 0.868
     - 4
     - 68
     - 8
   * - 8
     - 520.49
     - 0.909
     - 4
     - 98
     - 8
   * - 12
     - 391.56
     - 0.915
     - 4
     - 131
     - 8
   * - 15
     - 328.57
     - 0.910
     - 4
     - 156
     - 8

The same rule is given in Python as ``sweep.leg_table.leg_code(band, n)``, which reads
the generated include, and ``tests/test_logic.py`` compares it with the RTL in Icarus.

5 Verification
==============

5.1 Testbench
-------------

``python3 bench/logic.py`` (``make -f rtl/rtl.mk logic``) compiles the RTL with
``iverilog -g2012`` and runs every case of ``tests/cases/logic_cases.json`` in vvp. The
testbench closes the loop around a behavioural model: a ring whose frequency is the
band's frequency at vmid times exp(kappa (vctrl - vmid)), a divider that loads P and S
at a reload after ratio_load, a tri-state PFD with a 0.35 ns reset, a pump of 2 uA a leg
into R1 = 24 kOhm and C1 = 22 pF, late samplers with a 0.6 ns threshold, and the
clock_buffer's three flops and latch. The model takes 50 ps steps, and C2 is left out,
so each pump pulse moves the ring by the full R1 step. The band frequencies are the tt
ones of this release's ring, scaled in some cases, with kappa = 0.85 /V.

Every case also checks that band and hold never change while gate_closed is low, that
every count read lies within 1.5 of the model's count for that band, and that no output
is unknown at the end. A case with a failed check is printed as a miss and counted in
failures. The cases and their results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Case
     - What is checked
     - Result
   * - cold_n8, cold_n16
     - Cold start to lock at N = 8 and 16 on the nearest band, vctrl inside 0.35 to 0.85 V
     - pass, 10.1 and 11.2 us
   * - cal_fail_n16
     - Ring scaled by 0.6: cal_fail set, clk_en and cp_en never rise, no output edge
     - pass
   * - end_band_15_n8, end_band_15_n8_edge
     - Band 15 at 412 and 434 MHz (count 66 and 69.5) is kept and locks
     - pass
   * - end_band_15_beyond
     - Band 15 at 450 MHz (count 72) sets cal_fail
     - pass
   * - end_band_0_n16
     - Band 0 at 755 MHz (count 60.4) is kept and locks
     - pass
   * - fb_stopped_in_search
     - fb stopped from 3.5 to 5 us, one window times out, final lock on the right band
     - pass
   * - fb_dead
     - fb never runs: every window times out and cal_fail is set
     - pass
   * - in_band_16_15_16
     - N = 16 to 15 and back in band 4: no search, clk_en stays high, relock
     - pass, 2.1 and 2.3 us
   * - cross_band_8_10, cross_band_13_9
     - Gated change across bands, no output period under 95 % of the old one
     - pass, 9.9 and 9.5 us
   * - request_after_fail
     - Request for N = 12 after cal_fail ends in lock
     - pass
   * - request_during_search
     - Requests for N = 9 then 11 during the first search end in lock at 11
     - pass
   * - loss_and_recalibration
     - Ring slowed to 0.6 while locked: loss, gated search, one more clk_en rise, lock
     - pass
   * - reset_while_running
     - rst_n low for 200 ns while running, no short period, lock again
     - pass
   * - fb_phase_sweep
     - Cold start at N = 11 with the ring started at 8 phases of clk_ref
     - pass
   * - reset_values
     - Reset test values (section 5.2)
     - pass

The last run printed failures = 0, cases = 18 and reset_unknowns = 0 in 46 s of CPU
time. The peak output frequency during the in-band step from 750 to 800 MHz is
894.5 MHz (peak_inband_mhz), which the tile's timing must cover. This peak comes from
the model without C2, so it is an upper estimate.

5.2 Reset test
--------------

``bench/logic/tb_reset.sv`` starts with every flop unknown and rst_n low, with the ring
model running. It counts unknown output bits 400 ns into reset, 100 ns after release
and 400 ns into a second reset 20 us later, and checks the reset values of section 3.1.
It prints reset_unknowns, which is 0.

5.3 Planted fault
-----------------

``tests/faults/fault_band_search.patch`` keeps a search bit when the count is not above
64. Applied to a copy, it makes the testbench print failures = 17 of 18 cases.

6 Co-simulation
===============

``tabby.cosim.pll_ctrl_lines(workdir, nets, vdd, prefix)`` compiles the RTL with a flat
wrapper of one port a bit and returns ngspice lines: adc_bridges at vdd/2 with 1 ps
delays, the d_cosim instance on Icarus (``simulation="ivlng"``) and dac_bridges from 0
to vdd with 20 ps edges. nets maps port bits such as n_target0 or band3 to deck nets.
Every input but the leg-table writes must be named, the writes are tied low, and an
output that is not named gets the net PREFIX_BIT. Note that rst_n must rise after
t = 0, or the Verilog sees no reset edge.
