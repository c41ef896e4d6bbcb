Loop filter
===========

1 Design
--------

The loop filter is a second-order passive network. R1 is four 4.2 kOhm rppd segments of
2 um width in series with C1, which is five cap_cmim squares of 64.7 um (6.29 pF each)
to vss. The zero lies at 300 kHz at tt. R1 and C1 are 0.7 and 1/0.7 of the loop's first
values (24 kOhm, 22 pF), because the pump delivers 1.45 to 1.6 times its DC current per
picosecond near zero offset (Charge pump document, section 5.4). With the first values
bench bandwidth read 5.92 MHz at ss against 4.5 MHz (signoff sim on commit 378ef1b),
and with these 3.73 MHz (commit 1eaadcc).

C2 is the capacitance of the whole vctrl node, designed at 0.6 pF. Every gate and
junction wired to vctrl belongs to it: the idle pump's follower input pairs (NMOS 8u/2u
and PMOS 16u/2u) and steering switches, the ring's V-to-I gate and the top-level route.
Together they add 0.28 to 0.35 pF to the node (section 4), so the capacitor itself is
one cap_cmim square of 13 um (0.26 pF) from vctrl to vss.

Two transmission gates tie vctrl and the C1 node to the preset level at the vmid port
while hold is high, so C1 is preset directly and not through R1. In the top that port is
driven by the bias block's vpreset output, which is vmid (VDD/2) in normal operation and
one of the two calibration taps at 3/8 or 5/8 of VDD when the logic asks for it. The C1
switch (NMOS 16 um, PMOS 4 um) has about 450 Ohm at midrail, small against the 7.6 kOhm
source resistance of vmid. The vctrl switch is smaller because it charges only C2 and
the ring input. A kit inverter makes hold_bar.

The PMOS halves of both gates are kept narrow because their drain junctions to the
n-well leak about 60 pA per um of width at 125 C into vctrl and C1. The NMOS carries most
of the preset current.

2 Ports
-------

The ports are listed below.

============ ====== =================================================================
Port         Dir    Function
============ ====== =================================================================
vctrl        inout  Control voltage, driven by the charge pump
vmid         in     Preset level from the bias block's vpreset (VDD/2, or a
                    calibration tap)
hold         in     High ties vctrl and the C1 node to the preset level
vdd, vss     supply 1.2 V supply and ground
============ ====== =================================================================

3 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml loop_filter --corner CORNER`` on commit 1eaadcc. The
preset level comes from the bias block itself. R1, C1 and C2 are fitted to the
admittance at vctrl from 1 kHz to 30 MHz with hold low, so c2_pf is the filter's own
part of the node. The preset starts with vctrl and C1 at 0.3 V and hold rising through
kit inverters, with vctrl loaded by a copy of a ring input device and the idle pump
switches. The power-up preset ramps the supply in 1 us with hold already high. Leakage
is the DC current into the filter with hold low and vctrl held 0.15 V either side of
vmid, at the corner temperature and again at 125 C. Its phase error is the hot leakage
times the 20 ns reference period over the nominal 14 uA pump current.

=============== ====== ======= ======= ======= ====================================
Figure          Unit   tt      ss      ff      Meaning
=============== ====== ======= ======= ======= ====================================
r1_kohm         kOhm   16.84   18.88   15.04   R1
c1_pf           pF     31.51   34.67   28.36   C1 with its switch and wire
c2_pf           pF     0.279   0.305   0.252   C2 with switches and wire, the
                                               filter alone
zero_khz        kHz    299.8   243.1   373.0   1 / (2 pi R1 C1)
preset_ns       ns     1,063   1,306   857     vctrl and C1 within 5 mV of vmid
                                               after hold rises, from 0.3 V
preset_cold_ns  ns     911     1,169   681     The same after the end of the supply
                                               ramp, with hold high from the start
vmid_v          V      0.6002  0.5704  0.6309  vmid at the end of the preset
leak_pa         pA     2.4     342     5.7     Worst leakage at the corner
leak_hot_pa     pA     386     342     438     Worst leakage at 125 C
leak_hot_ps     ps     0.55    0.49    0.63    Static phase error from leak_hot_pa
cpu_s           s      11.6    12.2    11.4    ngspice CPU time of the bench
=============== ====== ======= ======= ======= ====================================

The preset takes 0.86 to 1.31 us, set by the divider resistance that the bias power
budget allows. The power-up preset (preset_cold_ns) ends within the start-up
sequencer's 64 reference cycles (1.28 us) at every corner, by 0.11 us at ss. With C1 at
22 pF the preset took 0.60 to 0.92 us. The bias block's selector adds 5 to 9 % to these times, because
its gate sits in series with the divider source. The revision without the selector gave
720 / 879 / 585 ns for preset_ns, and the revision with C2's capacitor at 19.5 um gave
759 / 935 / 612 ns (commit f5a334e).

4 The vctrl node
---------------

