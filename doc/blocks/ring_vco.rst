Ring oscillator
===============

1 Design
--------

The oscillator is a ring of three single-ended inverters, each starved by a PMOS source
to vdd and an NMOS source to vss. The inverter devices are 0.26 um long with Wp = 3 Wn
(18 um and 6 um). The starving current is the sum of a fixed share of ibias (3 x ibias)
and a V-to-I branch, an 8 um NMOS with its gate on vctrl over a 2.1 kOhm rppd. The
V-to-I carries about 64 uA at vmid at tt, about half of the sum, so kappa over the lock
window stays near 0.4 /V at ss, where the ring follows its current least. The sum passes a wide PMOS diode
and is copied into the NMOS and PMOS references, and every starving source carries 4.7
times the reference.

ibias enters a 4 um by 2 um NMOS diode, and the fixed share is a 13 um by 2 um copy of
it, which gives the 3.3 x ibias of the earlier 0.5 um pair within 1.5 % at every corner
(operating point of the bias block and the ring). The copy's gate is fed through a
low-pass of 260 kOhm of rppd and 5.5 pF of NMOS gate. Its corner lies near 100 kHz, as
the bias block's L(1 MHz) in bench jitter at ss fell by 19.9 dB, well below the loop's
closed-loop bandwidth of about 2.8 MHz there. The flicker
noise of the bias block and of the diode therefore reaches the stage currents only
below the corner, where the loop suppresses it. The V-to-I path carries no filter, so
the loop sees no added pole.

A low-pass this slow would take several microseconds to charge from a cold start, so a
transmission gate of 4 um and 8 um shorts the resistor at start-up. A timer node on a
1 pF cap_cmim to vdd starts at vdd, and once ibias is up an NMOS copy of one eighth of
ibias discharges it. Two kit inverters then open the gate, about 0.5 us after the supply
ramp (section 4.1). A PMOS with its gate on ibias is weak against that copy while the
bias runs and recharges the timer once ibias falls. A second PMOS (xtr, 0.5 um by
0.13 um) with its gate on en, the bias block's enable, recharges the timer whenever en
is low, and the gate closes again within 11 ns at ss, so a restart finds the bypass
ready (section 4.2). With the gate closed, the filter capacitor follows ibias, which
the NMOS diode holds at vss. The timer, the gate drives and the filter node are thus
defined with the bias on and off.

Each ring node carries a 4-bit binary bank of NMOS capacitors of 0.5, 1, 2 and 4 um by
4 um. Source and drain of each unit sit on the ring node and its gate on a bank node,
which a local inverter drives from the inverted band bit. An asserted bit puts the gate
at vdd, and the unit adds its inversion capacitance, so band 0 is the fastest and band 15
the slowest. A unit that is off has its gate at vss and sits in accumulation, so the ring
node sees only its overlap and junction. Every bank node is driven in every band, which
keeps the ring at its operating-point frequency from the first cycle.

Ring node 1 drives a small inverter, and nodes 2 and 3 drive copies of it as dummy loads.
That inverter drives an output inverter (2 um and 4 um) that makes the full-swing clock
at out for the prescaler and the clock_buffer.

2 Ports
-------

The ports are listed below.

=========== ====== ================================================================
Port        Dir    Function
=========== ====== ================================================================
vctrl       in     Control voltage, tuning window 0.35 to 0.85 V, rising frequency
band0..3    in     Band code, band0 is the LSB, band 0 fastest and band 15 slowest
ibias       in     ibias_vco of the bias block, received in a diode-connected NMOS
en          in     bias_en, the bias block's enable. Low re-arms the start-up bypass
out         out    Full-swing clock into the prescaler and clock_buffer inputs
vdd, vss    supply 1.2 V supply and ground
=========== ====== ================================================================

