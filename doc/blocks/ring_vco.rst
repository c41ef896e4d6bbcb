Ring oscillator
===============

1 Design
--------

The oscillator is a ring of three single-ended inverters, each starved by a PMOS source
to vdd and an NMOS source to vss. The inverter devices are 0.26 um long with Wp = 3 Wn
(18 um and 6 um). The starving current is the sum of a fixed share of ibias (4 x 20 uA)
and a V-to-I branch, an NMOS with its gate on vctrl over an 8 kOhm rppd. The sum passes
a wide PMOS diode and is copied into the NMOS and PMOS references, and every starving
source carries 4.7 times the reference, about 0.45 mA at vmid. The starving is light, so
the relative gain kappa = (df/dV)/f stays between 0.25 and 0.35 /V at tt.

Each ring node carries a 4-bit binary bank of NMOS capacitors of 0.8, 1.6, 3.2 and
6.4 um by 2 um, each switched to vss by an NMOS of 0.5 to 4 um. A band bit that is
asserted switches its capacitor in, so band 0 is the fastest and band 15 the slowest.
The capacitors are long and narrow to keep the open-switch residue small.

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
ibias       in     20 uA sourced into the port, received in a diode-connected NMOS
out         out    Full-swing clock into the prescaler and clock_buffer inputs
vdd, vss    supply 1.2 V supply and ground
=========== ====== ================================================================

3 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml vco --corner CORNER``. The bench feeds ibias from an ideal
20 uA source, holds the band code through sg13g2_inv_1 cells and loads out with an
sg13g2_inv_2, an sg13g2_inv_1 and 6 fF of route. Each band is simulated at vctrl of
0.35 V, vmid - 0.15 V, vmid, vmid + 0.15 V and 0.85 V, with vmid = VDD/2. A run starts
from a kick on one ring node, and three start-up periods are left out. Power is the
supply power of the whole block on the band nearest 800 MHz at vmid.

=================== ======== ========= ========= ========= ====================
Figure              Unit     tt        ss        ff        Limit
=================== ======== ========= ========= ========= ====================
f_high_mhz          MHz      823.6     623.4     1034.9    at least 800
f_low_mhz           MHz      327.0     272.6     363.8     at most 400
overlap_min_pct     %        7.07      1.13      12.47     at least 5
band_0_vmid_mhz     MHz      790.1     607.9     976.7
band_15_vmid_mhz    MHz      344.6     280.8     391.5
kappa_min_per_v     1/V      0.253     0.156     0.355
kappa_max_per_v     1/V      0.350     0.198     0.490
power_uw            uW       998.7     769.0     1286.1
=================== ======== ========= ========= ========= ====================

The frequency of every band at vmid at tt is given below.

====== ========= ====== ========= ====== ========= ====== =========
Band   MHz       Band   MHz       Band   MHz       Band   MHz
====== ========= ====== ========= ====== ========= ====== =========
0      790.1     4      591.0     8      467.2     12     386.9
1      736.0     5      558.4     9      446.2     13     372.2
2      682.2     6      525.9     10     425.0     14     357.2
3      639.9     7      499.7     11     407.4     15     344.6
====== ========= ====== ========= ====== ========= ====== =========

The tuning curves of all 16 bands at tt, over 0.35 to 0.85 V in nine points, are plotted
in ``doc/tuning_curves.png`` by ``python3 bench/vco.py --plot doc/tuning_curves.png``.

4 Open rows at the corners
--------------------------

At tt every row is met, but band 0 reaches 824 MHz at vmid + 0.15 V, short of the
950 MHz aimed at for corner margin. At ss the ring misses range_high (623 MHz) and
band_overlap (1.1 %). The lightly starved ring follows the speed of its devices, so its
ff to ss frequency ratio is 1.61 on band 0 and 1.39 on band 15 at vmid, against about 1.5
needed for the band plan to close. Kappa also falls to 0.16 /V at ss, which narrows each
band below the bank step. Stronger starving with shorter switches raises the ring's
headroom but was not carried through.

Note that the bench holds ibias at 20 uA at every corner, while the beta multiplier's
current rises when hot, which will speed the ring at ss in the loop.

5 Caveat on layout
------------------

The ring is judged on the schematic with wire loads. An extracted ring runs at 0.45 to
0.8 of its bare schematic, so drawing it later means resizing the bank from extracted
tuning curves.
