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
netlist on the kit's sg13_lv devices, rppd and cap_cmim.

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

The table below holds the figures of this release at the three corners of the
locked limits. They come from one whole CI run (`.ci/run` on a clean clone of
commit 7e943b0 with an empty HOME), and the last CI run, of commit 800f835, gave
the same figures. In the last
column, `vco`, `loop`, `model`, `cp`, `bias` and `logic` name the bench. The block
benches simulate the schematic with junction areas and estimated wire loads. The
settling run of bench loop has the PFD, pump, filter and bias as schematic and the
oscillator and dividers as the model fitted at the same corner, the ten cycles of
bench loop have every block as schematic, and bench model is the loop model fitted
to the schematic blocks at that corner. No figure comes from an extracted layout
yet.

| Row | Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|---|
| range_low | Slowest band at vmid - 0.15 V (MHz) | 280.4 | 245.9 | 320.4 | at most 400 | vco, schematic |
| range_high | Fastest band at vmid + 0.15 V (MHz) | 1195.8 | 888.2 | 1574.5 | at least 800 | vco, schematic |
| band_overlap | Least overlap of adjacent bands, 0.35 to 0.85 V (%) | 30.20 | 9.59 | 51.76 | at least 5 | vco, schematic |
| ring_drift | Worst ring drift, bands 0 and 15 at vmid over 2 us (ppm/us) | 0.81 | 0.74 | 10.09 | at most 50 | vco, schematic |
| lock_typical, lock_corners | Lock time from a 2 ns step at 800 MHz (us) | 1.26 | 1.84 | 1.10 | at most 10 | loop, settling run |
|  | Lock declared by the detector (us) | 1.62 | 2.18 | 1.62 |  | loop, settling run |
| static_phase_error | Static phase error, settled mean (ps) | 18.2 | no value | 30.6 | at most 120, extracted pump | loop, settling run |
| power | Power at 800 MHz, 200 fF load (mW) | 2.21 | 1.94 | 2.74 | at most 14 at tt | loop, ten cycles, schematic |
| lock_count | Feedback periods with a wrong ring-edge count | 0 | 0 | 0 | 0 | loop, ten cycles, schematic |
| lock_correction | Runs corrected the wrong way | 0 | 0 | 0 | 0 | loop, ten cycles, schematic |
| model_agreement | Largest model error on the ten cycles (% of 0.5 ns) | 9.8 | 10.6 | 12.0 | at most 20 | loop, model against schematic |
| bandwidth_low | Least closed-loop bandwidth over N and band (MHz) | 1.52 | 0.89 | 2.20 | at least 0.7 | model, fitted at the corner |
| bandwidth_high | Largest closed-loop bandwidth (MHz) | 2.25 | 1.19 | 2.93 | at most 4.5 | model, fitted at the corner |
| phase_margin | Least phase margin (degrees) | 64.9 | 62.5 | 64.4 | at least 50 | model, fitted at the corner |
| relock | Relock after an in-band ratio step (us) | 2.17 | 2.88 | 1.92 | at most 4 | model, fitted at the corner |
| cold_start | Cold start to clk_en at N = 16 (us) | 10.53 | 11.41 | 10.49 | stretch | model, fitted at the corner |
|  | Drift case: ring moved by its change at the other V and T extreme (%) | -7.6 | +15.6 | -13.4 |  | model, fitted at the corner |
|  | Drift case: locked at the end of 40 us (1 = yes) | 1 | 1 | 1 |  | model, fitted at the corner |
| pump_mismatch | UP/DN mismatch at code 7, 0.3 to 0.9 V (%) | 1.85 | 3.22 | 2.35 | at most 2, stretch | cp, schematic |
| bias_start | Bias start after a supply ramp (us) | 0.210 | 0.255 | 0.172 | at most 1, stretch | bias, schematic |
| logic_failures, logic_cases, reset_unknowns | Logic bench failures, cases, unknown outputs after reset | 0, 18, 0 | | | 0, at least 5, 0 | logic, RTL in Icarus |

The settling run starts as the product does, from the band that the count rule
chooses at vmid with vctrl and C1 held at vmid, and then a 2 ns phase error. It
runs 170 reference cycles, and a static error that has not settled by the fitted
slope of its last 20 cycles is not printed: at ss the run ends at 77 ps, still
rising 1.4 ps a cycle, because the pull-in from vmid to the lock point takes about
110 cycles there. static_phase_error stays open in `signoff/pending` until it is
judged on the extracted pump. The model's error on the ten cycles is 9.8 to 12.0 %
of the 0.5 ns step (`doc/ten_cycles.png`, tt), after the pump's fit moved to the
loop's own 20 ns period. The rows not met and the parts not built are listed in
`signoff/pending` with their reasons, and CI prints that list.

