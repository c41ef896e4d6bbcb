Charge pump
===========

1 Design
--------

The pump steers four binary legs of 1, 2, 4 and 8 units of 2 uA. Each leg has a PMOS
source and a cascoded NMOS sink that stay on while the leg is selected. Complementary
transmission gates, an NMOS and a PMOS of equal size in parallel, send each current
either to vctrl or to a dummy node. A follower holds dummy at vctrl, so the source and
sink drains do not move when a pulse starts or ends, and the charge that the NMOS and
PMOS of a gate inject is of opposite sign. The topology follows "High-Speed, Low-Power,
Transmission-Gate Based Charge Pump in 90nm CMOS for PLLs in RF/Microwave Systems"
(Trivedi et al.), sections 2 and 4, with the single switches there replaced by steering
pairs.

A nand2_2 gates up and dn with en, so en low keeps every current on the dummy side. One
phase then passes an inv_2 and the other an always-on TG sized to the same delay. Every
leg has its own four gate drivers. A nand2_1 or nor2_1 takes the phase and the leg
select, and an inv_2 drives the gate net, so both phases of every gate end in the same
stage. A leg that is not selected therefore keeps its vctrl gates off and its dummy gates
on, and its switched nodes never share charge with vctrl. The drawn gate nets carry 19 to
27 fF, about half of it to vss (section 3). When a nor2 drove such a net directly, its
slow rise kept a vctrl NMOS on up to 240 ps less than the PMOS beside it, and with the
inverters the vctrl phases of every leg's UP and DN gates agree within 15 ps in width
(extracted, code 15 at tt).

The gate widths are 0.3u, 0.6u, 1.2u and 2.4u for legs 0 to 3, in proportion to the leg
current, so the charge that a leg's gates leave in a cycle scales with its current and
its offset in time is alike at every code (section 5.3). 0.3u is the least width that
holds a contact in the drawn diffusion. Every leg keeps the same nand2_1, nor2_1 and
inv_2 drivers, because a drawn gate net outweighs the gates it drives. With drivers
scaled with the leg (inv_1 to inv_8, and nand2_2 and nor2_2 for legs 2 and 3), leg 0
left +0.17 fC at the high edge (85 ps, extracted, tt).

The bias block sources ibias into the cascode gate node of a wide-swing reference. The
10 uA across a 15 kOhm rppd sets the cascode gates above the sink gates, so the sinks run
at about 0.15 V of Vds and stay in saturation down to vctrl = 0.3 V. Two cascoded NMOS
units feed the PMOS diode that biases the sources.

Every leg stays biased at every code. The source, sink and cascode gates of all 15
units sit on pbias, nbias and ibias in every mode, and a leg is selected by its steering
gates alone. A leg that is not selected runs its current into dummy, as a selected leg
does between pulses, so a code change moves no gate charge onto the bias nets. When the
legs were switched off by gating their bias, enabling one dumped its gate charge onto
pbias and nbias, and the pump ran about 12 cycles with the wrong charge (section 5).
With en low, and at code 0, every leg is steered to dummy and the follower holds it.
An operating point of the schematic pump and bias block at tt (vctrl 0.6 V, en low and
high, codes 0 and 15) moved no node by more than 1.4 mV when 100 MOhm was added from
every node to ground, so no node of the pump is left to leakage while the bias block
runs. This check was run outside signoff.

The follower's output stage now carries the idle Iup - Idn of all 15 units at every
code. At tt it is +0.57 uA at vctrl = 0.3 V and -0.43 uA at 0.9 V (code 15 sweeps of
bench cp on the extraction), against the 16 uA that the output stage can sink.
The cost of biased legs is their current, which flows from vdd to vss through dummy.
It adds 19.2 uW at code 7 and 33.6 uW at code 1, where 14 units are not selected.

The follower is a two-stage amplifier. The first stage is an NMOS pair for the upper
part of the range and a PMOS pair for the lower part, with 4 uA tails, summed on one
node. The PMOS pair's mirror has its cascodes at ibias, so both halves of the mirror see
the same Vds. The output stage is a PMOS at 16 uA into eight sink units, with a 1.5 pF
Miller capacitor and a 5.7 kOhm nulling resistor. The loop crosses at 4.5 to 10 MHz with
about 60 degrees of margin over the lock window at every corner (AC runs of the follower
alone, loop broken at the dummy inputs). A 0.5 pF cap_cmim on dummy carries the leg
current while a pulse moves it off dummy.

Sizes come from the gm/ID tables (section 1 of the sizing tables) and are given beside
each device. Sources are 8u/4u and sinks 4u/4u a unit. The PMOS keeps a single long
device because only 0.29 V remains above vctrl = 0.85 V at 1.14 V.

2 Ports
-------

The ports are listed below.

============ ====== =================================================================
Port         Dir    Function
============ ====== =================================================================
up           in     High steers the selected sources to vctrl
dn           in     High steers the selected sinks to vctrl
leg0..leg3   in     Leg select, leg0 is 1 unit and leg3 is 8 units of 2 uA
en           in     High runs the pump, low holds every current on dummy
ibias        in     10 uA sourced in by the bias block, about 0.45 V at tt
vctrl        out    Control voltage node of the loop filter
vdd, vss     supply 1.2 V supply and ground
============ ====== =================================================================

