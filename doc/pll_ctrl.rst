.. ==============================================================================
.. pll_ctrl.rst : loop control logic
.. ==============================================================================

=====================
Loop control pll_ctrl
=====================

1 Design
========

pll_ctrl is synthesisable SystemVerilog in ``rtl/`` and runs on clk_ref (50 MHz).
It starts the bias, finds the ring band by counting fb edges, measures that band's
tuning span at two preset taps, loads the pump legs from the span, declares lock,
gates the tile clock and steps the ratio. The only logic outside the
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
   * - ``span.sv``
     - Products of the two tap counts, in-band test and the span's reciprocal
   * - ``leg_table.sv``
     - Writable base of each band, scaled by N and the span's reciprocal
   * - ``sync2.sv``
     - Two-flop synchroniser
   * - ``leg_table_reset.svh``
     - Reset base codes and the span constants, generated

The RTL passes ``verilator --lint-only -Wall`` with no warning and synthesises with
``yosys -p "read_slang ...; synth -top pll_ctrl"`` with no error and no latch
(``make -f rtl/rtl.mk logic_lint logic_synth``). The stock flow (``signoff sim
signoff/pll.toml flow`` on the RTL of commit 1d824f0) routed it with no violation in
47,309 um2 of placed cells, up from 32,387 um2 before the span, with setup and hold
slack of 1.705 and 0.278 ns at the slow corner and 1.882 and 0.113 ns at the fast
corner, in 6.53 CPU-minutes.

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
     - Ties vctrl and C1 to the preset level while high
   * - preset_lo, preset_hi
     - out
     - Preset level while hold is high: vmid with both low, 3/8 of VDD with preset_lo,
       5/8 of VDD with preset_hi. Never both high, and low whenever hold is low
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

Four successive-approximation steps from band 8 find the slowest band that still
counts above 64. A fifth trial measures the neighbour that the steps did not measure,
and the band whose count is nearer 64 is kept, the faster on a tie. The first trial
after the loop has run waits 112 cycles instead of 8, because vctrl may start up to
VDD/4 from vmid. The search takes about 8 us.

3.3 Span
--------

The chosen band is then counted twice more with hold high, first with preset_lo and
then with preset_hi. Each tap read waits 112 cycles (2.24 us) for C1 to reach the tap
through the hold switch and opens the same 64-cycle window. The step to the high tap
settles within 1 mV in 1.96 us at ss with C1 at 31.4 pF (Loop filter document,
section 5), so the wait keeps about 14 % in hand. Both presets then fall, and
vmid is preset for another 112 cycles while the span's reciprocal is divided out. The
span takes about 9.4 us, and a cold start reaches lock in 20.7 to 20.9 us (section 5.1).

The taps lie at vmid -/+ VDD/8, which is the lock window (vmid -/+ 0.15 V) at 1.2 V,
-/+ 0.1425 V at 1.14 V and -/+ 0.1575 V at 1.26 V. The counts at the low tap, vmid and
the high tap (count_low, the search count and count_high) give the verdict below:

* If count_low < search count < count_high does not hold, or a tap window timed out,
  a window was misread (for example while fb stopped). The search and span run once
  more, and a second misread sets cal_fail.
* The target is reachable if count_low < 64 < count_high, so it clears each tap count
  by one. This is the in-band rule of section 3.5 at the calibration ratio, and a
  request for that ratio is then taken in band.
* On band 0 or band 15 the target must only lie inside the span, count_low <= 64 <=
  count_high, because no band lies beyond an end band. A target on a tap count locks
  at that tap. Beyond the span the end band cannot lock inside the lock window, and
  cal_fail is set. bias_en falls, div_rst
  rises and the output stays off.
* If the target is not reachable on an inner band, the search runs once more, and the
  second result is taken even if it is still not reachable. A request for the same
  ratio is then not in band and runs the search again.
* Otherwise hold falls, the legs are loaded, and cp_en and cal_done rise.

The products count_low x N and count_high x N are kept with the calibration ratio N
for the ratio change and the leg code.

3.4 Lock
--------

