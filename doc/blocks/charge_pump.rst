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
leg has its own four gate drivers: a nor2 for each phase that turns the vctrl gate on
and a nand2 for its complement, with the leg select on their second inputs. A leg that
is not selected therefore keeps its vctrl gates off and its dummy gates on, and its
switched nodes never share charge with vctrl. Legs 0 and 1 use the _1 cells and legs 2
and 3 the _2 cells.

The gate widths are 0.6u, 0.9u, 1.2u and 1.8u for legs 0 to 3. They are not scaled with
the leg current, because the net charge that a leg injects in a cycle changes sign with
the gate width. At ss and the low lock-window edge, leg 0 left -0.15 fC a cycle with a
0.3u gate and +0.004 fC with 0.6u, and leg 3 left +0.35 fC with 2.4u.

The bias block sources ibias into the cascode gate node of a wide-swing reference. The
10 uA across a 15 kOhm rppd sets the cascode gates above the sink gates, so the sinks run
at about 0.15 V of Vds and stay in saturation down to vctrl = 0.3 V. Two cascoded NMOS
units feed the PMOS diode that biases the sources. A leg that is not selected has its
source gate tied to vdd and both of its sink gates to vss, and the node between its sink
and cascode is held at vdd by a small PMOS, so no node of the leg floats.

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

3 Testbench
-----------

The pump bench (bench cp) loads the pump with the loop filter and feeds ibias from the
bias block's ibias_cp output, as in the top. Its transient drives up and dn from the PFD,
whose ref and fb inputs pass through an inv_1 and an inv_2 each. The legs, en and hold
come from kit buffers. A voltage source at the filter's vmid pin sets the level to which
hold presets vctrl and C1. A 0 V ammeter between the pump and the filter feeds an
integrator of the bench, which reads 1 mV for 1 fC and uses the simulator's own
integration, so its charge agrees with the charge the filter receives.

The transient presets vctrl and C1 to each lock-window edge (vmid - 0.15 V and vmid +
0.15 V) and then runs every code through one aligned cycle, in which ref and fb rise
together and the PFD's reset pulse is the only pulse. The codes follow a Gray order, so
each switch moves one leg, and every code is held for 1 us before its cycle because a
leg switch disturbs the bias for several hundred nanoseconds (at tt, code 12 after code
4 read up to 0.05 fC away from its settled value after 600 ns and up to 0.03 fC after
1.5 us). The net charge of a cycle is read from 2 ns before the edges to 100 ns after
them, so the charge that returns after the pulse is counted. The static offset of a code at an edge
is that charge over the code's Icp, the mean of its UP and DN currents from the DC
sweeps at the same vctrl. offset_ps is the worst magnitude over codes 1 to 15 and both
edges.

Steps are one cycle with ref 1 ns ahead of fb (UP) and one with fb 1 ns ahead (DN) at
vmid, for codes 1, 7 and 15, read at the C1 node 100 ns after each pulse. Currents are
DC sweeps of a voltage source on vctrl from 0.3 to 0.9 V in 50 mV steps with up or dn
held high through kit inverters, since a DC sweep holds no PFD state. The follower
offset is dummy - vctrl with the pump idle, swept over the lock window at codes 1, 7, 9
and 15, and follower_offset_mv is its worst magnitude.

4 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml cp --corner CORNER --samples 0`` at tt, ss and ff. Where
the bench prints a figure at many points, the table gives its range.