3 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
bench vco in the whole CI run of commit 7e943b0. The testbench feeds ibias from the
bias block and holds the band code through sg13g2_inv_1 cells. out drives the prescaler
(mc held low) and the clock_buffer (clk_en held low) with 6 fF of route, and the
prescaler output carries 30 fF for the divider's clock net. Each band runs in one
transient through vctrl of 0.35 V, vmid - 0.15 V, vmid, vmid + 0.15 V and 0.85 V, with
vmid = VDD/2, two period bounds of start-up, one left out after each step and three
read at each point. This ring deck is the one the loop model's fit uses. Power is the
ring's own supply power over the whole periods of the window on the band nearest
800 MHz at vmid, and vctrl_800_v is read on the same band. f_top_mhz is read on band 0's
run, where vctrl is stepped on to VDD after 0.85 V.

Bench vco also counts the adjacent band pairs whose frequency at vmid does not fall as
the band code rises (band_order_errors), because every step of the binary band search
needs the bands in order. It prints, with no row, the least overlap of adjacent bands
between the calibration taps at 3/8 and 5/8 of VDD, where calibration accepts a band
(overlap_lock_min_pct). The taps equal vmid -/+ 0.15 V at tt only, so a band's
frequency at a tap is read off its curve through the five table points by the monotonic
cubic in log f that the fit uses, and the log names the band pair that sets the figure.

The drift is measured by bench drift on band 0 and band 15 at vmid over 2 us, each run
started from the operating point. The bench reads each band's frequency at vmid itself
from the same ring deck, with vctrl stepped through 0.35 V and vmid - 0.15 V as in the
band table, so that it sets the same grid as the band table would. From its operating
point at vmid, band 0 at tt read 1101.0 MHz against 1092.2 MHz after the steps (fit ring
deck run outside signoff on commit 83c9198). Each drift run steps on a fixed grid. The
band's period at vmid in the table is cut into 12.25 steps, or into a whole number and a
quarter where a step would exceed 100 ps, and the drift deck runs a loose truncation
test (trtol = 50) so that no step is cut on the ring's edges. The bench fails when fewer
than 95 % of a drift run's steps reach their bound. On a fixed grid the error of each
edge follows where the edge falls in its step, so the edge times are fitted by a
polynomial in edge count and by four harmonics of that step phase, and the harmonic part
is taken out. A run in which a harmonic beats fewer than ten times over the span fails,
because its error cannot then be told from drift. The span is read in ten windows, each
window's period is fitted to its edge times, and the slope of frequency over time is
given in ppm/us of the mean. The larger magnitude of the two bands is printed.

The runs in the tables of this section held the drift runs in bench vco, up to the
split at the section's end. Their drift figures come from that bench, and their cpu_s
covers the band table and both drift runs.

==================== ======== ========= ========= ========= ====================
Figure               Unit     tt        ss        ff        Limit
==================== ======== ========= ========= ========= ====================
f_high_mhz           MHz      1195.8    888.2     1574.5    at least 800
f_low_mhz            MHz      280.4     245.9     320.4     at most 400
overlap_min_pct      %        30.20     9.59      51.76     at least 5
drift_ppm_per_us     ppm/us   0.81      0.74      10.09     at most 50
band_0_vmid_mhz      MHz      1092.9    842.4     1403.8
band_15_vmid_mhz     MHz      328.6     266.4     396.2
kappa_min_per_v      1/V      0.466     0.289     0.578
kappa_max_per_v      1/V      1.207     0.551     1.760
kappa_lock_min_per_v 1/V      0.704     0.371     0.949
f_top_mhz            MHz      1360.3    965.2     1846.7
vctrl_800_v          V        0.574     0.671     0.599
power_uw             uW       1109.4    856.0     1516.9
cpu_s                s        785       712       865
==================== ======== ========= ========= ========= ====================

