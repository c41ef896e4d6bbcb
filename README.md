<!-- ==========================================================================
     README.md : Tabby-Clock, per-tile clock PLL on IHP SG13G2
     ========================================================================== -->

# Tabby-Clock

Tabby-Clock is an integer-N charge-pump PLL for the tiles of a many-tile
accelerator on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by N = 8 to
16 into a 400 to 800 MHz tile clock. A three-stage current-starved ring with a
16-band capacitor bank runs at the output frequency, and a TSPC 2/3 prescaler
with program and swallow counters closes the loop. The charge pump steers four
binary legs of 2 uA through complementary transmission gates, with a follower
that holds the idle source nodes at vctrl. Every block is a hand-written ngspice
netlist on the kit's sg13_lv devices, rppd and cap_cmim. The charge pump is also
drawn, by a gdstk script, and every loop bench simulates its capacitance extraction.
The datasheet is `doc/datasheet.rst`.

```
             up    +-------------+ vctrl            +-----------+ ring  +--------------+
 clk_ref -+->+-----+ charge_pump +--+-------------->+ ring_vco  +---+-->+ clock_buffer +--> clk_out
          |  | pfd | 4 legs, TG  |  |               | 16 bands  |   |   | gate, chain  |
          |  |     | dn          |  +--loop_filter  +-----------+   |   +--------------+
          |  +-----+-------------+     R1 C1 C2, hold                |
          |     |  up_late, dn_late                                  |
          |     |          fb  +---------+  clk_div +-------------+  |
          |     +--------------+ divider +<---------+ prescaler   +<-+
          |                    | P, S    +--------->+ 2/3 TSPC    |  mc
          |                    +---------+          +-------------+
        bias: beta multiplier with start-up, ibias to pump and ring, vmid to the filter
```

## 1 Results

The table below is written by `doc/results.py` from one whole CI run, named in its
first line, with later figures in the rows whose source names a later run, and the same
table is section 6 of the datasheet. Bench vco, drift, cp, bias
and spur simulate blocks, bench loop has settling runs (PFD, pump, filter and bias on
transistors, the oscillator and dividers as the model fitted at that corner), a step
run for the lock time and runs from lock at the lock points for the static error, and ten
cycles with every block on transistors. Bench model and jitter use the loop model
fitted to the blocks at that corner, and bench bandwidth the linear loop fitted to them. The pump is the extraction of its drawn
layout in every bench, and every other block is a schematic with junction areas and
estimated wire loads. Rows that are not met, and the parts not built yet, stand in
`signoff/pending` with their reasons, and CI prints that list.

<!-- results: begin -->
Figures of the CI run of commit b4a33a4, except in the rows whose source names a later run, written by doc/results.py and edited in those rows.