The loop sees the capacitance of the whole vctrl node, and the fit of every loop bench
measures it as the top wires it (Loop equations, section 2.1). The figures below come
from ``signoff sim signoff/pll.toml bandwidth --corner CORNER``, with the filter, ring
and bias as schematics and the pump extracted from its drawn layout. Each bench run
measured the node at the lowest and highest lock point of every leg code it drives, 6
points at tt, 12 at ss and 4 at ff, over 0.43 to 0.76 V. The node's C2 is fitted from
1 kHz to 10 MHz. The added capacitance is the node's less the filter alone, read at
1 MHz and averaged from 10 to 30 MHz.

================== ====== ============= ============= ============= ===========================
Figure             Unit   tt            ss            ff            Meaning
================== ====== ============= ============= ============= ===========================
node_c2_pf         pF     0.590, 0.612  0.639, 0.654  0.538, 0.551  Node's C2, least and
                                                                    greatest over the points
filter_c2_pf       pF     0.283         0.309         0.256         The filter's own C2
Added at 1 MHz     fF     234 to 266    242 to 275    230 to 239    Pump, ring input and route
Added from 10 MHz  fF     366 to 370    365 to 369    372 to 383    The same, above the
                                                                    follower's crossover
Residual           %      1.27 to 1.70  1.18 to 1.65  1.53 to 1.68  Node fit, rms, limit 3 %
================== ====== ============= ============= ============= ===========================

These runs were made on the working tree just before it was committed as e31f2ad, with
the same netlists and bench sources. The same bench on commit 3f70d92, with C2's
capacitor still at 19.5 um, read a node of 0.902 to 0.926 pF at tt, 0.982 to 0.999 pF
at ss and 0.820 to 0.833 pF at ff against a filter alone of 0.601, 0.659 and 0.543 pF.
The added capacitance did not move with the capacitor. At 1 MHz it grows with vctrl,
by 32 to 33 fF over the points at tt and ss and by 9 fF at ff, and the leg code and
band leave it unchanged to within 0.1 fF at one lock point (codes 6 to 10 at ss in these runs, and
bands 0, 3 and 15 with codes 3 and 7 at tt in a hand run of the same deck).

5 Calibration presets
---------------------

Calibration counts the chosen band with vctrl held at the low tap and then at the high
tap, and presets vmid again before the loop starts. The bench repeats that sequence with
hold high throughout. vctrl and C1 start at vmid, preset_lo rises at 0.5 us, preset_hi
replaces it at 3.5 us and falls at 6.5 us, each select driven through two kit
inverters. A settle time runs from the select's edge at the bias block until vctrl and C1
both stay within 1 mV of the level that vpreset reaches at the end of the step. The
steps are 0.15 V to the low tap, 0.3 V from the low tap to the high tap and 0.15 V back
to vmid. The figures are from the same runs as the table of section 3.

================== ====== ======= ======= ======= ================================
Figure             Unit   tt      ss      ff      Meaning
================== ====== ======= ======= ======= ================================
tap_low_v          V      0.4523  0.4303  0.4753  Low tap (3/8 of VDD)
tap_high_v         V      0.7482  0.7105  0.7865  High tap (5/8 of VDD)
tap_mid_v          V      0.6002  0.5704  0.6309  vmid after the high tap
tap_low_settle_ns  ns     1,220   1,520   976     From vmid to the low tap
tap_high_settle_ns ns     1,548   1,961   1,186   From the low tap to the high tap
tap_mid_settle_ns  ns     1,360   1,715   1,061   From the high tap back to vmid
================== ====== ======= ======= ======= ================================

The step to the high tap is the slowest at every corner, because it is twice as large
and the C1 switch is weakest there. Its NMOS has only 0.45 V of gate drive at 5/8 of
VDD, which gives about 1.1 kOhm at tt against 450 Ohm at midrail (an operating-point run
of the switch alone, outside signoff). The logic must wait at least 1.96 us (98
reference cycles) after each select change before it counts, and it waits 112 cycles
(2.24 us). With C1 at 22 pF the ss figure was 1.40 us, within the 80 cycles the logic
waited then.
The tap steps have not been run at the corner crossings.

6 Corner crossings
------------------

The bench was run once outside CI at the crossings of the specification's ranges, with a
header written for each case, before the bias block's preset selector was added. It has
not been repeated since, so the preset times below are 5 to 9 % short of the present
circuit's. The table below lists the results.

=========== ==== ====== ===== ====== ======= ======= ========= ============== ===========
Case        MOS  R, C   Temp  VDD    r1_kohm c1_pf   preset_ns preset_cold_ns leak_hot_ps
=========== ==== ====== ===== ====== ======= ======= ========= ============== ===========
ss cold     ss   wcs    -40   1.14   26.15   24.27   926       791            0.49
ff hot low  ff   bcs    125   1.14   22.04   19.88   578       410            0.58
ss, bcs     ss   bcs    125   1.14   22.04   19.88   598       440            0.49
ff, wcs     ff   wcs    -40   1.26   26.15   24.27   866       684            0.63
tt hot low  tt   typ    125   1.14   24.48   22.08   717       553            0.53
=========== ==== ====== ===== ====== ======= ======= ========= ============== ===========
