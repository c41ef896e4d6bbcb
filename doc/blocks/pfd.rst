Phase-frequency detector
========================

1 Design
--------

The detector is a tri-state PFD of two sg13g2_dfrbp_1 flip-flops with D tied high
through a kit tie cell. ref clocks the UP flop and fb the DN flop. When both Q outputs
are high, a NAND, one inverter and a NOR clear both flops. The inverter delays the
release of reset, so the slower flop has cleared before the faster one ends it, and the
overlap of UP and DN is long enough for both pump switches to turn fully on at zero
phase error. The detector therefore has no dead zone. Most of the overlap is the flop's own reset-to-Q delay, which
the kit cell table puts at 244 ps at tt and 346 ps at ss (table delay_cells, into
5 fF). UP and DN each leave through a sg13g2_buf_2, so the pump's input inverters and
the route do not load the reset loop.

The same NOR holds both flops in reset while en is low, so UP and DN stay low. The two
lock samplers are cleared by en as well.

up_late samples UP on ref delayed by td, and dn_late samples DN on fb delayed by td.
Each delay is four sg13g2_dlygate4sd3_1 in series. A late bit is therefore set when the
phase error exceeds td less the clock-to-Q delay and the UP/DN overlap. td must be at
least three overlaps at every corner. The delay cells and the flops scale together over
the corners, so the ratio stays near 3.1.

2 Ports
-------

The ports are listed below.

============ ====== ==================================================================
Port         Dir    Function
============ ====== ==================================================================
ref          in     Reference clock, rising edge active
fb           in     Divider output, rising edge active
en           in     High runs the detector, low holds UP, DN and both late bits low
up           out    Pump UP request, drives the pump's matched input inverters
dn           out    Pump DN request, drives the pump's matched input inverters
up_late      out    UP still high td after the ref edge, to the lock detector
dn_late      out    DN still high td after the fb edge, to the lock detector
vdd, vss     supply 1.2 V supply and ground
============ ====== ==================================================================

3 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml pfd --corner CORNER``. ref, fb and en come from sources
with 50 ps edges through a sg13g2_inv_1 and a sg13g2_inv_2. Each of up and dn is loaded
by two sg13g2_inv_2 and 5 fF of route, and each late bit by a sg13g2_inv_1 and 10 fF.
Widths and delays are taken at half the supply.

The overlap, td and power come from four cycles at 50 MHz with coincident edges. The
other figures come from a sweep at 100 MHz in which every cycle has its own offset
between ref and fb. The coarse sweep runs from -2 to +2 ns in 100 ps steps with extra
points at 5, 10, 20 and 50 ps either side. Each late threshold is then refined in 10 ps
steps. The offset of each cycle is measured at the detector's pins.

============================ ====== ====== ====== ====== ==================================
Figure                       Unit   tt     ss     ff     Meaning
============================ ====== ====== ====== ====== ==================================
reset_pulse_ps               ps     457    657    326    UP and DN overlap at zero offset
up_pulse_ps_0                ps     458    659    328    UP width at zero offset
up_pulse_ps_100              ps     547    745    421    UP width, ref leading by 100 ps
dn_pulse_ps_100              ps     544    740    416    DN width, fb leading by 100 ps
up_pulse_ps_1000             ps     1450   1648   1323   UP width, ref leading by 1 ns
dn_pulse_ps_1000             ps     1444   1637   1318   DN width, fb leading by 1 ns
gain                                1.003  1.004  1.002  Slope of UP minus DN width against
                                                         offset
gain_error_pct               %      0.30   0.39   0.21   Departure of the slope from 1
dead_zone_ps                 ps     0      0      0      Largest offset up to 50 ps at
                                                         which the net width is under half
                                                         the offset
td_ps                        ps     1417   2046   1032   ref or fb to its sampling clock,
                                                         the shorter of the two
td_pulses                           3.10   3.11   3.16   td_ps over reset_pulse_ps
late_threshold_up_ps         ps     680    1001   510    Least ref advance that sets up_late
late_threshold_dn_ps         ps     660    961    500    Least fb advance that sets dn_late
late_threshold_ps            ps     660    961    500    The smaller of the two
en_low_pulses                       0      0      0      UP or DN edges while en is low,
                                                         with offsets of 1 ns either way
power_uw                     uW     39.4   35.0   44.8   Supply power at 50 MHz, zero offset
============================ ====== ====== ====== ====== ==================================

The net width (UP minus DN) follows the offset to within 8 ps at tt and 11 ps at ss from
5 ps to 2 ns, and it keeps its sign down to the smallest offset swept. The overlap is 30 % longer than the
0.35 ns at tt and 0.5 ns at ss that the architecture's static phase error budget uses.
The flop's reset-to-Q delay alone takes 244 ps at tt, and replacing the NAND, inverter
and NOR by one sg13g2_a21oi_1 shortened the overlap by only 25 ps at tt, so the kit flop
sets this figure. At the 8 % pump mismatch allowed in that budget, the longer overlap
adds about 13 ps of static phase error at ss.

The late thresholds lie between 0.5 and 1.0 ns over the corners, so the lock detector
treats a phase error under 2.5 to 5 % of the reference period as locked. Mismatch and the
specification's corner crossings were not run on this bench.

The bench takes about 2.5 minutes of CPU time at tt.