3 Layout
--------

The layout is written by a gdstk script on the kit's layers and cells. Its rows are, from
the bottom, the sinks with their references, the cascodes with Rcas, the gate drivers of
kit cells, the NMOS and PMOS steering gates with the delay TGs, the
sources with the PMOS diode and the follower's PMOS tail, the follower's PMOS pairs and
output stage, and its NMOS pair, mirror and output sinks with Rz. The 15 units of each
kind of leg device are in one common-centroid row, leg 0 in the middle. Cc and Cdummy lie
over the follower rows.

Every pin rises on a Metal2 stub into the channel above its row, where Metal3 tracks run
along the row, and Metal4 columns join the channels. vctrl takes the last track of each
channel between two vss tracks, and its column has a vss column on each side.

The gate nets are routed apart from the switched source and sink nodes, because a gate
net's edge couples into such a node and the charge then leaves through whichever gate is
on. In the first drawn pump a gate net's column ran 0.5 um beside a sink node (6 fF), and
leg 0 left 4.2 fC a cycle (2,084 ps at tt). The rules below hold now.

* Gate-net tracks are nearest their row, and one empty track separates them from the
  other nets.
* A gate-net column keeps 1.5 um from every column of another net except vss, and 1 um
  from another gate net's column.
* The drain stub of each steering gate steps 0.3 um away from the gate stub beside it.
* Every gate-net column has a vss column 0.5 um to each side over its whole length.
* The two gate nets of a leg's UP or DN path take adjacent tracks at the same place in
  both steering channels, with the net of the row's vctrl gate below. Every switched
  node then runs beside both nets of its pair for the same length, so their opposite
  edges cancel.

Unguarded, leg 2's drive column ran 1.3 um from leg 0's sink column for 28 um (1.2 fF),
and code 5 left 0.73 fC more than legs 0 and 2 apart (extracted, tt). With the guards
the largest coupling from a gate net into another leg's switched node fell from 1.21 to
0.19 fF. With the paired tracks the largest difference between a switched node's
coupling to the two nets of its own pair fell from 0.26 to 0.06 fF. Both figures are
sums of the capacitors between the two nets in the extracted netlists of commits
ffea5af and 93de784.

The leg gates join pbias, nbias and ibias in their own rows. The Metal4 columns keep
the places they had in the drawing with leg enables, and the steering rows keep their
20.1 um inset from the left end, because the offset follows the gate-net routing. With
the rows drawn from the left end and the columns left to the placer, leg 3's drive
columns moved 12 um and the extracted offset at tt was 481.9 ps. With the rows inset but
the columns still placed afresh it was 152.5 ps, leg 3 alone leaving 1.8 fC a cycle.
Both runs preceded the guards and the paired tracks, and the columns have not been
placed afresh since.

The layout figures are given below. DRC, LVS and the area come from ``signoff run
signoff/charge_pump.toml --only drc,lvs``, and the wiring is the sum of the wiring
capacitors in the netlist extracted by ``signoff sim signoff/charge_pump.toml cp``. Both
were run on the drawing of commit 93de784. With the leg enables the pump took 15,871 um2
and 1,834 fF, and the drawing of commit f7431a6 took 14,227 um2 and 1,255 fF.

=================== ================= ==========================================
Figure              Value             Note
=================== ================= ==========================================
Size                126.5 x 114.2 um  Including the capacitors
area_um2            14,442            Drawn area
wiring_fF           1,437             Extracted wiring capacitance
drc, lvs            clean             Kit deck, and matched to the schematic
=================== ================= ==========================================

The drawn pump is shown below.

.. image:: ../charge_pump_layout.png

4 Testbench
-----------

The pump bench (bench cp) loads the pump with the loop filter and feeds ibias from the
bias block's ibias_cp output, as in the top. Its transient drives up and dn from the PFD,
whose ref and fb inputs pass through an inv_1 and an inv_2 each. The legs, en and hold
come from kit buffers. A voltage source at the filter's vmid pin sets the level to which
hold presets vctrl and C1. A 0 V ammeter between the pump and the filter feeds an
integrator of the bench, which reads 1 mV for 1 fC and uses the simulator's own
integration, so its charge agrees with the charge the filter receives.

The transient presets vctrl and C1 to each lock-window edge (vmid - 0.15 V and vmid +
0.15 V) and then runs every code through seven aligned cycles, in which ref and fb rise
together and the PFD's reset pulse is the only pulse, and reads the last of them. Each
pulse moves the follower's dummy node by about 60 mV, and the six cycles before the one
that is read bring the node from its idle state close to the pulse-to-pulse state it
has in lock. The codes follow a Gray order, so each switch moves one leg. The legs
switch 20 ns before a code's first cycle. Every leg stays biased, so a switch moves
pbias and nbias by about 0.1 mV (section 5.2) and needs no longer wait. The net charge
of a cycle is read from 2 ns before the edges to 100 ns after them, so the charge that
returns after the pulse is counted. The static offset of a code at an edge is that
charge over the code's Icp, the mean of its UP and DN currents at the same vctrl.
offset_ps is the worst magnitude over codes 1 to 15 and both edges.