| Row | Limit | tt | ss | ff | Margin | Source |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 279.7 | 246.9 | 320 | 79.99 at ff | bench vco (schematic) |
| range_high | at least 800 MHz | 1,196 | 889.7 | 1,575 | 89.67 at ss | bench vco (schematic) |
| band_overlap | at least 5 % | 30.56 | 9.37 | 52.07 | 4.37 at ss | bench vco (schematic) |
| ring_drift | at most 50 ppm/us | 0.35 | 0.34 | 0.2 | 49.65 at tt | bench drift (schematic) |
| band_order | at most 0 | 0 | 0 | 0 | 0 at tt | bench vco (schematic) |
| lock_typical | at most 10 us | 1.44 |  |  | 8.56 at tt | bench loop, step run from a 2 ns phase step, ring and dividers as the model (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| lock_corners | at most 10 us | 1.44 | 1.56 | no lock within 121 cycles | missed at ff | bench loop, step run from a 2 ns phase step, ring and dividers as the model (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| static_phase_error | at most 120 ps | -18.02 | -32.87 | not read, runs unsettled after 24 cycles | 87.13 at ss, not read at ff | bench loop, runs from lock at the lock points, ring and dividers as the model (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| power | at most 14 mW | 2.147 |  |  | 11.85 at tt | bench loop, ten cycles (schematic, charge_pump extracted) |
| lock_count | at most 0 | 0 | 0 | 0 | 0 at tt | bench loop, ten cycles (schematic, charge_pump extracted) |
| lock_correction | at most 0 | 0 | 0 | 0 | 0 at tt | bench loop, ten cycles (schematic, charge_pump extracted) |
| model_agreement | at most 20 % | 4.41 | 12.84 | 8.88 | 7.16 at ss | bench loop, model against the ten cycles (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| reference_spur | at most -32 dBc | -76.51 | -97.35 | -80.88 | 44.51 at tt | bench spur (schematic, charge_pump extracted) |
| bandwidth_low | at least 0.7 MHz | 1.177 | 1.52 | 0.978 | 0.278 at ff | bench bandwidth, linear loop fitted to the blocks (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| bandwidth_high | at most 4.5 MHz | 2.038 | 3.73 | 1.669 | 0.77 at ss | bench bandwidth, linear loop fitted to the blocks (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| phase_margin | at least 50 deg | 64.39 | 65.76 | 57.06 | 7.06 at ff | bench bandwidth, linear loop fitted to the blocks (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| relock | at most 4 us | 2.275 | 2.135 | 3.675 | 0.325 at ff | bench model, model fitted to the blocks (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| jitter | at most 12 ps |  | 8.85 |  | 3.15 at ss | bench jitter, model fitted to the blocks (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| dvfs | at most 0 | 0 | 0 | 0 | 0 at tt | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| logic_failures | at most 0 | 0 |  |  | 0 at tt | bench logic, RTL in Icarus |
| logic_cases | at least 5 | 22 |  |  | 17 at tt | bench logic, RTL in Icarus |
| reset_unknowns | at most 0 | 0 |  |  | 0 at tt | bench logic, RTL in Icarus |
| route_violations | at most 0 | 0 |  |  | 0 at tt | bench flow, routed logic in OpenSTA |
| setup_slack_slow | at least 0 ns | 1.711 |  |  | 1.711 at tt | bench flow, routed logic in OpenSTA |
| hold_slack_slow | at least 0 ns | 0.2983 |  |  | 0.2983 at tt | bench flow, routed logic in OpenSTA |
| setup_slack_fast | at least 0 ns | 1.884 |  |  | 1.884 at tt | bench flow, routed logic in OpenSTA |
| hold_slack_fast | at least 0 ns | 0.1044 |  |  | 0.1044 at tt | bench flow, routed logic in OpenSTA |
| jitter_stretch | at most 9 ps, stretch |  | 8.85 |  | 0.15 at ss | bench jitter, model fitted to the blocks (schematic, charge_pump extracted), CI run of commit 4a8d9d4 |
| pump_mismatch | at most 2 %, stretch | 1.748 to 4.537 (10 samples) |  |  | missed by 2.537 at tt sample 2 | bench cp (schematic, charge_pump extracted) |
| pump_up_current | reported uA, stretch | 1.983 to 30.41 | 2.339 to 36.46 | 1.871 to 28.68 |  | bench cp (schematic, charge_pump extracted) |
| pump_down_current | reported uA, stretch | 1.99 to 30.17 | 2.383 to 36.35 | 1.866 to 28.26 |  | bench cp (schematic, charge_pump extracted) |
| pump_step | reported mV, stretch | 0.0899 to 1.048 | 0.0965 to 1.081 | 0.0807 to 1.001 |  | bench cp (schematic, charge_pump extracted) |
| bias_start | at most 1 us, stretch | 0.2102 | 0.2552 | 0.1717 | 0.7448 at ss | bench bias (schematic) |
| cold_start | reported us, stretch | 19.79 | 20.59 | 20.19 |  | bench model, model fitted to the blocks (schematic, charge_pump extracted), CI run of commit a61b319 |
| dvfs_overshoot | reported %, stretch | 1.297 | 0.648 | 2.513 |  | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| pump_area | reported um2, stretch |  |  |  | 14,227 um2 | drawn layout |
| static_offset | at most 120 ps | 48.76 | 74.02 | 42.48 | 45.98 at ss | bench cp (schematic, charge_pump extracted), CI run of commit a61b319; its configuration stays open because the PFD, filter and bias in the bench have no layout |
<!-- results: end -->

Calibration measures the ring at the corner it runs at. After the band search the
chosen band is counted with vctrl preset to taps at 3/8 and 5/8 of VDD on the bias
block's divider, through the filter's hold switches. A new ratio is taken in band only
when its target count lies inside that span by one count on each side, and the pump's
leg code holds legs x span at 52, so Icp x Kvco / N is the same at every corner. A
relock that declares no lock within 200 reference cycles gates the output and searches.
In the CI run of commit 4a8d9d4 bench bandwidth reads the linear loop's bandwidth
at 0.98 to 3.73 MHz and its phase margin at 57.1 degrees or more over every corner, N,
band and leg code that the logic can drive, each tap count read one edge high or low
included (225, 114 and 327 cases at tt, ss and ff, codes 2 to 4, 5 to 10 and 2 to 3),
with each code's charge slope near zero as Icp and the whole node's C2.
In the same run every one-step change that the span rule takes in band relocked within
3.675 us. In the CI run of commit b4a33a4 bench model walked the ratio from 8 to 16 and
back in one model run at every corner with no failure:
8, 2 and 9 of the 16 steps were taken in band at tt, ss and ff, the rest gated through a
search. The peak output frequency of an in-band step up is 1.30 % above its target at
tt, 0.65 % at ss and 2.51 % at ff.

The pump is drawn by `layout/charge_pump.py` (14,227 um2, DRC and LVS clean). Every
leg stays biased and is selected by its steering gates alone, so a leg change under a
running pump leaves -0.22 fC in its first cycle, where the earlier leg enables left
-15.8 fC and 12 cycles of wrong charge. The extraction replaces the schematic in every
bench of both configurations. Each leg's steering and dummy gates scale with its
current (0.3 to 2.4 um), every gate-net column runs between two vss columns, and each
leg's two gate nets run on adjacent tracks, so each leg's residue scales with its
current. Its own row, static_offset, is met on the extraction at 48.8 / 74.0 / 42.5 ps
at tt / ss / ff against 120 ps (CI run of commit a61b319), first met in the third attempt
in `doc/attempts/`, and the schematic gave 31.2 ps at tt on commit cf36cb1. The
sign-off labels this row and the loop's rows as schematic, because the PFD, filter and
bias in the same benches are not drawn, so the pump's own configuration stays open with
the row in `signoff/pending`.

The pump delivers 1.44 to 1.59 times its DC current per picosecond within 50 ps of
zero offset, where the loop locks, and 1.15 to 1.28 times beyond (charge runs at a
relative tolerance of 1e-4 at every driven code, Charge pump document, section 5.4).
Bench bandwidth takes the slope near zero as Icp, and the model's pump carries the far
slope with the excess added for the first 50 ps of each one-sided pulse. With that
gain R1 and C1 are 16.8 kOhm and 31.4 pF (0.7 and 1/0.7 of the first values), which
keeps the zero and the bandwidth at ss under 4.5 MHz, and the controller waits 112
cycles at each tap for the larger C1. The fit and the model take the whole vctrl
node's capacitance, the filter's C2 with the idle pump, the ring input and the route
(0.62 / 0.66 / 0.55 pF at tt / ss / ff), and C2's own capacitor is 13 um so that the
node stays near 0.6 pF. The model's pump is fitted from steady pulsing through the
filter at each code's lock point, and follows a current table against vctrl, and the
model's ring stops at the tuning window's ends. Bench loop reads the static error where the product settles.
Runs from lock with PFD, pump, filter and bias on transistors start at the centre
(N = 16 on the band calibration chooses) and at the landings of an in-band step whose
bound can exceed the worst error already settled, and the row takes the largest. A run
counts once its last 20 of 24 cycles are flat and it started within 5 ps of their mean.
In the CI run of commit 4a8d9d4 the row reads -18.0 / -32.9 ps at tt / ss. At ff it was
not read, because the centre runs (band 5, leg code 2) were still moving by 31 to 37 ps
a cycle after 24 cycles. A run from a 2 ns step, stopped once lock is declared and held,
gives the lock time, and at ff in that run it declared no lock within its 121 cycles.
The phase error when the product's pump starts is arbitrary, because the divider runs
free after the band search. The model agrees with the ten transistor cycles within
4.4 / 12.8 / 8.9 %.

The jitter row is met: bench jitter estimates 8.85 ps rms at ss against 12 ps (CI run
of commit 4a8d9d4), from the ring's impulse sensitivity (charge kicks in
one transient) and the device noise of .noise runs shaped by the fitted loop. The
ring's fixed-share gate is now filtered by an rppd and a MOS capacitor near 100 kHz,
with a self-timed bypass at start-up, so the bias block's share fell from 68 % to 7 %
and the ring's own mirrors and stages give most of the rest. The ring re-arms that
bypass from the bias enable whenever the bias is off, so a restart after 0.5 us off
counts a settled ring in the first band trial (bench bias, section 4 of the ring
oscillator document).

The logic's flow routes pll_ctrl with no violation and positive
setup and hold slack at the slow and fast corners, in 48,025 um2 of placed cells (bench
flow in the CI run of commit 05eb156). `make crossings` runs each block's shortest
bench at the corner crossings outside CI (`doc/crossings.rst`), and its misses stand in
`signoff/pending`.

Four faults are planted, each a patch under `tests/faults/` that the sign-off applies
to a copy. The pump's leg inputs wired in reversed bit order, in the schematic and the
drawing alike so that LVS still matches, fail bandwidth_high on bench bandwidth (9.34 /
6.77 / 7.34 MHz at tt / ss / ff against 4.5, signoff sim on commit a196a20). The bank's
top bit sized as the bit below fails band_order on bench vco (bands 7 and 8 out of
order at tt and ss, signoff sim on commit d749874). A slip in the band search fails
logic_failures, and one leg unit drawn for the wrong leg fails the pump's LVS.

The whole transistor loop (`make loop`) was last run on commit 800f835, before the
pump was repaired and drawn: it locked in 0.52 us at tt from a 2 ns step and took
78.2 CPU-minutes, and `doc/lock_transient.png` is from that run.

### 1.1 CI time

The last whole CI run (`bash .ci/run` on a clean clone of commit a61b319 with an empty
HOME, on 8 cores), whose circuits and logic are those of commit 4a8d9d4 and whose bench
code differs in one docstring, exited 0 in 74.4 minutes and took 371.2 CPU-minutes of
user and system time. Its benches printed about 312 CPU-minutes (loop 108.2, model 70.6,
bandwidth 36.9, cp 30.1 in its two configurations, bias 21.0, drift 15.5, vco 8.8, flow
7.2, spur 6.2, jitter 4.5, logic 2.7) and its planted faults about 56 (reversed pump
legs 38.3, bank top bit 11.7, band search 6.0). The configuration pll gave SIGNOFF OPEN
on lock_corners and static_phase_error at ff with its three faults caught, and
charge_pump SIGNOFF OPEN on the met static offset with its layout fault caught. Every
row that the table of section 1 names with the CI run of commit 4a8d9d4 read the same in
it. The commits after it change documents and the pending list only.

The CPU table below, and the rows of the table of section 1 whose source names no
later run, are from the CI run of commit b4a33a4. The rows that name the whole CI run
of commit 4a8d9d4 (clean clone, empty HOME, 8 cores) were read from its output while it
was still running its planted faults, and its other figures were not recorded. Its pll
spec check failed lock_corners and static_phase_error at ff (both in
`signoff/pending`), its charge_pump configuration gave SIGNOFF OPEN on the met static
offset, and bench bandwidth printed 9.3 / 13.4 / 7.8 CPU-minutes, where it printed
4.3 / 3.7 / 4.8 before its charge runs.

The whole CI run of commit b4a33a4 (`bash .ci/run` on a clean clone with an empty
HOME, on 8 cores) exited 0 in 51.2 minutes. The configuration pll gave SIGNOFF PASS
with its three planted faults caught, and charge_pump SIGNOFF OPEN on the pump's static
offset, with its planted layout fault caught by LVS. The whole run took 255.8
CPU-minutes of user and system time, and its benches printed the CPU time below, in
CPU-minutes. Every row read the same as in the run of commit 343ce52 before it, whose
code differs only in shared checks and CPU counting.

| Bench | CPU-minutes | Runs |
|---|---|---|
| loop | 86.4 | tt 26.7, ss 28.5, ff 31.2 |
| model | 45.3 | tt 14.5, ss 15.6, ff 15.2, the ratio walk included |
| cp, pump configuration | 21.0 | tt 7.1, ss 6.8, ff 7.1 (ngspice alone) |
| drift | 18.9 | tt 6.1, ss 5.1, ff 7.7 |
| bandwidth | 12.7 | tt 4.3, ss 3.7, ff 4.8 |
| vco | 10.7 | tt 3.4, ss 3.3, ff 4.0 |
| spur | 8.4 | tt 2.0, ss 2.9, ff 3.5 |
| cp, loop configuration | 7.5 | three corners and ten samples at tt (ngspice alone) |
| flow | 6.6 | once |
| jitter | 3.5 | ss |
| logic | 2.2 | once |
| bias | 2.0 | three corners |
| fault on reversed pump legs | 12.4 | bench bandwidth, tt 4.0, ss 3.5, ff 4.9 |
| fault on the bank's top bit | 11.3 | bench vco, tt 3.5, ss 3.3, ff 4.5 |
| fault in the band search | 5.1 | bench logic |

The benches printed about 225 CPU-minutes and the faults about 29, 254 in all, against
the 120 for the benches and 150 for the whole run that a machine with two cores can
finish within CI's limit. The row ci_cpu_time therefore stands first in
`signoff/pending`, with four recorded attempts (`doc/attempts/`). The fourth attempt
regrouped the rows so that bench model's fit also serves the ratio walk (bench model
and the old bench dvfs printed 57.4 CPU-minutes in the CI run of commit 05eb156), put
the drift runs into bench drift and the linear loop into the short bench bandwidth, so
that each circuit fault reruns a bench of 3 to 4 CPU-minutes a corner, and made bench
loop run one ngspice process at a time with a looser solver tolerance in its step run.
These changes did not lower the total. Bench loop printed 22.1 CPU-minutes at tt by
signoff sim on the same code (commit 612bdbf, 25.2 before the change), 25.9 in the CI
run of commit 343ce52 and 26.7 in this one. CPU time of the same work
rises with the machine's load, so sums of different runs compare only roughly.

### 1.2 Gaps found by reading the benches

The prescaler is a TSPC 2/3 divider that keeps its count on dynamic nodes, so those
nodes float whenever the ring stops (bias off at start-up and after a failed
calibration). It is listed in `signoff/pending` and was not redesigned.

The bias block's pump output is loaded by a diode-connected NMOS of the pump's
input size in the fit's ring and divider decks (which bench vco shares), bench
divider, the ring-alone runs of bench loop and the ring decks of bench jitter, where
the charge pump itself should be its load. With the pump itself as that load, band 3
at tt ran the same five frequencies to 1 kHz and took 66 % more CPU time (fit ring
deck, run outside signoff), so the stand-in stays for now. The same decks stand a
30 fF capacitor or a kit inverter for the divider's clock pins on the prescaler
output, which are about 45 fF with their wire. Both are listed in `signoff/pending`.

Bench spur reads a state close to its start rather than a long-running one. It presets
vctrl and the filter nodes with `.ic` and steers its offset search by the net charge of
the third reference cycle, where the follower's dummy node may not have reached its
pulse-to-pulse state. Bench cp now reads the eighth aligned cycle, which a 100-cycle run
at code 5 and tt matched within 0.02 fC (doc/blocks/charge_pump.rst). Bench spur has not
been compared with a long run yet.

The PFD, pump, filter and bias are wired in several decks of their own, the fit's
steady-pulsing and current decks, bench cp's transients and bench spur's ripple deck, and bench jitter repeats the
fit's ring wiring. One wiring function in the fit module should serve them all, so
that a change to the top reaches every bench. The ratio walk's Icarus top, which compiles the
sequencer beside pll_ctrl, repeats the d_cosim hook's instance of pll_ctrl, and bench
bandwidth repeats bench loop's journal. Bench drift repeats bench vco's command line
and the fit's ring deck's bias wiring.

The fit's ring deck, which bench vco, drift and bandwidth share, steps vctrl through its points in one run
and reads each point one period bound after the step, before the ring has settled.
Band 3 at tt read 0.60 % higher at vmid after ten bounds than in the sweep, and four
bounds of settling raised the stepped points by 0.49 to 0.57 % (bench model runs outside
signoff on the merged fit). The tuning curves of the model, and so its bandwidth and
lock points, carry that error until the deck waits longer after each step.

The Verilog-A loop filter of the model gains up to about 1 aC a time point that the pump
did not deliver, so the model's static error depends on the deck's step count. A
200-cycle step start at tt read 15.2 ps with the earlier 2 ps window, 20.1 ps with the
present step control and 26.5 to 26.7 ps with the filter as SPICE elements, against
27.3 ps from the pump's charge balance. The cause is not found.

The model pump carries no current at a leg code that the fit did not measure. Bench
model fits every code that a tap count one edge off would give, and a
run with the controller fails before it starts if its fit lacks one of them. A tap
count further off would still stall the model loop. bench loop's model comparison presets the model at the fit's lock
point, which lies off the oscillator card's curve between its grid points by up to
170 ppm at ff and may raise model_error_pct.

The ring's fixed-share filter (about 1,200 um2 of MOS capacitance and a 500 um rppd)
is not yet counted in `doc/area.rst`, and its start-up was read only in transients
outside the benches (ring oscillator document, section 4). Bench jitter was run at ss
only, and the corner crossings were not rerun with the filtered ring.

The logic case restart_after_fail waits for cal_fail and then for bias_en in two loops
of the same shape, which one waiting task could serve. Bench loop's step run stops
through a behavioural timer of held lock beside the loop, and ngspice reports that stop
as an iteration limit, which the bench accepts only right after the stop's own line.
Its landing runs are skipped where the fitted pump's table bounds their error below
the worst already settled, which assumes the error moves the way the table predicts, as
it did in all eight pairs of earlier runs.

Bench cp's own transients run at ngspice's default relative tolerance of 1e-3, at
which the fit's pump deck moved a cycle's charge by up to 1 fC between offsets 10 ps
apart, so its net charges and static offset have not been read again at 1e-4. Bench
cp's DN-only figure takes the highest code the logic drives from a table per corner
that bench bandwidth's runs gave, because bench cp holds no ring, and it fails at any
other corner. A run that puts the pump on transistors beside the model filter counts
the pump's part of the node twice, because the model filter's C2 is the whole node's.

The logic testbench's cases for a retried search and for a request during it repeat
one block of waits (bench/logic/tb_pll_ctrl.sv), and the model pump's pulse test in
tests/test_behaviour.py repeats its DC sweep's pump wiring; both should share a helper.

ngspice lowercases the d_cosim image path that `tabby/cosim.py` and
`tabby/behaviour.py` write into the deck as an absolute path, so bench model and bench
loop's step run cannot find pll_ctrl's image when the checkout's path holds a capital
letter (bench model failed every run in such a checkout, outside signoff). CI's clone
path is lowercase. The image path should be written relative to the deck's run folder.

## 2 Sign-off

`signoff` is a tool this project needs. It is installed on the project's
machines and runs every bench of `signoff/pll.toml` at the typical, slow and fast
corners, holding each figure to the locked limits in `signoff/pll.limits.toml`. The
drawn pump has its own configuration, `signoff/charge_pump.toml`, which judges its
DRC, LVS, extraction and static offset against `signoff/charge_pump.limits.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## 3 Use

Two commands do all of the set-up on a fresh machine. The first runs the main
job, the whole transistor loop at tt from a 2 ns phase step, and writes the lock
transient to `doc/lock_transient.png`. The second runs the tests and the whole
sign-off, as CI does.

```
make loop
make check
```

Other targets are listed below.

| Target | Action |
|---|---|
| `make test` | Unit tests of the measurements, fits, model and logic hooks (pytest) |
| `make signoff` | `signoff run` on each configuration, then the pending list |
| `make bench BENCH=vco CORNER=ss` | One bench at one corner |
| `make cycles CORNER=tt` | Bench loop in its two runs, and the ten cycles against the model in `doc/ten_cycles.png` |
| `make model CORNER=tt` | Bench model at one corner: the fitted loop model's rows, the cold start and the drift case, and the ratio walk |
| `make dvfs_plot CORNER=tt` | Bench model at one corner, and its ratio walk in `doc/dvfs.png` |
| `make models` | Compiles the Verilog-A oscillator and filter with OpenVAF into `build/model/` |
| `make logic` | The pll_ctrl testbench and reset test in Icarus |
| `make logic_lint logic_synth` | Verilator lint and a Yosys synthesis check of pll_ctrl |
| `make layout` | Writes the pump's GDS to `build/gds/charge_pump.gds` (`make layout_plot` draws `doc/charge_pump_layout.png`) |
| `make flow` | Places and routes pll_ctrl with OpenROAD-flow-scripts on ihp-sg13g2 |
| `make tables` | Regenerates the gm/ID and delay tables in `doc/tables/` |
| `make crossings` | Each block's shortest bench at the corner crossings, into `doc/crossings.rst` |
| `make swap` | Closes the whole loop on behavioural stand-ins and swaps in one transistor block at a time |

The Python packages used are numpy, scipy, pytest, matplotlib and gdstk, all
installed from PyPI by `make deps`. ngspice 45, OpenVAF, Icarus Verilog, Verilator,
Yosys, KLayout, Magic, netgen and OpenROAD-flow-scripts (`$FLOW_HOME`) are taken
from the machine, with the kit under `$PDK_ROOT`.

## 4 Contents

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top `tabby_pll.spice` that wires them |
| `rtl/` | pll_ctrl and its submodules in SystemVerilog, with the generated leg table |
| `bench/` | Block benches, the loop bench and the logic testbench, run by `signoff` |
| `layout/` | gdstk script of the charge pump and its plot |
| `flow/` | OpenROAD-flow-scripts configuration, constraints and run script of pll_ctrl |
| `model/` | Verilog-A oscillator-divider and filter, XSPICE PFD and behavioural pump of the loop model |
| `model/stand_in/` | Behavioural stand-ins used to close the loop before the transistor blocks |
| `tabby/` | ngspice runner, measurements, block fits, loop equations, behavioural loop and the d_cosim hook |
| `sweep/` | gm/ID and delay sweeps that generate `doc/tables/`, and the leg table generator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet and block sections, design review, failures, attempt records, plots and tables |
| `tests/` | Unit tests, with cases in `tests/cases/`, outside files in `tests/fixtures/` and planted faults in `tests/faults/` |