The drift case of the design review (section 2, case 3) runs in bench model: the
loop locks at N = 16, then the ring moves by its own change at the other supply and
temperature extreme (1.14 V and 125 C from tt and ff, 1.26 V and -40 C from ss). At
every corner lock is lost, the band search runs again on a neighbouring band, and
the loop ends locked.

The ring runs with kappa of 0.70 to 0.91 /V over the lock window at tt, 0.37 to 0.49
at ss and 0.95 to 1.23 at ff, above the 0.3 to 0.5 /V of the plan, because its range
at ss needed a stronger V-to-I. The leg table was regenerated from this ring, with
seven legs at 0.55 /V as the nominal loop gain, and the bandwidth and margin stay
inside their rows at every corner, N and band. The whole transistor loop ran once at tt on this release, outside CI
(`python3 bench/loop.py --full --corner tt --cycles 100`, the command of `make loop`
with 100 reference cycles instead of 150): band 3 by a search on the whole IP, leg
code 5 from the leg table, vctrl and the filter preset at the ring's 800 MHz point
(0.5638 V), then a 2 ns step. The first compared error was 2172 ps, lock came in
0.52 us, and the power was 2.20 mW; after 100 cycles the error still moved 0.62 ps a
cycle, so no static error was read. It took 78.2 CPU-minutes while the last CI run
shared the machine. `doc/lock_transient.png` is from that run.

### 1.1 CI time

The last whole CI run (`bash .ci/run` on a clean clone of commit 800f835 with an
empty HOME) passed with both configurations OPEN and took 41 minutes (2,462 s) of
wall time on 8 cores. The whole transistor loop (`make loop`, one ngspice process)
ran alongside it on the same machine. Its figures are those of the table above.
The benches printed 89.0 CPU-minutes for bench loop at tt, ss and ff together,
44.9 for bench model, 48.7 for bench vco and 0.7 for bench logic, 183.3 in all.
Benches cp and bias print none; bench cp, run alone at tt with its ten mismatch
samples by `signoff sim`, took 24.3 CPU-minutes for its eleven runs, so its thirteen
runs in the pll configuration and three in the charge_pump configuration come to
about 35 on a quiet machine, and bench bias to about 1. The sum of that run is
therefore about 220 CPU-minutes, above the aim of 200.

The run before it, of commit 7e943b0 with no other load, gave the same figures in
32 minutes (1,914 s), with 72.2 CPU-minutes for bench loop, 38.4 for bench model,
39.4 for bench vco and 0.7 for bench logic, about 188 with cp and bias. The CPU time
of the same runs thus moves by a fifth with the machine's load, and the margin
under 200 CPU-minutes is not there; this stands in `signoff/pending` (key
ci_cpu_time). Each bench runs one ngspice process at a time besides bench loop's
settling run, because signoff runs the benches and corners side by side, and more
processes than cores raised the CPU time of the same runs by up to 1.9 times in an
earlier run.

### 1.2 Gaps found by reading the benches

The bias block's pump output is loaded by a diode-connected NMOS of the pump's
input size in the fit's ring and divider decks (which bench vco shares), bench
divider and the ring-alone runs of bench loop, where the charge pump itself should
be its load. With the pump itself as that load, band 3 at tt ran the same five
frequencies to 1 kHz and took 66 % more CPU time (fit ring deck, run outside
signoff), so the stand-in stays for now. The same decks stand a 30 fF capacitor or
a kit inverter for the divider's clock pins on the prescaler output, which are about
35 fF. Both are listed in `signoff/pending`.

## 2 Sign-off

`signoff` is a tool this project needs. It is installed on the project's
machines and runs every bench of `signoff/pll.toml` at the typical, slow and fast
corners, holding each figure to the locked limits in `signoff/pll.limits.toml`.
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
| `make tables` | Regenerates the gm/ID and delay tables in `doc/tables/` |
| `make swap` | Closes the whole loop on behavioural stand-ins and swaps in one transistor block at a time |

The Python packages used are numpy, scipy, pytest and matplotlib, all installed
from PyPI by `make deps`. ngspice 45, OpenVAF, Icarus Verilog, Verilator and Yosys
are taken from the machine.

## 4 Contents

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top `tabby_pll.spice` that wires them |
| `rtl/` | pll_ctrl and its submodules in SystemVerilog, with the generated leg table |
| `bench/` | Block benches, the loop bench and the logic testbench, run by `signoff` |
| `model/` | Verilog-A oscillator-divider and filter, XSPICE PFD and behavioural pump of the loop model |
| `model/stand_in/` | Behavioural stand-ins used to close the loop before the transistor blocks |
| `tabby/` | ngspice runner, measurements, block fits, loop equations, behavioural loop and the d_cosim hook |
| `sweep/` | gm/ID and delay sweeps that generate `doc/tables/`, and the leg table generator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet sections, design review, failures, plots and tables |
| `tests/` | Unit tests, with cases in `tests/cases/`, outside files in `tests/fixtures/` and planted faults in `tests/faults/` |