The charge runs are made by the fit that bench bandwidth and bench model share, at
every code the logic drives at the corner and at that code's lock point (the mean over
the ratios whose chosen band takes it, vmid where none does). The fit's deck drives
the same PFD, pump, filter and bias block as the transient above, with fb stepped
through one-sided offsets of +200, +50, 0, -50 and -200 ps in steady pulsing at the
20 ns reference period. A positive offset is an UP-only pulse beside the reset overlap.
The first offset follows one cycle under hold and leaves out six cycles, each later
offset leaves out three, and the next cycle is read. The charge of a cycle is read over
one period from 3 ns before the reference edge, and dummy - vctrl is recorded beside it.
The deck runs at a relative tolerance of 1e-4 with a 0.2 ns bound on the time step
(section 5.4). Offsets stay under the least late threshold of any corner (490 ps), so
the late samplers never switch. The pump's Icp is the slope of the least-squares line
through the charges at -50, 0 and +50 ps, and its intercept is the net charge at zero
phase error.

In the pump's own configuration (``--offset``) the DC deck measures Icp at the two
window edges alone. The current sweeps, the mismatch, the follower offset and the power
are printed by the loop's configuration (``--steps``), which simulates the same
extracted pump.

The leg-change case (``--steps``) runs the pump from the PFD into the filter, with
hold presetting vctrl to the bias block's vmid. fb is 1 ns late in every cycle, so
every cycle carries an UP pulse. After 6 cycles at code 3 the code switches to 4,
halfway between two pulses, so every later cycle should carry the charge of code 4.
Twelve cycles follow. The settled charge is the mean of the last 4 cycles, which must
agree within 2.5 %, or the bench fails. leg_change_error_fc is the signed error of the
worst cycle against it, and leg_change_cycles counts the cycles before every later one
lies within 5 %. leg_change_pbias_mv and leg_change_nbias_mv are the largest moves of
the bias nets after the switch.

Steps are one cycle with ref 1 ns ahead of fb (UP) and one with fb 1 ns ahead (DN) at
vmid, for codes 1, 7 and 15, read at the C1 node 100 ns after each pulse. The steps
are followed by one DN-only interval at the highest code the logic drives at the
corner, which is 4 at tt, 10 at ss and 3 at ff (the driven cases of bench bandwidth).
Its legs switch 1 us before, and fb rises 2 ns ahead of ref, as in the loop bench's
phase step. follower_dn_only_mv is the signed largest dummy - vctrl from the fb edge
to 20 ns after it. The follower's output stage sinks 16 uA, which the selected
sources exceed from code 8 on while they run into dummy. Currents are
DC sweeps of a voltage source on vctrl from 0.3 to 0.9 V in 50 mV steps with up or dn
held high through kit inverters, since a DC sweep holds no PFD state. The follower
offset is dummy - vctrl with the pump idle, swept over the lock window at codes 1, 7, 9
and 15, and follower_offset_mv is its worst magnitude.

5 Figures
---------

The static offset is judged on the extracted pump. The figures below come from ``signoff
sim signoff/charge_pump.toml cp --corner tt,ss,ff --samples 0`` on the extracted netlist,
and from the same command with ``--schematic`` at tt. Where the bench prints a figure at
many points, the table gives its range.

=================== ====== ================ ================ ================ ================ ==========================
Figure              Unit   tt, extracted    ss, extracted    ff, extracted    tt, schematic    Condition
=================== ====== ================ ================ ================ ================ ==========================
offset_ps           ps     124.0            146.9            146.0            56.9             Codes 1 to 15, both edges
offset, low edge    ps     -124.0           +146.9           +146.0           +56.9            Signed worst, vmid - 0.15 V
offset, high edge   ps     +78.3            +72.9            -119.8           +29.8            Signed worst, vmid + 0.15 V
offset_code                1                7                7                2                Code of offset_ps
follower_offset_mv  mV     0.78             0.68             1.30             0.78             Idle, lock window
up_current_ua       uA     1.98 to 30.41    2.34 to 36.46    1.87 to 28.68    1.98 to 30.41    Codes 1 to 15, 0.3 to 0.9 V
down_current_ua     uA     1.99 to 30.17    2.38 to 36.35    1.87 to 28.26    1.99 to 30.17    Codes 1 to 15, 0.3 to 0.9 V
mismatch_pct        %      1.88             3.46             2.43             1.88             Code 7, 0.3 to 0.9 V
mismatch_window_pct %      1.19 to 1.21     0.71 to 0.77     1.52 to 1.55     1.19 to 1.21     Every code, lock window
net_charge_fc       fC     +1.37, +1.07     +2.48, +0.80     +1.93, +0.52     +0.53, +0.36     Code 7, low and high edge
reset pulse         ns     0.498            0.682            0.362            0.492            UP width of the PFD in lock
power_uw            uW     54.0             59.8             54.5             54.0             Code 7 idle, ibias excluded
=================== ====== ================ ================ ================ ================ ==========================

