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
first line, and the same table is section 6 of the datasheet. Bench vco, cp, bias and
spur simulate blocks, bench loop has settling runs (PFD, pump, filter and bias on
transistors, the oscillator and dividers as the model fitted at that corner), a step
run for the lock time and runs from lock at the lock points for the static error, and ten
cycles with every block on transistors, and bench model, dvfs and jitter use the loop
model fitted to the blocks at that corner. The pump is the extraction of its drawn
layout in every bench, and every other block is a schematic with junction areas and
estimated wire loads. Rows that are not met, and the parts not built yet, stand in
`signoff/pending` with their reasons, and CI prints that list.

<!-- results: begin -->
Figures of the whole CI run of commit d9f3071 (.ci/run on a clean clone, empty HOME), written by doc/results.py.

| Row | Limit | tt | ss | ff | Margin | Source |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 280.4 | 245.9 | 320.4 | 79.62 at ff | bench vco (schematic) |
| range_high | at least 800 MHz | 1,196 | 888.2 | 1,574 | 88.17 at ss | bench vco (schematic) |
| band_overlap | at least 5 % | 30.2 | 9.59 | 51.76 | 4.59 at ss | bench vco (schematic) |
| ring_drift | at most 50 ppm/us | 0.81 | 0.74 | 10.09 | 39.91 at ff | bench vco (schematic) |
| lock_typical | at most 10 us | 1.28 |  |  | 8.72 at tt | bench loop, settling run (schematic, charge_pump extracted) |
| lock_corners | at most 10 us | 1.28 | 1.6 | 1.18 | 8.4 at ss | bench loop, settling run (schematic, charge_pump extracted) |
| static_phase_error | at most 120 ps | -61.12 | -56.79 | -70.2 | 49.8 at ff | bench loop, settling run (schematic, charge_pump extracted) |
| power | at most 14 mW | 2.255 |  |  | 11.74 at tt | bench loop, ten cycles (schematic, charge_pump extracted) |
| lock_count | at most 0 | 0 | 0 | 0 | 0 at tt | bench loop, ten cycles (schematic, charge_pump extracted) |
| lock_correction | at most 0 | 0 | 0 | 0 | 0 at tt | bench loop, ten cycles (schematic, charge_pump extracted) |
| model_agreement | at most 20 % | 16.68 | 16.96 | 9.95 | 3.04 at ss | bench loop, model against the ten cycles (schematic, charge_pump extracted) |
| reference_spur | at most -32 dBc | -77.52 | -84.45 | -72.04 | 40.04 at ff | bench spur (schematic, charge_pump extracted) |
| bandwidth_low | at least 0.7 MHz | 1.665 | 0.9363 | 2.322 | 0.2363 at ss | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| bandwidth_high | at most 4.5 MHz | 2.406 | 1.207 | 3.111 | 1.389 at ff | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| phase_margin | at least 50 deg | 65.38 | 63.17 | 64.22 | 13.17 at ss | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| relock | at most 4 us | 2.215 | 2.855 | 1.955 | 1.145 at ss | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| jitter | at most 12 ps |  | 27.89 |  | missed by 15.89 at ss | bench jitter, model fitted to the blocks (schematic, charge_pump extracted) |
| dvfs | at most 0 |  |  |  | pending, see the pending list | bench dvfs, model fitted to the blocks (schematic) |
| logic_failures | at most 0 | 0 |  |  | 0 at tt | bench logic, RTL in Icarus |
| logic_cases | at least 5 | 18 |  |  | 13 at tt | bench logic, RTL in Icarus |
| reset_unknowns | at most 0 | 0 |  |  | 0 at tt | bench logic, RTL in Icarus |
| route_violations | at most 0 | 0 |  |  | 0 at tt | bench flow, routed logic in OpenSTA |
| setup_slack_slow | at least 0 ns | 1.714 |  |  | 1.714 at tt | bench flow, routed logic in OpenSTA |
| hold_slack_slow | at least 0 ns | 0.1698 |  |  | 0.1698 at tt | bench flow, routed logic in OpenSTA |
| setup_slack_fast | at least 0 ns | 1.885 |  |  | 1.885 at tt | bench flow, routed logic in OpenSTA |
| hold_slack_fast | at least 0 ns | 0.1128 |  |  | 0.1128 at tt | bench flow, routed logic in OpenSTA |
| jitter_stretch | at most 9 ps, stretch |  | 27.89 |  | missed by 18.89 at ss | bench jitter, model fitted to the blocks (schematic, charge_pump extracted) |
| pump_mismatch | at most 2 %, stretch | 1.747 to 4.817 (10 samples) |  |  | missed by 2.817 at tt sample 3 | bench cp (schematic, charge_pump extracted) |
| pump_up_current | reported uA, stretch | 1.983 to 30.41 | 2.339 to 36.46 | 1.871 to 28.68 |  | bench cp (schematic, charge_pump extracted) |
| pump_down_current | reported uA, stretch | 1.99 to 30.17 | 2.383 to 36.35 | 1.866 to 28.26 |  | bench cp (schematic, charge_pump extracted) |
| pump_step | reported mV, stretch | 0.0914 to 1.011 | 0.1074 to 1.313 | 0.0826 to 1.101 |  | bench cp (schematic, charge_pump extracted) |
| bias_start | at most 1 us, stretch | 0.2102 | 0.2552 | 0.1717 | 0.7448 at ss | bench bias (schematic) |
| cold_start | reported us, stretch | 10.53 | 11.39 | 10.53 |  | bench model, model fitted to the blocks (schematic, charge_pump extracted) |
| dvfs_overshoot | reported %, stretch |  |  |  | no value (not run) | bench dvfs, model fitted to the blocks (schematic) |
| pump_area | reported um2, stretch |  |  |  | 15,871 um2 | drawn layout |
| static_offset | at most 120 ps | 124 | 146.9 | 146 | missed by 26.87 at ss | bench cp (schematic, charge_pump extracted) |
<!-- results: end -->