The drift_ppm_per_us, f_top_mhz and cpu_s figures above come from the earlier testbench,
which ran its 2 us drift runs with a 74.7 ps bound on band 15 and band 0's top in a run of
its own. Bench vco on commit fbb5b1a, run outside signoff on the schematic on a shared
machine (load about 6 on 8 cores), gave the same band table to the last bit and the
figures below. Every drift step was at its bound except 1.9 % of band 15's at ff.

======== ================== ================= =============
Corner   drift_ppm_per_us   f_top_mhz         cpu_s
======== ================== ================= =============
tt       0.32 (band 15)     1357.46           929.9
ss       0.05 (band 0)      963.44            862.2
ff       0.39 (band 15)     1846.48           1011.3
======== ================== ================= =============

The drift runs on a fixed grid came with commit bcb9029. That bench, run by ``signoff sim
signoff/pll.toml vco`` at each corner on the schematic, gave the same band table and the
figures below, beside the bench of commit 034e54a run outside signoff at the same time
(load 6 to 8 on 8 cores). The ss drift of each band is from a run outside signoff.

======== ===================== ===================== ========= =========
Corner   Drift before (ppm/us) Drift after (ppm/us)  cpu_s     cpu_s
         band 0, band 15       band 0, band 15       before    after
======== ===================== ===================== ========= =========
tt       -0.06, +0.32          -0.03, +0.12          904.9     584.9
ss       -0.05, -0.02          -0.19, -0.14          858.4     498.1
ff       -0.05, -0.39          -0.10, +0.40          925.8     697.0
======== ===================== ===================== ========= =========

The frequency of every band at vmid at tt is given below.

====== ========= ====== ========= ====== ========= ====== =========
Band   MHz       Band   MHz       Band   MHz       Band   MHz
====== ========= ====== ========= ====== ========= ====== =========
0      1092.9    4      749.0     8      520.5     12     391.6
1      1000.3    5      676.7     9      479.4     13     367.9
2      913.2     6      615.5     10     446.5     14     347.4
3      820.5     7      562.5     11     416.2     15     328.6
====== ========= ====== ========= ====== ========= ====== =========

The tuning curves of all 16 bands at tt, over 0.35 to 0.85 V in nine points, are plotted
in ``doc/tuning_curves.png`` by ``python3 bench/vco.py --plot doc/tuning_curves.png``.

The filtered fixed share was run through the same bench outside signoff
(``python3 bench/vco.py --corner C --workdir DIR``) on commit ceb63d1, and at tt the
unchanged ring of commit 034e54a was run beside it on the same machine. The table below
compares them with the rows of the CI run of commit 9bf65c0. Commit 31894f7 after it
changes only the timer's pull-up, which is off while the bias runs, and its run at ss
repeated every figure of the table's ss column in the same 166,981 time steps, but for
power_uw (860.6) and cpu_s (982.1).

==================== ======== ========== ========== ========== ========== ==========
Figure               Unit     tt, before tt         ss         ff         CI, ss
==================== ======== ========== ========== ========== ========== ==========
f_high_mhz           MHz      1195.79    1195.68    889.64     1574.63    888.2
f_low_mhz            MHz      280.35     279.68     246.92     320.04     245.9
overlap_min_pct      %        30.20      30.55      9.36       52.05      9.59
drift_ppm_per_us     ppm/us   0.32       0.05       0.08       0.23       0.05
kappa_lock_min_per_v 1/V      0.704      0.710      0.366      0.951
vctrl_800_v          V        0.5738     0.5759     0.6661     0.5997
power_uw             uW       1109.4     1108.2     860.7      1517.5
cpu_s                s        919.2      943.4      871.8      1046.4
==================== ======== ========== ========== ========== ========== ==========

The "tt, before" column is commit 034e54a. The band table and the drift runs of the two
tt runs took 167,953 and 167,963 time steps, so the filter and its timer cost no steps,
and the CPU difference of 2.6 % lies within the load's variation. The lock point at
800 MHz moves by +2.1 mV at tt against the run beside it, and against the earlier table
(commit 7e943b0) by -4.9 mV at ss and +0.7 mV at ff. Every row is met at the three
corners.