The table above is from the drawing with leg enables. With every leg biased, the same
command on the extraction of commit f7431a6, run one corner at a time, gives the
figures below, and ``--schematic`` at tt gives offset_ps of 56.0 ps. The row is met at
tt and missed at ss and ff, where it moved from 146.9 to 125.2 ps and from 146.0 to
167.3 ps.

=================== ====== ================ ================ ================
Figure              Unit   tt, extracted    ss, extracted    ff, extracted
=================== ====== ================ ================ ================
offset_ps           ps     109.2            125.2            167.3
offset, low edge    ps     +109.2           +125.2           +167.3
offset, high edge   ps     +54.4            -80.0            -69.9
offset_code                5                13               15
follower_offset_mv  mV     0.78             0.69             1.30
power_uw            uW     73.2             81.7             73.4
=================== ====== ================ ================ ================

With the leg enables the extracted pump missed the 40 ps design budget and the 120 ps
limit of the static_offset row at every corner. Leg 0 alone left about -0.25 fC a cycle
at the low edge at tt, which was the worst offset there. At ss and ff the worst codes
held legs 0 and 2 together (codes 5 and 7), which left 1 to 2.5 fC more than the legs
apart at the low edge. The schematic at tt gave 56.9 ps, because its leg 0 gates are
sized for the drawn pump. With every leg biased, leg 0 alone leaves -0.14 fC at the low
edge at tt, and the worst offsets at every corner lie at the low edge with two to
four legs selected.

The steps below come from ``signoff sim signoff/pll.toml cp --corner tt,ss,ff
--samples 0``, which simulates the schematic. They are given in order of code 1, 7
and 15.

====== ============================= =============================
Corner UP step (mV)                  DN step (mV)
====== ============================= =============================
tt     0.0858, 0.5609, 1.1071        -0.0835, -0.5368, -1.0479
ss     0.1026, 0.6737, 1.3596        -0.0968, -0.6691, -1.2956
ff     0.0898, 0.5674, 1.0921        -0.0887, -0.5612, -1.0684
====== ============================= =============================

At code 15 the step is below Icp x 1 ns over C1 + C2, because the one-sided nanosecond
of the pulse moves dummy away from vctrl and the reset overlap then shares that
difference with vctrl. In lock the one-sided part of a pulse is the static offset.

With the kit's mismatch models, ten fixed-seed samples at tt (``--samples 10``) give
the spread below. They were run on the schematic with the earlier drivers, whose legs
and follower are the ones drawn now. mismatch_pct misses the 2 % stretch row in eight of
the ten samples. Its value at tt without mismatch is already 1.88 %, set by the opposite
slopes of the two currents across the range. At code 7 the uncascoded PMOS source falls
by 2.2 % from 0.3 to 0.9 V and the cascoded sink rises by 1.1 %, so larger legs alone
would not bring the row under 2 %.

=================== ====== ================ =========================================
Figure              Unit   10 samples, tt   Note
=================== ====== ================ =========================================
mismatch_pct        %      1.64 to 3.17     Code 7, 0.3 to 0.9 V, 8 samples above 2
mismatch_window_pct %      0.76 to 3.23     Every code, lock window
follower_offset_mv  mV     0.50 to 1.69     Idle, lock window
=================== ====== ================ =========================================

The UP/DN mismatch in the lock window reaches 3.2 %, which over the 0.5 ns reset pulse
is 16 ps, and the follower's random offset adds to the injected charge.

In the whole CI run of commit 8752e65 the same ten samples, now on the extracted pump
with the buffered drivers, gave mismatch_pct of 1.75 to 4.82 % at code 7, eight of
them above 2 %. A sample run sweeps only the nominal code, because only this row reads
the samples.

5.1 Offset after steady pulsing
...............................

The figures in the table above read each code's first aligned cycle after 1 us
without pulses. In that cycle the follower's dummy node is still in its idle state. The
bench then read the eighth of eight aligned cycles. The figures below come from
``signoff sim signoff/charge_pump.toml cp --corner tt`` on commit f478404 (extracted
pump with leg enables), and the 100-cycle run is the same bench with ``--offset --lock-cycles 100
--codes 5`` outside signoff, on the same extracted netlist as bench loop's at tt.

=================== ====== ================ ================ ==========================
Figure              Unit   8 cycles         100 cycles       Condition
=================== ====== ================ ================ ==========================
offset_ps           ps     141.46           not run          Codes 1 to 15, both edges
offset_code                5                not run          Code of offset_ps
Code 5, low edge    fC     +1.4208          +1.4055          Net charge of the last cycle
Code 5, low edge    ps     +141.46          +139.95          Over Icp at that edge
Code 5, high edge   fC     +0.9403          +0.9242          Net charge of the last cycle
Code 5, high edge   ps     +93.87           +92.27           Over Icp at that edge
Code 1, low edge    ps     -122.93          not run          Worst code of the earlier read
Transient CPU time  s      517.6            486.7            ngspice process
=================== ====== ================ ================ ==========================