The lock detector counts only while cp_en is high, and ignores the first 3 cycles
after cp_en rises or the ratio changes, which still hold samples taken before. Lock is
declared after 32 consecutive cycles with neither late bit set. It is lost after 4
consecutive cycles with one set. clk_en rises at the first lock and stays high through
later relocks. Loss of lock, or no lock within 200 cycles (4 us) after the pump starts
or the ratio changes, drops clk_en and starts a gated search.

3.5 Ratio change
----------------

A request is taken at once only while the pump runs after a successful calibration.
With the calibration ratio N and the kept products, a request for N' is in band if

  count_low x N + N <= 64 x N' <= count_high x N - N

so the target clears each tap by one count, which covers a count that reads one edge
high or low. The loop then lands between the taps, which is inside the lock window at
1.2 V and 1.14 V. At 1.26 V the taps lie 7.5 mV outside it, so a step can land up to
7.5 mV beyond vmid +/- 0.15 V there.
Only p and s change, ratio_load toggles on the next cycle, lock is cleared and the
loop relocks with the output running. Otherwise the request is handled as a
recalibration. The products do not depend on the ratio, so a later in-band step is
judged against the same span.

A request during start-up, during a search or span, or after cal_fail is latched, and
the latest one is served by a full search when the current step ends. Taking it clears
the second run of section 3.3, so the new ratio's search gets its own. After cal_fail
the bias is restarted first, and not before it has been off for 200 reference cycles
(4 us). bias_en is set by rst_n, so a reset while the bias is off after cal_fail
restarts it at once. The ring re-arms its start-up bypass from the enable whenever the
bias is off (Ring oscillator document, section 4), so neither restart waits for the
ring, and the 200 cycles are margin. A failed calibration is the only time the
controller turns the bias off.

3.6 Gating
----------

On a recalibration clk_en falls first, and band, legs and hold keep their values until
gate_closed is seen high. The same holds for a reset while running. clk_en and cp_en
are cleared by rst_n at once, while band, legs and hold have no asynchronous reset and
take their reset values only after gate_closed is seen. The gate synchroniser itself
is kept out of reset for that reason. preset_lo and preset_hi are cleared by rst_n at
once, which only moves the preset to vmid.

4 Registers
===========