Bench vco and bench drift of commit d749874 were run by ``signoff sim`` on the schematic,
after bench vco of commit 83c9198 (which still held the drift runs) at tt on the same
machine. At tt the band table repeated every earlier figure to the last printed digit,
and the drift runs took the same steps and read the same drift on both bands (+0.24 and
+0.35 ppm/us, -0.04 and -0.20 without the grid fit). The other figures of bench vco at ss
and ff differ from the columns of commit ceb63d1 above by at most 0.03 MHz, 0.02 % of
overlap, 0.1 mV and 0.6 uW. The new figures are given below, and cpu_min counts the
bench's own process and its children.

==================== ======== ======== ========= ========= ========= ==============
Figure               Unit     Bench    tt        ss        ff        Limit
==================== ======== ======== ========= ========= ========= ==============
band_order_errors             vco      0         0         0         at most 0
overlap_lock_min_pct %        vco      13.70     1.94      23.43
drift_ppm_per_us     ppm/us   drift    0.35      0.34      0.20      at most 50
cpu_min              min      vco      2.99      3.12      3.42
cpu_min              min      drift    5.27      4.28      6.57
==================== ======== ======== ========= ========= ========= ==============

Bench vco of commit 83c9198 printed cpu_s = 457.5 (7.63 CPU-minutes) at tt for the band
table and the drift runs together. The least lock-window overlap is set by bands 0 and 1
at every corner. At ss and ff bench drift read the ring_drift figures of the CI run of
commit 05eb156 (band 15 sets both).

4 Start-up of the fixed share
-----------------------------

4.1 Cold start
~~~~~~~~~~~~~~

The filter node was read in transients of the bias block and the ring, outside signoff,
on commit 31894f7. The supply ramps from 0 to VDD in 50 ns with en following it
through kit inverters, the band code is 2 and vctrl is held at vmid + 60 mV. The logic
gives the bias 64 reference cycles (1.28 us) before its first band trial. The table
below lists the time after the ramp at which the bypass gate opens and after which the
filter node stays within 1 mV of its final value (its value at 3 us), and the node's
error at the end of the bias wait. At the operating point the node sits 0.28 / 0.38 /
0.49 mV below ibias at ss / tt / ff, which the table's final value includes.

========================= ========= ========= =========
Figure                    tt        ss        ff
========================= ========= ========= =========
Gate opens (us)           0.54      0.50      0.64
Within 1 mV (us)          0.38      0.48      0.30
Error at 1.28 us (mV)     +0.23     -0.26     +0.23
========================= ========= ========= =========

At 1 mV the fixed share is within about 0.5 % at ss and 1 % at ff (gm/ID of the copy is 5.3
/ 7.7 / 9.8 /V at ss / tt / ff). After the gate opens, its charge leaves a few tenths of
a millivolt, which decays with the filter's own time constant of about 1.6 us.

These runs predate the enable port and were not repeated. en follows the supply
through the kit inverters during the ramp, so xtr has its gate near its source, and the
timer starts at vdd on its capacitor in either case.

4.2 Restart after a failed calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller drops bias_en at cal_fail, and a reset raises it again at once. The
first band trial then counts band 8 at vmid with hold high (controller document,
sections 3.1 and 3.2). Its window opens 73 reference cycles after the first clk_ref edge
past the reset and counts for 64 cycles, as an Icarus run of pll_ctrl around its loop
model shows (outside signoff, on commit 050dba8). The window therefore runs from
1.46 us to 2.74 us after en rises at the earliest. It crosses into the fb domain
through two flops at each end, which moves it about two fb periods later and keeps its
length.

The timer must be back at vdd before en rises. Through xtp alone it took about 3 us at
ss, and in the transients of commit 31894f7 the filter node was still 54.6 mV short
1.28 us after a restart that followed 0.5 us off. xtr now pulls the timer up whenever
en is low, and it is off while the bias runs.