In the 100-cycle run the charge of each 20 ns cycle at the low edge rose from +0.91 fC
in the first cycle to +1.27 fC in the fifth and then fell by less than 0.01 fC over
the remaining 95 cycles. The eighth cycle therefore read within 0.02 fC (2 ps) of
the long run at both edges, while a first cycle after idle reads about 0.35 fC low at
code 5. Read in the pulse-to-pulse state, the worst offset moves from code 1 (124.0 ps)
to code 5 (141.5 ps at the low edge), which is the code the loop uses at N = 16 on
band 3 at tt. The row static_offset is missed by more than before.

With eight cycles a code the transient costs 518 CPU-seconds at tt against 84 to 92 s
with one, and the whole bench about 9.6 CPU-minutes a corner.

The bench now reads the seventh of seven aligned cycles, with the legs switched 20 ns
before the first. The table below compares it with the eight-cycle bench of commit
ae3801a. Both columns come from ``signoff sim signoff/charge_pump.toml cp --corner C``
on the extracted pump, the seven-cycle one on commit 04d54a6, and the ff figure of
eight cycles is the one of the whole CI run of commit dea45b2. The largest change is
taken over every code and both edges, and the CPU times are those of the ngspice
processes, eight cycles before the slash and seven after it.

====== ============ ============ =================== ============= =========
Corner offset_ps, 8 offset_ps, 7 Largest change      Transient CPU DC CPU
====== ============ ============ =================== ============= =========
tt     125.88 ps    125.94 ps    0.0062 fC (0.63 ps) 456 / 321 s   61 / 37 s
ss     156.19 ps    156.28 ps    0.033 fC (1.55 ps)  414 / 332 s   45 / 26 s
ff     202.4 ps     202.93 ps    not run             340 s         43 s
====== ============ ============ =================== ============= =========

The largest change at ss lies at codes 8 to 11 at the low edge, which read about
0.03 fC higher. The transient deck of bench cp on commit 7790fc3 was also run with 100
cycles for codes 5 and 14 at tt, outside signoff on the same extracted netlist. Its
charges are given below, and both readings stay within 0.035 fC of them.

=================== ====== ============ ============ ============
Figure              Unit   7 cycles     8 cycles     100 cycles
=================== ====== ============ ============ ============
Code 5, low edge    fC     +1.2648      +1.2643      +1.2549
Code 5, high edge   fC     +0.6640      +0.6630      +0.6294
Code 14, low edge   fC     +2.3165      +2.3172      +2.3173
Code 14, high edge  fC     -0.0487      -0.0487      -0.0735
=================== ====== ============ ============ ============

5.2 Leg change while pulsing
............................

The leg change from code 3 to 4 is given below. The tt column comes from ``signoff sim
signoff/pll.toml cp --corner tt`` on the extraction of commit f7431a6. The earlier pump
with leg enables was run through the same deck outside signoff, on its schematic at tt
with 8 cycles before the change and 24 after it.

======================= ====== ===================== =====================
Figure                  Unit   tt, extracted         Leg enables, schematic
======================= ====== ===================== =====================
leg_change_before_fc    fC     5.91                  5.86
First cycles after      fC     7.13, 7.26, 7.33      -8.12, -1.47, 1.03
leg_change_settled_fc   fC     7.35                  7.72
leg_change_error_fc     fC     -0.22                 -15.84
leg_change_cycles              0                     12
leg_change_pbias_mv     mV     0.08                  127.2
leg_change_nbias_mv     mV     0.12                  29.1
ngspice_change_cpu_s    s      58.6                  76.5
======================= ====== ===================== =====================

The first cycle after the change carries 3 % less than the settled charge and the
second 1.2 % less. The bias nets no longer move.

5.3 Static offset by leg code
.............................

The loop's static phase error may not exceed 120 ps. The plan keeps 8 % UP/DN mismatch
over the PFD's reset pulse and 2 ps of leakage out of it, and the rest is the pump's
offset, the net charge of a cycle over Icp. The measured rings at tt and ff are two to
three times as steep as the plan's 0.38 /V, so the span rule (legs x span = 52) drives
codes 2 to 4 there instead of the nominal 7. The plan's 0.5 fC a cycle at 12 uA is
therefore 62 to 125 ps at the codes driven at tt, and 250 ps at code 1, which the row
static_offset also judges. The budget is held in time instead, the same for every code,
and each leg may leave a share of charge in proportion to its current.

The budget at each corner is given below. kappa is bench vco's over the lock window
(Ring oscillator, section 6). The codes are those that bench bandwidth sweeps in the CI
run of commit b4a33a4, with each tap count read one edge high or low. The reset pulse
is the UP width that bench cp prints on commit 93de784, and the unit is 2 uA.

