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

The table below holds the figures of this release. Every figure is from the
schematic with junction areas and estimated wire loads, simulated in ngspice
with the kit's models. None is from an extracted layout yet. The run that made
each figure is named in the last column, where `loop`, `vco`, `cp` and `bias`
stand for `signoff sim signoff/pll.toml BENCH --corner C`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lock time at 800 MHz from a 2 ns phase step (us) | 1.06 | no value | not run | at most 10 | loop |
| Static phase error, mean of the last 20 of 150 cycles (ps) | 84.6 | no value | not run | at most 120, extracted pump | loop |
| Power at 800 MHz, 200 fF load (mW) | 2.13 | | | at most 14 | loop |
| Fastest band at vmid + 0.15 V (MHz) | 823.6 | 623.4 | 1034.9 | at least 800 | vco |
| Slowest band at vmid - 0.15 V (MHz) | 327.0 | 272.6 | 363.8 | at most 400 | vco |
| Least band overlap over 0.35 to 0.85 V (%) | 7.07 | 1.13 | 12.47 | at least 5 | vco |
| UP/DN mismatch at code 7, 0.3 to 0.9 V (%) | 1.85 | 3.22 | 2.35 | at most 2, stretch | cp |
| UP/DN mismatch over the lock window, codes 1 to 15 (%) | 1.18 | 3.81 | 1.47 | at most 8, design budget | cp |
| Bias start after a 50 ns supply ramp (us) | 0.210 | 0.255 | 0.172 | at most 1, stretch | bias |

At ss the fastest band reaches only 657.9 MHz at the top of the control range,
so the loop bench stops in its calibration and reports no lock (`loop` at ss).
The loop was not run at ff outside CI. The static phase error at tt is the
error after 3 us, when the loop is still tracking a slow drift of the
oscillator (vctrl rises by about 1.7 mV/us at the end of the run), and is not a
proven settled value. The lock transient at tt is plotted in
`doc/lock_transient.png`, and the loop bench and its figures are described in
`doc/loop.rst`.

The loop bench's closed transistor run took 65 minutes of CPU time at tt
(3,920 s on one ngspice thread), after a calibration of 6.4 minutes. This is
over the 20-minute budget for the deck at tt, so the two-run form (a settling
run with a behavioural ring and dividers, and ten transistor cycles started in
lock) applies when the corners are closed. CI is
estimated from these times at about 80 minutes on 8 cores, above its 30-minute
aim, because the loop bench runs whole at every corner.

Block figures, their benches and the design of each block are in
`doc/blocks/`. The rows not met, the parts not built and the faults not
planted are listed in `signoff/pending` with their reasons, and CI prints that
list.

## 2 Sign-off

`signoff` is a tool this project needs. It is installed on the project's
machines and runs every bench of `signoff/pll.toml` at the typical, slow and fast
corners, holding each figure to the locked limits in `signoff/pll.limits.toml`.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## 3 Use

Two commands do all of the set-up on a fresh machine. The first runs the main
job, the transistor loop at tt, and writes the lock transient to
`doc/lock_transient.png`. The second runs the tests and the whole sign-off, as
CI does.

```
make loop
make check
```

Other targets are listed below.

| Target | Action |
|---|---|
| `make test` | Unit tests of the measurements and sweeps (pytest) |
| `make signoff` | `signoff run` on each configuration, then the pending list |
| `make bench BENCH=vco CORNER=ss` | One bench at one corner |
| `make tables` | Regenerates the gm/ID and delay tables in `doc/tables/` |
| `make swap` | Closes the loop on behavioural stand-ins and swaps in one transistor block at a time |

The Python packages used are numpy, scipy, pytest and matplotlib, all installed
from PyPI by `make deps`.

## 4 Contents

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top `tabby_pll.spice` that wires them |
| `bench/` | Block benches and the loop bench, run by `signoff` |
| `model/stand_in/` | Behavioural stand-ins used to close the loop before the transistor blocks |
| `tabby/` | ngspice runner and the measurement code |
| `sweep/` | gm/ID and delay sweeps that generate `doc/tables/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet sections, design review, failures, plots and tables |
| `tests/` | Unit tests, with cases in `tests/cases/` and outside files in `tests/fixtures/` |