Bench bias runs this restart on the schematic with wire loads. Its deck holds the bias
block, the loop filter with hold high, so that vctrl is the bias block's vmid through
the hold switches, and the ring on band 8. The ring drives the prescaler (mc low) and
the clock_buffer (clk_en low), with 30 fF on the prescaler output as in the other ring
decks, and en reaches the bias block and the ring through two kit inverters. The run
starts from the operating point and reads the settled ring from 50 to 240 ns. en is
low from 0.25 to 0.75 us, and the run ends 10 ns after the window closes. The ring's
frequency in each read is the mean over the rising edges inside it, and the time steps
are bounded at 71 ps under Gear integration.

A trial's count is read one edge high or low, and one count is 1/64 (1.56 %) of the
frequency at the target. The bench fails when the ring in the window lies more than
half a count (0.78 %) from its settled frequency, so that the restart adds less than
the count's own resolution. It also fails when fast does not rise through VDD/2 after
en falls and fall through it after en rises, and when fast or fast_n lies more than a
tenth of VDD from its off level in either read.

The figures below were printed by ``signoff sim signoff/pll.toml bias --corner CORNER``
on commit 050dba8. The last column is the same deck at ss with xtr removed from the
ring and the default truncation test, run outside signoff on that commit. cpu_s is
the restart run's own ngspice process.

================ ====== ======== ======== ======== ======== ===================================
Figure           Unit   tt       ss       ff       ss, no   Meaning
                                                   xtr
================ ====== ======== ======== ======== ======== ===================================
ring_settled_mhz MHz    516.5    413.0    631.0    413.7    Ring from 50 to 240 ns
ring_window_mhz  MHz    516.7    412.8    631.3    396.1    Ring in the first trial's window
ring_restart_pct %      +0.035   -0.047   +0.043   -4.27    Window against settled
timer_off_v      V      1.200    1.139    1.260    0.312    Timer at the end of the time off
timer_on_mv      mV     33.9     12.4     81.0     12.4     Timer in the settled read
bypass_armed_ns  ns     6.8      10.9     4.0      none     en falls to fast above VDD/2
bypass_open_us   us     0.545    0.517    0.650    none     en rises to fast below VDD/2
fixed_error_mv   mV     +0.27    -0.45    +0.25    -50.0    Filter node at the window's opening
vctrl_error_mv   mV     -0.23    -1.09    -0.03    -1.09    vctrl at the window's opening
bypass_on_mv     mV     0.0002   0.0006   0.0005   0.0007   fast or fast_n from its off level
cpu_s            s      297.8    278.4    370.1    388.7    Restart run alone
================ ====== ======== ======== ======== ======== ===================================

The ring in the window is within 0.05 % of its settled frequency at every corner, about
a thirtieth of a count. When the window opens, the filter node is within 0.5 mV, and
vctrl, which falls to vss with the preset while en is low, is within 1.1 mV. Without
xtr the timer reaches only 0.31 V in the 0.5 us off, the bypass never conducts, and the
ring runs 4.27 % (2.7 counts) slow in the window. The bench fails on that deck, because
fast does not rise after en falls.

While the bias runs, xtr has its gate at vdd, and xtp's pull-up must stay weaker than
xtn, or the bypass would stay on and short the filter. The settled read puts the timer
at 33.9 / 12.4 / 81.0 mV at tt / ss / ff, which matches the operating points of the
bias block and the ring at vmid (34 / 12 / 81 mV, run alone outside signoff on the
corner headers and cells of the CI run of commit f5357c3), and fast and fast_n stay
within 1 uV of their off levels. Both bypass gates are therefore off at every corner.

The controller keeps the bias off for 200 reference cycles (4 us) after a failed
calibration before a request restarts it (controller document, section 3.5). With xtr
the ring passes the restart above without that wait, and the bypass conducts again
within 11 ns of en falling.