================= ============ ======= ======== ============= ============ ========== ===
Corner            kappa        Codes   Icp      0.5 fC / Icp  Reset pulse  Offset     Charge a
                  (1/V)        driven  (uA)     (ps)          (ns)         budget     unit (fC)
================= ============ ======= ======== ============= ============ ========== ==========
tt                0.70 to 0.92 2 to 4  4 to 8   62 to 125     0.497        78 ps      0.157
ss                0.37 to 0.49 5 to 10 10 to 20 25 to 50      0.681        64 ps      0.127
ff                0.95 to 1.23 2 to 3  4 to 6   83 to 125     0.361        89 ps      0.178
static_offset row              1 to 15 2 to 30  17 to 250                  120 ps     0.240
================= ============ ======= ======== ============= ============ ========== ==========

A residue fixed in charge for every leg gives an offset that grows as 1/Icp, so code 1
sets its bar. The steering gates are therefore sized with the leg (section 1). A leg of
2^k units then leaves 2^k times the charge of leg 0, the offset in time is alike at every
code, and the charge a unit of the table holds for each code.

The figures below come from ``signoff sim signoff/charge_pump.toml cp --corner C`` on
commit 93de784, on the extracted pump. Codes 1, 2, 4 and 8 show each leg alone, low edge
before the slash and high edge after it. The tt run was repeated in a second copy of the
same commit and gave the same figures.

========================== ====== ================ ================ ================
Figure                     Unit   tt, extracted    ss, extracted    ff, extracted
========================== ====== ================ ================ ================
offset_ps                  ps     55.06            79.69            50.62
offset_code                       13               12               8
offset, low edge           ps     +41.22           +79.69           +50.62
offset, high edge          ps     -55.06           +53.02           -21.36
Worst of the codes driven  ps     -39.72 (4)       +72.49 (8)       +11.99 (2)
Leg 0 (code 1)             ps     -38.24 / +2.82   +37.67 / +53.02  +9.46 / -12.57
Leg 1 (code 2)             ps     -35.23 / -2.94   -9.33 / +30.71   +11.99 / +0.42
Leg 2 (code 4)             ps     -39.72 / -18.97  +45.78 / +1.45   +32.89 / -9.01
Leg 3 (code 8)             ps     +14.01 / -27.70  +72.49 / -24.62  +50.62 / -11.29
ngspice_tran_cpu_s         s      378.8            369.7            398.1
ngspice_dc_cpu_s           s      42.1             42.3             44.7
========================== ====== ================ ================ ================

The row is met at every corner, against 125.9 / 156.3 / 202.9 ps with fixed gate widths.
At tt legs 0 to 2 leave -0.077, -0.142 and -0.319 fC at the low edge, in proportion to
their current within 10 %. Leg 3 leaves +0.225 fC there and does not follow the other
legs at any corner. At ss it leaves +1.40 fC at the low edge, and code 8 is the one code
driven at a corner that exceeds its budget. The same command with ``--schematic`` gives
31.18 ps at tt (code 15, commit cf36cb1), against 56.0 ps with fixed gate widths.

The loop's configuration, ``signoff sim signoff/pll.toml cp --corner tt`` on commit
93de784, gives the DC currents as before (1.98 to 30.41 uA up and 1.99 to 30.17 uA
down), mismatch_pct of 1.87 % and 1.85 to 3.49 % over the ten mismatch samples, eight
of them above 2 %. The first cycle after the leg change of section 5.2 now carries 5.5 %
less than the settled 8.07 fC (leg_change_error_fc -0.44 fC, leg_change_cycles 1), where
it carried 3 % less.
=======
5.4 Delivered charge against pulse width
........................................

The loop integrates the charge that the pump delivers in each reference cycle, so its
gain is the slope of that charge against the phase offset, read in steady pulsing at
each driven code's lock point (section 4). The charge runs below were made outside
signoff with the fit's deck of commit 0adb57e, on the netlists of bench bandwidth at tt
and ss (extracted pump, schematic PFD, filter and bias block), with offsets of 50 to
400 ps either side and two cycles read at each. The charges are given below, with the
DC current (the mean of UP and DN at the same vctrl) in the heading.

========= ==================== =====================
Offset    tt, code 4, 0.6000 V ss, code 10, 0.5700 V
(ps)      DC 8.024 uA (fC)     DC 24.096 uA (fC)
========= ==================== =====================
+400      +3.249               +9.691
+300      +2.408               +7.305
+200      +1.607               +4.652
+100      +0.764               +1.992
+50       +0.330               +0.379
0         -0.223               -1.398
-50       -0.788               -3.030
-100      -1.275               -4.643
-200      -2.129               -7.125
-300      -2.914               -9.547
-400      -3.705               -11.826
========= ==================== =====================