=================== ====== ================ ================ ================ ==============================
Figure              Unit   tt               ss               ff               Condition
=================== ====== ================ ================ ================ ==============================
offset_ps           ps     18.9             25.3             27.6             Codes 1 to 15, both edges
offset, low edge    ps     18.9             -9.6             -23.5            Signed worst at vmid - 0.15 V
offset, high edge   ps     11.7             25.3             -27.6            Signed worst at vmid + 0.15 V
follower_offset_mv  mV     0.78             0.70             1.30             Idle, lock window
up_current_ua       uA     1.99 to 30.41    2.35 to 36.46    1.87 to 28.68    Codes 1 to 15, 0.3 to 0.9 V
down_current_ua     uA     1.99 to 30.17    2.39 to 36.35    1.87 to 28.26    Codes 1 to 15, 0.3 to 0.9 V
mismatch_pct        %      1.88             3.37             2.43             Code 7, 0.3 to 0.9 V
mismatch_window_pct %      1.19 to 1.21     0.72 to 0.80     1.52 to 1.55     Every code, lock window
step_mv             mV     0.089 to 1.100   0.104 to 1.290   0.088 to 1.074   UP, codes 1, 7, 15 at vmid
step_down_mv        mV     -0.091 to -1.130 -0.100 to -1.291 -0.089 to -1.100 DN, codes 1, 7, 15 at vmid
net_charge_fc       fC     -0.012, -0.129   -0.026, +0.244   -0.052, -0.020   Code 7, low and high edge
reset pulse         ns     0.496            0.691            0.354            UP width of the PFD in lock
power_uw            uW     54.0             59.8             54.5             Code 7 idle, ibias excluded
=================== ====== ================ ================ ================ ==============================

The worst static offset is 27.6 ps (ff, code 1), inside the 40 ps design budget and the
specification's 120 ps static phase error. The worst codes are 2 at tt, 10 at ss and 1
at ff. The steps of the table are, in order of code 1, 7 and 15:

====== ============================= =============================
Corner UP step (mV)                  DN step (mV)
====== ============================= =============================
tt     0.0886, 0.5656, 1.0998        -0.0913, -0.5796, -1.1301
ss     0.1038, 0.6520, 1.2897        -0.0997, -0.6568, -1.2907
ff     0.0884, 0.5491, 1.0738        -0.0887, -0.5718, -1.0995
====== ============================= =============================

At code 1 the step equals Icp x 1 ns over C1 + C2 within 1 %. At code 15 it is about
18 % below that at tt, because the one-sided nanosecond of the pulse moves dummy away
from vctrl (by -64 mV in the UP step and +59 mV in the DN step at tt), and the reset
overlap then shares that difference with vctrl. In lock the one-sided part of a pulse
is the static offset, tens of picoseconds.

With the kit's mismatch models, ten fixed-seed samples at tt (``--samples 10``) give
the spread below. mismatch_pct misses the 2 % stretch row in eight of the ten samples.
Its value at tt without mismatch is already 1.88 %, set by the opposite slopes of the
two currents across the range. At code 7 the uncascoded PMOS source falls by 2.2 % from
0.3 to 0.9 V and the cascoded sink rises by 1.1 %, so larger legs alone would not bring
the row under 2 %.

=================== ====== ================ =========================================
Figure              Unit   10 samples, tt   Note
=================== ====== ================ =========================================
mismatch_pct        %      1.64 to 3.17     Code 7, 0.3 to 0.9 V, 8 samples above 2
mismatch_window_pct %      0.76 to 3.23     Every code, lock window
follower_offset_mv  mV     0.50 to 1.69     Idle, lock window
offset_ps           ps     21.4 to 67.6     Worst at code 1, 2 or 4 in every sample
=================== ====== ================ =========================================

The static offset with mismatch exceeds the 40 ps design budget in five samples and
stays under the specification's 120 ps in all ten. The UP/DN mismatch in the lock window
reaches 3.2 %, which over the 0.5 ns reset pulse is 16 ps, and the follower's random
offset adds to the injected charge.

5 Limitations
-------------

The follower's output stage sinks at most 16 uA, and its loop crosses at 4.5 to 10 MHz.
A one-sided pulse of a few nanoseconds at a high code therefore moves dummy away from
vctrl, and the next pulse carries extra charge. This occurs during acquisition and not
in lock. The follower offset grows outside the lock window, to about 20 mV at 0.9 V at
ss and 35 mV at 0.3 V at ff, where one input pair runs out of headroom.

The pump bench costs 90 to 115 CPU-seconds a run, measured on the ngspice processes
with three runs on the machine at once: 23 to 40 s for the DC sweeps, most of it the
operating point that ngspice finds again by gmin stepping at the start of each of the 18
sweeps, and 65 to 86 s for the transient, most of it the 30 aligned PFD cycles and the
leg switches before them. The aim of one CPU-minute a run is not met.