Calibration measures the ring at the corner it runs at. After the band search the
chosen band is counted with vctrl preset to taps at 3/8 and 5/8 of VDD on the bias
block's divider, through the filter's hold switches. A new ratio is taken in band only
when its target count lies inside that span by one count on each side, and the pump's
leg code holds legs x span at 52, so Icp x Kvco / N is the same at every corner. A
relock that declares no lock within 200 reference cycles gates the output and searches.
In the CI run of commit dea45b2 the model's bandwidth at ss spans 2.40 to 3.32 MHz over
N and band (bw_spread 1.38 at that corner; the spread over all corners was not read
because tt and ff had not ended), and every one-step change that the span rule takes in
band relocked within 1.94 us at ss.

The pump is drawn by `layout/charge_pump.py` (14,227 um2, DRC and LVS clean). Every
leg stays biased and is selected by its steering gates alone, so a leg change under a
running pump leaves -0.22 fC in its first cycle, where the earlier leg enables left
-15.8 fC and 12 cycles of wrong charge. The extraction replaces the schematic in every
bench of both configurations. Its own row, static_offset, is missed at 125.9 / 156.2 /
202.4 ps at tt / ss / ff against 120 ps, now read in the follower's pulse-to-pulse state
(whole CI run of commit dea45b2), while the schematic gives 56.0 ps at tt. Two attempts
are recorded in `doc/attempts/`. The sign-off labels this row and the loop's rows as
schematic, because the PFD, filter and bias in the same benches are not drawn.

The model's pump is fitted from steady pulsing through the filter at each code's lock
point, and follows a current table against vctrl, and the model's ring stops at the
tuning window's ends. In the last CI run the settling run's static error is -24.6 ps at
tt and -17.9 ps at ff, beside the fitted pump's prediction of -25.4 and -21.6 ps, and
the model agrees with the ten transistor cycles within 11.7 / 17.8 / 7.8 % at tt / ss /
ff (16.7 / 17.0 / 10.0 % before). At ss the settling run had not settled within its 170
cycles, so that row stands in `signoff/pending`.