The leg table holds one writable 4-bit base code for each band. The legs driven are
given by

  recip = min((26624 + W / 2) / W, 4095)

  legs = clamp((base x N' x recip + 2048) >> 12, 1, 15)

where W = (count_high - count_low) x N is the span in products, both divisions are
integer, and N' is the ratio in use. The reciprocal is divided by a 17-step restoring
divider after the span. With the reset base of 8 the rule holds legs x (count_high -
count_low) at 52 at the calibration ratio, which sets Icp x Kvco / N to about
271 uA MHz/V (2 uA x 52 x 50 MHz over 64 x 0.3 V) at every corner. A gain of 78 put
the model's bandwidth at 3.8 to 4.4 MHz at ss with the pump fitted from steady pulsing
(bench model in an unfinished CI run of commit a3e6189),
close to the 4.5 MHz limit, so 52 aims at the middle of the range. Each base step is
one eighth of that gain, and bases are written through cfg_we, cfg_addr and cfg_data.
Before the first span the reciprocal is 104, the typical value at N = 16 of band 3,
the band nearest 800 MHz.

The reset values are generated by ``python3 -m sweep.leg_table`` (``make -f
rtl/rtl.mk leg_table``) from the printed output of the oscillator bench at tt, which
must be run first with ``signoff sim signoff/pll.toml vco --corner tt``. The include
now committed was generated from the tt output of that bench at commit 84ce5e1, whose
band frequencies and kappa equal those of the earlier include. The span carries each
band's gain, so every band resets to the same base. The typical tap counts and codes,
taken with ln f straight across the lock window, are listed below for some bands.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 8 12 12 12 10

   * - Band
     - MHz at vmid
     - kappa (1/V)
     - N
     - count_low
     - count_high
     - recip
     - legs
   * - 0
     - 1092.90
     - 0.704
     - 16
     - 79
     - 97
     - 92
     - 3
   * - 3
     - 820.47
     - 0.832
     - 16
     - 58
     - 74
     - 104
     - 3
   * - 8
     - 520.49
     - 0.909
     - 10
     - 58
     - 76
     - 148
     - 3
   * - 12
     - 391.56
     - 0.915
     - 8
     - 55
     - 72
     - 196
     - 3
   * - 15
     - 328.57
     - 0.910
     - 8
     - 46
     - 60
     - 238
     - 4

At ss, where kappa over the lock window is 0.37 to 0.49 /V, the span is about half as
wide and the codes are about twice the typical ones. The same rule is given in Python as
``sweep.leg_table.leg_code`` and ``in_band``, which read the generated include, and
``tests/test_logic.py`` compares them with the RTL in Icarus. ``tabby.fit.leg_code``
reads the tap counts from a fit's tuning curves, so the model runs each corner on its
own codes.

5 Verification
==============

5.1 Testbench
-------------

``python3 bench/logic.py`` (``make -f rtl/rtl.mk logic``) compiles the RTL with
``iverilog -g2012`` and runs every case of ``tests/cases/logic_cases.json`` in vvp. The
testbench closes the loop around a behavioural model: a ring whose frequency is the
band's frequency at vmid times exp(kappa (vctrl - vmid)), a divider that loads P and S
at a reload after ratio_load, a tri-state PFD with a 0.35 ns reset, a pump of 2 uA a leg
into R1 = 24 kOhm and C1 = 22 pF (the filter's first values, where it now has 16.8 kOhm
and 31.4 pF), late samplers with a 0.66 ns threshold, and the
clock_buffer's three flops and latch. The model takes 50 ps steps, and C2 is left out,
so each pump pulse moves the ring by the full R1 step. While hold is high, vctrl and
C1 approach the level that preset_lo and preset_hi choose with a time constant of
0.2 us. The ring runs at its band's frequency as soon as bias_en rises, because the
ring re-arms its start-up bypass during any time with the bias off, so no start-up
wait is modelled. The band frequencies are the tt ones of this release's ring, scaled
in some cases, with kappa = 0.85 /V.

Every case also checks that band and hold never change while gate_closed is low, that
every count read lies within 1.5 of the model's count for that band and tap, that no
tap is chosen while hold is low, and that no output is unknown at the end. A case with a failed check is printed as a miss and counted in
failures. The cases and their results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Case
     - What is checked
     - Result
   * - cold_n8, cold_n16
     - Cold start to lock at N = 8 and 16 on the nearest band, vctrl inside 0.35 to 0.85 V
     - pass, 20.9 and 20.7 us
   * - cal_fail_n16
     - Ring scaled by 0.6: cal_fail set, clk_en and cp_en never rise, no output edge
     - pass
   * - end_band_15_n8, end_band_15_n8_edge
     - Band 15 at 412 and 447 MHz (count 65.9 and 71.5) is kept and locks
     - pass
   * - end_band_15_beyond
     - Band 15 at 463 MHz (count 74.1, low tap above 64) sets cal_fail
     - pass
   * - end_band_15_at_tap
     - Band 15 at 456 MHz (low tap count 64.3, read as 64) locks on band 15, because an
       end band keeps its whole span
     - pass
   * - same_ratio_15_n8
     - Band 15 at 447 MHz (low tap count 62.9): lock at N = 8, then two requests for
       N = 8 are taken in band with no search and clk_en kept high
     - pass, relock 0.65 us
   * - end_band_0_n16
     - Band 0 at 755 MHz (count 60.4) is kept and locks
     - pass
   * - fb_stopped_in_search
     - fb stopped from 3.5 to 5 us, one window times out, final lock on the right band
     - pass
   * - fb_dead
     - fb never runs: every window times out, the span reads as misread twice and
       cal_fail is set
     - pass
   * - in_band_16_15_16
     - N = 16 to 15 and back in band 3: no search, clk_en stays high, relock
     - pass, 2.1 and 2.3 us
   * - cross_band_8_10, cross_band_13_9
     - Gated change across bands, no output period under 95 % of the old one
     - pass, 20.9 and 21.7 us
   * - request_after_fail
     - Request for N = 12 after cal_fail ends in lock
     - pass
   * - restart_after_fail
     - Request for N = 12 in the cycle after cal_fail: bias_en stays low at least 4 us,
       then lock
     - pass
   * - reset_after_fail
     - rst_n low for 100 ns from 0.5 us after cal_fail, with n_target = 12: bias_en high
       in reset, the first trial's count within 1.5 of the ring's settled count, lock
     - pass, first window 1.58 us after bias_en, band 8 read 33 against 33.31
   * - retry_then_request
     - fb stopped through the first span read at N = 12, so the search runs again. A
       request for N = 9 during that search is served by its own search, whose span is
       also misread, and the second run for N = 9 ends in lock with cal_fail never set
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
   * - relock_limit_16_15
     - In-band step 16 to 15 with a late bit held high: clk_en falls 200 cycles after
       the request, a gated search runs, and the loop locks once the bit clears
     - pass, clk_en fell after 4.05 us
   * - ss_span_walk_037, ss_span_walk_049
     - Ring scaled by 0.78 with kappa 0.37 and 0.49 /V (the ss range): cold start at
       N = 16, then 15, 16, 15, 14 and down to 8 and back to 11. Every step kept in
       band must land with vctrl within vmid +/- 0.15 V, keep its band and the output
     - pass. 3 and 4 steps in band, 10 and 9 searched, worst landing 0.107 and
       0.110 V from vmid, worst relock 2.27 and 2.27 us
   * - reset_values
     - Reset test values (section 5.2)
     - pass

The run of ``signoff sim signoff/pll.toml logic`` on the RTL of commit 1d824f0
with the 112-cycle preset wait, committed next as the preset change, printed
failures = 0, cases = 26 and reset_unknowns = 0 in 137 s of CPU time. The gated band
changes in the table come from that run, the cold starts from the same bench on commit
a16f296, whose RTL is that of commit 4a8d9d4, and the other times from the run of
commit 1d824f0. The case
retry_then_request, run alone on the RTL of commit d474533, where a request left the
second run spent, missed, because the search for N = 9 set cal_fail at its first
misread span. With the one-count clearance on end bands as well (commit 1d824f0),
the search for N = 16 in bench model's ratio walk at ss chose band 0 and set cal_fail
(signoff sim model at ss on commit ec411a6), with 800 MHz at band 0's edge. An end
band now keeps its whole span (commit 4a8d9d4), and
end_band_15_at_tap checks that it locks there. The peak output frequency during the in-band
step from 750 to 800 MHz is 900.9 MHz (peak_inband_mhz), which the tile's timing
must cover. This peak comes from the model without C2, so it
is an upper estimate. With a test of the earlier kind put in place of the span rule
in a copy of the RTL (the target within the typical half-width of 8 counts of the
span's middle product), the walk at kappa 0.37 /V took 9 steps in band, and 4 of them
landed 0.17 to 0.35 V from vmid.

5.2 Reset test
--------------

``bench/logic/tb_reset.sv`` starts with every flop unknown and rst_n low, with the ring
model running. It counts unknown output bits 400 ns into reset, 100 ns after release
and 400 ns into a second reset 20 us later, and checks the reset values of section 3.1.
preset_lo and preset_hi are among the outputs counted and must be low in reset. It
prints reset_unknowns, which is 0.

5.3 Planted fault
-----------------

``tests/faults/fault_band_search.patch`` keeps a search bit when the count is not above
64. Applied to a copy of commit 1d824f0, it makes ``signoff sim signoff/pll.toml
logic`` print failures = 24 of 26 cases (only fb_dead and reset_values pass), so row
logic_failures is missed, in 327 s of CPU time.

6 Co-simulation
===============

``tabby.cosim.pll_ctrl_lines(workdir, nets, vdd, prefix)`` compiles the RTL with a flat
wrapper of one port a bit and returns ngspice lines: adc_bridges at vdd/2 with 1 ps
delays, the d_cosim instance on Icarus (``simulation="ivlng"``) and dac_bridges from 0
to vdd with 20 ps edges. nets maps port bits such as n_target0 or band3 to deck nets.
Every input but the leg-table writes must be named, the writes are tied low, and an
output that is not named gets the net PREFIX_BIT. Note that rst_n must rise after
t = 0, or the Verilog sees no reset edge.
