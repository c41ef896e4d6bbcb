Charge pump
===========

1 Design
--------

The pump steers four binary legs of 1, 2, 4 and 8 units of 2 uA. Each leg has a PMOS
source and a cascoded NMOS sink that stay on while the leg is selected. Complementary
transmission gates, an NMOS and a PMOS of equal size in parallel, send each current
either to vctrl or to a dummy node. A unity-gain follower holds dummy at vctrl, so the
source and sink drains do not move when a pulse starts or ends, and the charge that the
NMOS and PMOS of a gate inject is of opposite sign. The topology follows "High-Speed,
Low-Power, Transmission-Gate Based Charge Pump in 90nm CMOS for PLLs in RF/Microwave
Systems" (Trivedi et al.), sections 2 and 4, with the single switches there replaced by
steering pairs.

A nand2_2 gates up and dn with en, so en low keeps every current on the dummy side. Each
phase then reaches its switches through an inv_4. One phase passes an inv_1 and the other
an always-on TG sized to the same delay, so UP and UP_bar (and DN and DN_bar) cross
within 5 ps with edges of about 50 ps.

The bias block sources ibias into the cascode gate node of a wide-swing reference. The
10 uA across a 15 kOhm rppd sets the cascode gates above the sink gates, so the sinks run
at about 0.15 V of Vds and stay in saturation down to vctrl = 0.3 V. Two cascoded NMOS
units feed the PMOS diode that biases the sources. A leg that is not selected has its
source gate tied to vdd and both of its sink gates to vss.

The follower is two five-transistor OTAs in parallel, an NMOS pair for the upper part of
the range and a PMOS pair for the lower part, with 4 uA tails. A 0.5 pF cap_cmim on
dummy carries the leg current while a pulse moves it off dummy.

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

3 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml cp --corner CORNER``. The bench drives up and dn through
inv_1 and inv_2 from 50 ps edges, and sources ibias from an ideal 10 uA. Currents are DC
sweeps of a voltage source on vctrl. Steps are one 1 ns pulse into R1 = 24 kOhm with
C1 = 22 pF and C2 = 0.6 pF, read at the C1 node after 105 ns. The net charge is the
integral of the vctrl source current over one 20 ns cycle in which UP and DN both pulse
for 0.35 ns at vmid. Where the bench prints a figure at many points, the table gives its
range.

=================== ====== ================ ================ ================ ==============================
Figure              Unit   tt               ss               ff               Condition
=================== ====== ================ ================ ================ ==============================
up_current_ua       uA     1.99 to 30.55    1.98 to 30.58    2.00 to 30.71    Codes 1 to 15, 0.3 to 0.9 V
down_current_ua     uA     2.00 to 30.31    2.07 to 30.48    2.00 to 30.28    Codes 1 to 15, 0.3 to 0.9 V
mismatch_pct        %      1.85             3.22             2.35             Code 7, 0.3 to 0.9 V
mismatch_window_pct %      0.96 to 1.18     0.77 to 3.81     1.46 to 1.47     Every code, vmid +/- 0.15 V
step_mv             mV     0.018 to 1.185   -0.142 to 1.103  0.047 to 1.339   UP pulse, every code and level
step_down_mv        mV     -0.084 to -1.245 -0.063 to -1.278 -0.093 to -1.362 DN pulse, every code and level
net_charge_fc       fC     0.31             0.10             0.22             Code 7, both pulses at vmid
power_uw            uW     31.9             30.1             33.9             Code 7 idle, ibias excluded
=================== ====== ================ ================ ================ ==============================

The table below gives the tt values at code 7.

======== ========== ========== ========== ========== ==========
vctrl    0.3 V      0.45 V     0.6 V      0.75 V     0.9 V
======== ========== ========== ========== ========== ==========
Iup      14.26 uA   14.21 uA   14.14 uA   14.07 uA   13.95 uA
Idn      14.00 uA   14.06 uA   14.10 uA   14.13 uA   14.15 uA
UP step  0.553 mV   0.540 mV   0.541 mV   0.517 mV   0.460 mV
DN step  -0.532 mV  -0.543 mV  -0.563 mV  -0.582 mV  -0.610 mV
======== ========== ========== ========== ========== ==========

With the kit's mismatch models, ten fixed-seed samples at tt give mismatch_pct from
1.79 to 3.43 %, so the 2 % stretch row is missed in eight of them. In the same samples
mismatch_window_pct reaches 4.4 % and net_charge_fc reaches 0.78 fC, above the 0.5 fC
budget, because the follower offset then varies by a few millivolts.

4 Limitations
-------------

The follower offset grows toward the ends of the range (about 10 mV at 0.3 V and
-13 mV at 0.9 V at tt, -54 mV at 0.9 V at ss). Every switched node of every leg carries
its capacitance times that offset into vctrl at each pulse, whether its leg is selected
or not. The steps therefore fall at the top of the range, most at low codes. The code 1
UP step at 0.9 V is a fifth of its value at 0.3 V at tt, and at ss it turns negative
(-0.14 mV). Inside the lock window the offset stays within 6 mV at tt. The ss mismatch
of 3.8 % in the lock window at code 1 also comes from leakage of the unused legs.

The follower can only source or sink its 8 uA of tail current. A pulse longer than a few
nanoseconds at a high code moves dummy away from vctrl, and the next pulse then carries
extra charge. This occurs during acquisition and not in lock.
