Loop filter
===========

1 Design
--------

The loop filter is a second-order passive network. R1 is four 6 kOhm rppd segments of
2 um width in series with C1, which is four cap_cmim squares of 60.5 um (5.5 pF each)
to vss. C2 is one cap_cmim square of 19.5 um from vctrl to vss. Its size is trimmed so
that the capacitance of the whole block at vctrl, with switch junctions and wire,
measures 0.6 pF. The zero lies at 300 kHz at tt.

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
``signoff sim signoff/pll.toml loop_filter --corner CORNER`` on commit f5a334e. The
preset level comes from the bias block itself. R1, C1 and C2 are fitted to the
admittance at vctrl from 1 kHz to 30 MHz with hold low. The preset starts with vctrl and
C1 at 0.3 V and hold rising through kit inverters, with vctrl loaded by a copy of a ring
input device and the idle pump switches. The power-up preset ramps the supply in 1 us
with hold already high. Leakage is the DC current into the filter with hold low and
vctrl held 0.15 V either side of vmid, at the corner temperature and again at 125 C. Its
phase error is the hot leakage times the 20 ns reference period over the nominal 14 uA
pump current.

=============== ====== ======= ======= ======= ====================================
Figure          Unit   tt      ss      ff      Meaning
=============== ====== ======= ======= ======= ====================================
r1_kohm         kOhm   23.99   26.92   21.42   R1
c1_pf           pF     22.07   24.28   19.87   C1 with its switch and wire
c2_pf           pF     0.601   0.659   0.543   C2 with switches and wire
zero_khz        kHz    300.5   243.5   374.0   1 / (2 pi R1 C1)
preset_ns       ns     759     935     612     vctrl and C1 within 5 mV of vmid
                                               after hold rises, from 0.3 V
preset_cold_ns  ns     597     794     438     The same after the end of the supply
                                               ramp, with hold high from the start
vmid_v          V      0.6002  0.5704  0.6309  vmid at the end of the preset
leak_pa         pA     2.4     342     5.7     Worst leakage at the corner
leak_hot_pa     pA     386     342     438     Worst leakage at 125 C
leak_hot_ps     ps     0.55    0.49    0.63    Static phase error from leak_hot_pa
=============== ====== ======= ======= ======= ====================================

The preset takes 0.61 to 0.94 us, set by the divider resistance that the bias power
budget allows. At the start-up sequencer's 64 reference cycles (1.28 us) it leaves
room at every corner. The bias block's selector adds 5 to 9 % to these times, because
its gate sits in series with the divider source. The previous revision of this table,
without the selector, gave 720 / 879 / 585 ns for preset_ns.

4 Calibration presets
---------------------

Calibration counts the chosen band with vctrl held at the low tap and then at the high
tap, and presets vmid again before the loop starts. The bench repeats that sequence with
hold high throughout. vctrl and C1 start at vmid, preset_lo rises at 0.5 us, preset_hi
replaces it at 3.5 us and falls at 6.5 us, each select driven through two kit
inverters. A settle time runs from the select's edge at the bias block until vctrl and C1
both stay within 1 mV of the level that vpreset reaches at the end of the step. The
steps are 0.15 V to the low tap, 0.3 V from the low tap to the high tap and 0.15 V back
to vmid. The figures are from the same runs as the table above.

================== ====== ======= ======= ======= ================================
Figure             Unit   tt      ss      ff      Meaning
================== ====== ======= ======= ======= ================================
tap_low_v          V      0.4523  0.4303  0.4753  Low tap (3/8 of VDD)
tap_high_v         V      0.7482  0.7105  0.7865  High tap (5/8 of VDD)
tap_mid_v          V      0.6002  0.5704  0.6309  vmid after the high tap
tap_low_settle_ns  ns     872     1,088   698     From vmid to the low tap
tap_high_settle_ns ns     1,106   1,414   847     From the low tap to the high tap
tap_mid_settle_ns  ns     972     1,231   758     From the high tap back to vmid
================== ====== ======= ======= ======= ================================

The step to the high tap is the slowest at every corner, because it is twice as large
and the C1 switch is weakest there. Its NMOS has only 0.45 V of gate drive at 5/8 of
VDD, which gives about 1.1 kOhm at tt against 450 Ohm at midrail (an operating-point run
of the switch alone, outside signoff). The logic must wait at least 1.42 us (71
reference cycles) after each select change before it counts, which covers the ss figure.
The tap steps have not been run at the corner crossings.

5 Corner crossings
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