Between 200 and 400 ps each further picosecond carries 0.98 to 1.05 times the DC
current at tt and 0.95 to 1.09 times at ss. Within 50 ps of zero it carries 1.39 times
the DC current at both. The charge at zero offset of both codes is negative, so the
loop locks with fb late by about 20 ps at tt and 42 ps at ss, inside that steeper part. The excess is therefore
a small-signal effect. It adds a charge of about 0.5 fC at tt and 2 fC at ss across
zero. A pulse of several hundred picoseconds carries that charge as well, and each
picosecond beyond about 100 ps carries the DC current.

The loop in lock sees the slope within 50 ps of zero and not the DC current, so the fit
takes Icp as the least-squares line through the charges at -50, 0 and +50 ps. Bench
bandwidth scales each driven code's DC table by that slope over its DC current at the
lock point, and bench model scales its behavioural pump to the same slope. The linear
margin changes with it.

These runs need a relative tolerance of 1e-4. At the default of 1e-3 the same deck
moved a cycle's charge by up to 1 fC between offsets 10 ps apart, either way, and gave
the charge at zero offset the wrong sign at tt code 4. The table below compares the two
at tt code 4, from the fit's deck of commit 6b61207 with the offsets listed and the
same deck at 1e-4 (as in commit 0adb57e), both outside signoff. The earlier fit, a line
through +250 and -250 ps at the default tolerance, could be 2 uA off on top of the
excess above. That is enough to account for its reading of 5 to 30 % over the DC
current and for its step down from code 7 to code 8 at ss.

========= =================== ===================
Offset    reltol 1e-3 (fC)    reltol 1e-4 (fC)
(ps)
========= =================== ===================
+100      +0.414              +0.767
+50       -0.111              +0.329
+25       -0.150              +0.081
0         +0.279              -0.220
-10       -0.725              -0.324
-20       -0.413              -0.437
-30       -0.998              -0.545
-50       -1.072              -0.785
-100      -0.961              -1.273
========= =================== ===================

With a 1 ns bound on the time step in place of 0.2 ns, and the tolerance at 1e-4, the
charges at 50 and 200 ps stayed within 0.07 fC at both corners.

The figures below come from ``signoff sim signoff/pll.toml bandwidth --corner C`` on
commit 701a8b0, which runs every driven code at offsets of 200, 50 and 0 ps either side
with one cycle read. Near is the slope through -50, 0 and +50 ps, and far the mean slope
from 50 to 200 ps on the two sides.

==== ====== ======= ======= ======= ========= ======= ======== ======== ===========
Code Corner Lock    DC      Near    Near / DC Far     Far / DC Q at 0   Dummy +-200
            (V)     (uA)    (uA)              (uA)             (fC)     ps (mV)
==== ====== ======= ======= ======= ========= ======= ======== ======== ===========
2    tt     0.6000  4.014   5.362   1.336     4.461   1.111    -0.053   -2.8 -2.8
3    tt     0.5919  6.020   8.140   1.352     6.670   1.108    +0.025   -2.0 -2.8
4    tt     0.6000  8.024   11.065  1.379     8.765   1.092    -0.227   -3.6 -3.3
5    ss     0.5700  12.050  16.189  1.343     13.377  1.110    +0.091   -3.1 +4.8
6    ss     0.5813  14.464  21.273  1.471     16.357  1.131    -0.299   -4.0 +5.1
7    ss     0.5925  16.871  23.107  1.370     19.580  1.161    +0.219   -4.9 +6.3
8    ss     0.5700  19.273  26.804  1.391     22.678  1.177    -1.003   -5.8 +7.5
9    ss     0.5700  21.682  29.752  1.372     24.407  1.126    -0.440   -6.9 +8.5
10   ss     0.5700  24.096  34.029  1.412     27.333  1.134    -1.409   -7.0 +9.8
2    ff     0.6334  3.772   4.785   1.269     4.022   1.066    +0.011   -3.0 -2.8
3    ff     0.6300  5.658   7.075   1.250     5.995   1.059    +0.082   -2.1 +2.8
==== ====== ======= ======= ======= ========= ======= ======== ======== ===========

The slope near zero is 1.34 to 1.38 times the DC current at tt, 1.34 to 1.47 at ss and
1.25 to 1.27 at ff. The PFD's UP width less its DN width follows the offset within
7 ps at 50 and 200 ps (tt code 4 and ss code 10 of the same runs), so the excess lies in
the pump. Its cause was not found. The codes rise monotonically in slope at every
corner. dummy - vctrl stays within 10 mV at 200 ps.

The loop figures of bench bandwidth are compared below, with the DC current on commit
d474533 and with the slope near zero on commit 701a8b0, each from ``signoff sim
signoff/pll.toml bandwidth --corner C``. The ff run on the DC current was not made on
d474533. The CPU time is that of the whole bench, and the charge runs take 323 s at tt,
622 s at ss and 239 s at ff of it.

====== ========== =========== ========== ========== ========== =========
Corner Icp        Commit      bw_min_mhz bw_max_mhz pm_min_deg CPU (min)
====== ========== =========== ========== ========== ========== =========
tt     DC         d474533     1.126      2.024      62.17      3.57
tt     Near zero  701a8b0     1.486      2.927      64.79      8.49
ss     DC         d474533     1.511      3.620      62.87      3.07
ss     Near zero  701a8b0     2.083      5.451      57.16      13.25
ff     Near zero  701a8b0     1.124      1.993      58.09      7.90
====== ========== =========== ========== ========== ========== =========