The jitter row is missed. bench jitter estimates 27.9 ps rms at ss against 12 ps, from
the ring's impulse sensitivity (charge kicks in one transient) and the device noise of
.noise runs shaped by the fitted loop. Two thirds of it is the bias block's current
noise, which reaches the ring's stage currents unfiltered, and most of the rest the
ring's own mirrors. The logic's flow routes pll_ctrl with no violation and positive
setup and hold slack at the slow and fast corners, in 45,808 um2 of placed cells (the
span's divider added about 13,400 um2). Bench dvfs walks the ratio from 8 to 16
and back in one model run (Loop bench, section 7). Two planted circuit faults and
the corner crossings of every block are not built yet.

The whole transistor loop (`make loop`) was last run on commit 800f835, before the
pump was repaired and drawn: it locked in 0.52 us at tt from a 2 ns step and took
78.2 CPU-minutes, and `doc/lock_transient.png` is from that run.

### 1.1 CI time

The last whole CI run started (`bash .ci/run` on a clean clone of commit dea45b2 with
an empty HOME, 8 cores, load about 11) had not ended when this section was written.
Its pump configuration ended OPEN, and the benches that had ended printed the CPU
time below, in CPU-minutes. Bench model at tt and ff was still stepping through its
relock runs, and the loop configuration's verdict was not yet given. That run reads the
ss settling run as not settled, which the pending list now carries, so its own verdict
cannot be SIGNOFF OPEN, and no whole CI run of the commits after it has been made.

| Bench | CPU-minutes | Runs |
|---|---|---|
| loop | 105.8 | tt 35.0, ss 33.7, ff 37.1 |
| vco | 55.1 | tt 18.9, ss 16.8, ff 19.5 |
| cp, pump configuration | 30.0 | tt 10.0, ss 9.8, ff 10.2 (eight aligned cycles a code) |
| model | 14.7 at ss | tt and ff not ended |
| spur | 5.9 | three corners |
| flow | 4.9 | once |
| jitter | 3.4 | ss |
| logic, bias | 3.0 | |
| cp, loop configuration | not summed | |

The sum of what ended is about 223 CPU-minutes, and with bench model at three corners
and bench cp in the loop's configuration the whole is about 265, far above the 120
CPU-minutes that a machine with two cores can finish within CI's limit. KLU in the
transient decks saved about a fifth of each loop deck, but the steady pump fit, the
eighth-cycle offset reading of bench cp, the span calibration's longer cold start and
the relock run of every in-band step added more than that. This stands first in
`signoff/pending` (key ci_cpu_time).

### 1.2 Gaps found by reading the benches

The bias block's pump output is loaded by a diode-connected NMOS of the pump's
input size in the fit's ring and divider decks (which bench vco shares), bench
divider, the ring-alone runs of bench loop and the ring decks of bench jitter, where
the charge pump itself should be its load. With the pump itself as that load, band 3
at tt ran the same five frequencies to 1 kHz and took 66 % more CPU time (fit ring
deck, run outside signoff), so the stand-in stays for now. The same decks stand a
30 fF capacitor or a kit inverter for the divider's clock pins on the prescaler
output, which are about 35 fF. Both are listed in `signoff/pending`.

Bench spur reads a state close to its start rather than a long-running one. It presets
vctrl and the filter nodes with `.ic` and steers its offset search by the net charge of
the third reference cycle, where the follower's dummy node may not have reached its
pulse-to-pulse state. Bench cp now reads the eighth aligned cycle, which a 100-cycle run
at code 5 and tt matched within 0.02 fC (doc/blocks/charge_pump.rst). Bench spur has not
been compared with a long run yet.

The PFD, pump, filter and bias are wired in several decks of their own, the fit's
steady-pulsing and current decks, bench cp's transients and bench spur's ripple deck, and bench jitter repeats the
fit's ring wiring. One wiring function in the fit module should serve them all, so
that a change to the top reaches every bench.

The fit's ring deck, which bench vco shares, steps vctrl through its points in one run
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
dvfs fits every code that a tap count one edge off would give, and fails if the logic
drives another, but the relock runs of bench model fit only the codes of the table and
would stall there. bench loop's model comparison presets the model at the fit's lock
point, which lies off the oscillator card's curve between its grid points by up to
170 ppm at ff and may raise model_error_pct.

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
| `make model CORNER=tt` | Bench model at one corner: the fitted loop model's rows, the cold start and the drift case |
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