The enable port leaves the band table as it was. Bench vco at ss, run by ``signoff
sim`` on commit 050dba8, repeated every figure of the unpatched ss column of section 5
to the printed digits, but for cpu_min (2.66).

5 Planted fault on the bank
---------------------------

The planted fault ``tests/faults/fault_bank_top_bit.patch`` sizes the bank's top bit
(band3) as the bit below it (band2), with 2 um units and drivers instead of 4 um. Bands
8 to 11 then nearly repeat bands 4 to 7, so band 8 runs faster than band 7 and a binary
band search can settle on the wrong band. Row band_order must fail on it. Bench vco was
run by ``signoff sim`` on a patched clone of commit d749874 at tt and ss, and the table
below compares it with the unpatched bench of the same commit.

==================== ======== ========= ========= ========= =========
Figure               Unit     tt        tt        ss        ss
                              unpatched patched   unpatched patched
==================== ======== ========= ========= ========= =========
band_order_errors             0         1         0         1
f_low_mhz            MHz      279.69    359.78    246.95    315.84
f_high_mhz           MHz      1195.67   1234.20   889.67    918.79
overlap_min_pct      %        30.56     29.95     9.37      9.13
overlap_lock_min_pct %        13.70     13.69     1.94      1.71
band_7_vmid_mhz      MHz      562.09    572.97    447.42    458.03
band_8_vmid_mhz      MHz      520.06    771.54    414.43    603.87
band_15_vmid_mhz     MHz      328.37    422.60    267.23    341.59
f_top_mhz            MHz      1357.69   1397.58   964.30    994.83
kappa_lock_min_per_v 1/V      0.710     0.709     0.366     0.365
vctrl_800_v          V        0.5757    0.6504    0.6660    0.5755
power_uw             uW       1108.3    1113.2    860.6     864.7
cpu_min              min      2.99      3.02      3.12      2.74
==================== ======== ========= ========= ========= =========

Only band_order fails. range_low moves by 80.1 MHz at tt and 68.9 MHz at ss and is still
met, range_high rises by about 3.2 % because an off top bit loads every band less, and
band_overlap falls by 0.61 and 0.24 points. vctrl_800_v and power_uw move because band 8
replaces band 3 as the band nearest 800 MHz at tt, and because band 1 runs 3.6 % faster
at ss. Bench drift was not run on the patched copy.

6 Open points
-------------

Every row is met at the three corners. The tuning curves are steeper than the 0.3 to
0.5 /V aimed at, because the ring follows its current closely once it is starved.
Over the lock window kappa is 0.37 to 0.49 /V at ss, 0.70 to 0.92 /V at tt and 0.95 to
1.23 /V at ff, so the loop sees a wider gain spread than planned and the leg table must
take it up.
The top of band 0 at vctrl = VDD (f_top_mhz) sets the speed the prescaler must reach,
1.3 x 1847 MHz at ff.

Bench bias checks the restart after 0.5 us with the bias off at every corner (section
4.2). Other times off were not run, and the cold start was read only in the transients
of section 4.1, which predate the enable port. The controller document (section 3.5)
still gives the ring's 3 us as the reason for the 4 us wait after a failed calibration.
The restart run takes about 5 CPU-minutes a corner, nearly all of bench bias.

Bench drift takes about 1.8 times the CPU time of bench vco at tt (5.27 against 2.99
CPU-minutes), and band 0's drift run is its largest part. The clock_buffer's flip-flops,
which tick on every ring cycle, set most of the step count in every run.

Between the calibration taps at ss, bands 0 and 1 overlap by only 1.94 %
(overlap_lock_min_pct), against 9.37 % over the whole tuning window, and no row bounds
that figure.

7 Caveat on layout
------------------

The ring is judged on the schematic with wire loads. An extracted ring runs at 0.45 to
0.8 of its bare schematic, so drawing it later means resizing the bank from extracted
tuning curves.
