.. ==============================================================================
.. datasheet.rst : Tabby-Clock tile clock PLL datasheet
.. ==============================================================================

=========================================
Tabby-Clock: tile clock PLL, IHP SG13G2
=========================================

1 Description
=============

Tabby-Clock is an integer-N charge-pump PLL for the tiles of a many-tile
accelerator on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by N = 8 to 16
into a 400 to 800 MHz tile clock, and each tile carries its own copy. A three-stage
current-starved ring with a 16-band capacitor bank runs at the output frequency,
and a TSPC 2/3 prescaler with program and swallow counters closes the loop. The
charge pump steers four binary legs of 2 uA through complementary transmission
gates into a second-order passive filter. The control logic pll_ctrl, in
synthesisable SystemVerilog on the reference clock, starts the bias, calibrates the
band by counting feedback edges, loads the pump legs for the band and ratio,
declares lock, gates the tile clock and steps the ratio.

The blocks are listed below with their own documents.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - bias
     - Beta multiplier with start-up, currents to pump and ring, vmid to the filter
   * - pfd
     - Tri-state phase detector with a delayed reset and two late samplers
   * - charge_pump
     - Four binary legs switched by transmission gates, a follower that holds the idle
       side at vctrl
   * - loop_filter
     - R1, C1 and C2 with hold switches that preset vctrl and C1 to vmid
   * - ring_vco
     - Three-stage current-starved ring with a 16-band capacitor bank
   * - prescaler, divider
     - TSPC 2/3 prescaler, program and swallow counters, N = 2P + S
   * - clock_buffer
     - Glitch-free output gate with gate_closed and the 200 fF output driver
   * - pll_ctrl
     - Start-up sequencer, band search, lock detector, leg table and ratio change

2 Pins
======

The pins of the IP, the analog top and pll_ctrl together, are listed below. Every
input is synchronous to clk_ref, and rst_n only in its release. pll_ctrl has no reset
synchroniser of its own, and the flow times the release against clk_ref with a 4 ns
input delay.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Pin
     - Dir
     - Function
   * - clk_ref
     - in
     - 50 MHz reference, which must run while rst_n is low
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released synchronously to
       clk_ref
   * - n_target[4:0], n_req
     - in
     - Requested ratio N (8 to 16) and its strobe
   * - cfg_we, cfg_addr[3:0], cfg_data[3:0]
     - in
     - Write of the base leg code of one band
   * - clk_out
     - out
     - Tile clock, N x 50 MHz into 200 fF, held low while gated
   * - locked
     - out
     - Lock declared by the lock detector
   * - cal_done, cal_fail
     - out
     - Band calibration finished, or failed with the output left off
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

3 Operating points
==================

The IP is specified at the three corners below, where section 6 gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 34

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
   * - tt
     - typical
     - 1.20
     - 25
     - typical
   * - ss
     - slow
     - 1.14
     - 125
     - worst case
   * - ff
     - fast
     - 1.26
     - -40
     - best case

The specification's range is 1.14 to 1.26 V and -40 to 125 C, and at its crossings
(Corner crossings document, runs outside CI) band_overlap is missed at ff, 1.14 V and
125 C with 4.34 % against 5 % (bench vco on commit 74732e1), while at ss, 1.14 V and -40
C bench vco, drift, cp and model stop before reading their rows, and at ff, 1.26 V and
-40 C with worst-case passives bench bias fails because the ring's start-up bypass opens
after the first band trial's window.

The output frequency is N x 50 MHz for N = 8 to 16, so 400 to 800 MHz in steps of
50 MHz. The band search chooses the ring band for each ratio, and the leg table sets
the pump current for that band and ratio so that the loop gain stays near its
nominal value.

4 Start-up
==========

After rst_n rises, pll_ctrl gives the bias 64 reference cycles, then searches the
16 bands with vctrl held at vmid. Each trial counts feedback edges over 64 cycles,
and four binary steps with a fifth trial between neighbours choose the band whose
count lies nearest 64. An end band whose count lies beyond its half-width sets
cal_fail, turns the bias off and leaves the output off. A later request restarts the
bias only after it has been off for 200 reference cycles. The ring re-arms its
start-up bypass from the bias enable within 11 ns of the bias going off, so this wait
is margin, and a reset restarts the bias at once. Otherwise the chosen band is counted again with
vctrl held at vmid - 0.15 V and vmid + 0.15 V, which gives the band's span in counts
at the corner the tile is on. The span sets the in-band limits and the leg code,
which holds legs x span near a fixed loop gain. Then hold falls, the legs are loaded,
the pump starts, and clk_en rises when the lock detector declares lock (32 cycles with
neither late bit set). The cold start to clk_en at N = 16 is the row cold_start of
section 6. The sequence is given in full in the pll_ctrl document, section 3.

5 Frequency steps
=================

A new ratio is requested with n_target and n_req. If the count that the new ratio
needs lies inside the span measured at calibration, with one count of guard at each
end, only P, S and the leg code change and the loop relocks with the output running
(row relock of section 6). A relock that declares no lock within 200 reference cycles
drops clk_en and runs the gated search. During an
in-band step up the output frequency passes the new target before it settles, and
the peak is reported as dvfs_overshoot, because the tile's timing must cover it.
Otherwise the output is gated first, clk_en falls, and band, legs and hold change
only after gate_closed is seen, so the tile never receives a period shorter than
95 % of the old one. The band search then runs for the new ratio, and the output
returns after relock. A request during a search or after cal_fail is latched and
served by a full search.

6 Results
=========

The jitter figure is an estimate from the ring's impulse sensitivity, found from
charge kicks in a transient, and the device noise of .noise runs, shaped by the loop
model fitted at that corner (block document of the jitter bench). The reference spur
is estimated from the vctrl ripple at the settled offset by the narrow-band FM
relation (block document of the spur bench). The lock rows start from a 2 ns phase
step, while in the product the divider runs free after the band search, so the phase
error when the pump starts is arbitrary.

.. include:: results.rst

7 Area
======

The placed area of pll_ctrl is that of bench flow in the CI run of commit 05eb156, and
the pump's is that of its drawn layout.

.. include:: area.rst

8 Plots
=======

The plots below are committed with the sources. Each was made by the run named in
the table.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - File
     - Content
     - Run
   * - ``tuning_curves.png``
     - Ring frequency against vctrl on every band, tt
     - ``python3 bench/vco.py --plot``, schematic
   * - ``lock_transient.png``
     - Whole transistor loop at tt from a 2 ns phase step
     - ``make loop`` (100 cycles) on commit 800f835, before the pump's repair, schematic
   * - ``ten_cycles.png``
     - Ten transistor cycles started in lock against the model, tt
     - Bench loop at tt in the CI run of commit 05eb156, pump extracted
   * - ``phase_noise.png``
     - Phase noise by source at ss, 800 MHz, an estimate, with the total before the ring's bias filter
     - ``signoff sim signoff/pll.toml jitter --corner ss`` on commits 034e54a (before) and 31894f7, schematic and model
   * - ``charge_pump_layout.png``
     - Drawn charge pump
     - ``make layout_plot``