With the slope near zero the row bandwidth_high is missed at ss, where N = 14 on band 2
at code 10 reaches 5.451 MHz against 4.5 MHz, and its margin falls to 57.16 degrees.

The DN-only figure of bench cp comes from ``signoff sim signoff/pll.toml cp --corner C
--samples 0`` on commit 6b61207 (extracted pump). Every figure is positive, because
dummy rises while the selected sources run into it, and its peak falls about 1 ns after
the DN-only interval ends.

====== ==== ===================
Corner Code follower_dn_only_mv
====== ==== ===================
tt     4    +26.76
ss     10   +82.50
ff     3    +20.12
====== ==== ===================

6 Limitations
-------------

The follower's output stage sinks at most 16 uA, and its loop crosses at 4.5 to 10 MHz.
A one-sided pulse of a few nanoseconds at a high code therefore moves dummy away from
vctrl, and the next pulse carries extra charge. This occurs during acquisition and not
in lock. A DN-only interval of 2 ns lifts dummy 82.5 mV above vctrl at ss code 10 and
27 mV at tt code 4 (section 5.4).

Within 50 ps of zero offset the pump delivers 1.25 to 1.47 times its DC current per
picosecond, and beyond about 100 ps the DC current. The cause of the excess was not
found, and with it the loop exceeds the 4.5 MHz bandwidth limit at ss (section 5.4). The charge runs read each driven code at one
lock point, so a code's slope at the other lock points of its driven cases is taken
from the DC table's shape.

Bench cp's transient decks run at the default relative tolerance of 1e-3, at which the
fit's deck moved a cycle's charge by up to 1 fC (section 5.4). Its net charges and
offset_ps have not been read again at 1e-4.

The charge runs at 1e-4 cost 107 CPU-seconds a code at tt and 104 s at ss, so bench
bandwidth takes 8 to 13 CPU-minutes a corner where it took 3 to 4, and bench model's
fit runs the same deck at the same codes. The follower offset grows outside the lock window, to about 20 mV at 0.9 V at
ss and 35 mV at 0.3 V at ff, where one input pair runs out of headroom.

The static offset of the extracted pump is 50.6 to 79.7 ps over the three corners
(section 5.3). Leg 3 does not scale with the other legs, and at ss it leaves +1.40 fC
at the low edge, so code 8 reads 72.5 ps against the 64 ps budget of the codes that the
loop drives there.

The leg-change run adds 51.0 CPU-seconds to bench cp in the loop's configuration at
every corner (tt, extracted, commit 7790fc3).

The Metal4 columns are placed from a fixed table. A net that is added gets its column
from the placer, and the offset must then be read again on the extraction.

With ``--offset`` and one aligned cycle a code, the pump bench cost 129 to 149
CPU-seconds a run on the extracted pump, measured on the ngspice processes with three
runs on the machine at once: 45 to 58 s for the DC sweeps and 84 to 92 s for the
transient. With seven cycles it costs 358 to 383 CPU-seconds a corner (section 5.1),
against 458 to 518 s with eight. The aim of 3 CPU-minutes a corner is not met, because
every aligned cycle costs about 73 time points and the high codes at ss need six
cycles before the one that is read. Each dc command of the current deck starts in gmin
stepping, which costs about 2.5 CPU-seconds.

7 Planted fault
---------------

The planted fault ``tests/faults/fault_reversed_legs.patch`` wires the leg inputs in
reversed bit order in the schematic and in the drawing alike. Every select gate and
inverter of leg k takes leg(3-k), so the ports keep their names and order and LVS
still matches (``signoff run signoff/charge_pump.toml --only lvs`` on a patched clone
of commit a196a20, 187 devices and 11 ports). A code then steers the legs of its bit
reversal, and code 7 drives 14 units where code 8 drives one.

Bench bandwidth catches the fault through the pump's DC current table, which its fit
takes from the product's own wiring of the bias block and the pump. The figures below
were printed by ``signoff sim signoff/pll.toml bandwidth --corner C`` on commit a196a20
and on a patched clone of it, both from the loop model fitted to the schematic blocks
and the extracted pump.

====== ============= ================== ================== ==================
Corner Run           bw_min_mhz         bw_max_mhz         pm_min_deg
====== ============= ================== ================== ==================
tt     Product       1.125              2.024              62.16
tt     Fault         0.807              9.340              46.59
ss     Product       1.511              3.620              62.87
ss     Fault         0.398              6.769              44.91
ff     Product       0.932              1.582              54.49
ff     Fault         1.676              7.338              55.90
====== ============= ================== ================== ==================

The row bandwidth_high fails at every corner, so the fault entry of ``signoff/pll.toml``
names it. The row phase_margin also fails at tt and ss, and bandwidth_low at ss, where
code 8 carries 2.4 uA in place of 19.3 uA at vmid.
