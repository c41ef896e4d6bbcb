Random jitter
=============

1 Estimate
----------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter at 800 MHz is an estimate from simulated sensitivities and device noise.
It is never read from a noiseless transient. The ring's impulse sensitivity function
(ISF) comes from charge kicks in one transient, the device noise from .noise at fixed
bias points, and the loop's shaping from the pump, filter and ring gain measured at the
same corner.

For a noise current injected into a ring node, the excess phase follows the relation
of A. Hajimiri and T. H. Lee, A General Theory of Phase Noise in Electrical
Oscillators. The ISF is used in the form

.. math::

   h(x) = \frac{\Gamma(x)}{q_{max}} = \frac{\Delta\phi}{\Delta q}
        = -\frac{2 \pi f \, \Delta t}{\Delta q} \quad \mathrm{rad/C}

where x is the kick's phase in cycles after the node's rising mid-level crossing and
Delta t is the delay that the kick leaves on every later edge, so q_max never needs to
be known. Each device's noise current into the node changes over the cycle with its
bias. White noise enters through the mean of h^2 S over the cycle, and flicker noise,
which is slow against the cycle, through the square of the mean of h sqrt(S), which is
the ISF's DC value weighted by the device's own noise:

.. math::

   S_\phi(f) = \frac{\overline{h^2 S_w} + \left(\overline{h \sqrt{S_{fl}(f)}}\right)^2}
                    {(2 \pi f)^2}

Devices that feed all three stages through the bias lines modulate the ring's
frequency rather than kick one node. Their noise is referred to vctrl (S_v) through
the V-to-I and passes through Kvco, giving S_phi = Kvco^2 S_v / f^2.

Phase noise is given as the single-sideband L(f) = S_phi / 2 in linear units, and the
rms jitter is

.. math::

   \sigma_t = \frac{\sqrt{2 \int_{10\,\mathrm{kHz}}^{25\,\mathrm{MHz}} L(f) \, df}}
                   {2 \pi f_{out}}

For example, a flat L(f) of -100 dBc/Hz gives 14.07 ps at 800 MHz. Each interval of
the spectrum is integrated as a power law.

The sources and their transfers to the output phase are listed in the table below,
with G(s) the open-loop gain of the fitted loop (sampling delay included) and Z(s) the
filter's impedance.

========= ============================================================ =====================================
Source    Noise                                                        Transfer to the output phase
========= ============================================================ =====================================
ring      stage devices through the ISF, times three stages, and the   1 / (1 + G)
          ring's own V-to-I and mirrors referred to vctrl
bias      bias block devices, referred to vctrl through the ring's     1 / (1 + G)
          V-to-I
pump      output current with UP and DN on, at the lock point, over    Z 2 pi Kvco / (s (1 + G))
          the reset pulse's share of each cycle
r1        open-circuit voltage of the filter at vctrl, hold low        2 pi Kvco / (s (1 + G))
========= ============================================================ =====================================

A source that is on for a share d of each cycle keeps d of its white floor and d^2 of
its flicker noise. The white floor of every spectrum is its value at 1 GHz, the top of
the sweep.

2 Bench
-------

Bench jitter (``python3 bench/jitter.py``, every block in cell) measures everything it
needs at its corner through the corner's header and netlist. It runs at any corner,
and signoff judges it at ss only.

1. The band for N = 16 and the vctrl of 800 MHz with Kvco there are found as bench
   spur finds them: the fit's ring deck at vmid on the bands that the count rule
   reaches, then a quadratic in ln f through three points around 800 MHz.
2. The ring, fed by the bias block and loaded by the prescaler and clock_buffer as in
   the fit's ring deck, runs at that band and vctrl for about 107 cycles at 200 time steps a
   cycle. Triangular current pulses of 20 ps inject 1 fC into stage1 at 24 phases spread
   over the cycle, three cycles apart, and eight of those phases are kicked again with
   2 fC. Every rising and falling mid-level crossing of the three stages, from one
   cycle after each kick to the next kick, is fitted by least squares to one period,
   one offset for each kind of edge and one shift for each window. A Fourier series of
   six harmonics through the 1 fC points gives h(x). The 2 fC points must lie within
   10 % of its peak, or the bench fails.
3. The same wiring is then run with the three stage nodes held by sources at their
   voltages at 12 phases of the last cycle before the first kick. The current into
   stage1 is read by a noiseless current-controlled source, and .noise (default
   solver) gives each device's spectrum from 1 kHz to 1 GHz. Stage 3's inverter and
   sources and stage1's bank and squarer are counted as stage1's own, and the sum is
   multiplied by three for the three stages. Two more .noise runs read nbias and pbias
   against vctrl, and every shared device is referred to vctrl through nbias. The
   devices of the PMOS reference (xmnc, xmpd) move pbias alone, which vctrl never
   does. At each phase, an AC current into pbias gives the current into stage1 and the
   swing of pbias, and the ISF turns these into the ring's gain from pbias alone (about
   half of its gain from pbias as part of vctrl). Those two devices are referred
   through that gain, scaled by the measured Kvco over the ISF's own (step 6).
4. The pump at the leg table's code for that band, fed by the bias block, has UP and DN
   held on through kit inverters and its output held at the lock point. The filter has
   hold low and its vctrl node tied to the lock point through a noiseless 10 GOhm
   resistor. One deck gives both spectra.
5. The pump is fitted at that one code by the fit's pump deck (Icp and the PFD's reset
   pulse), and R1, C1 and C2 by the fit's vctrl node deck at the lock point and that
   code, so C2 is the whole node's (Loop equations, section 2.1). tabby.equations
   gives the loop.
6. At each of the 12 phases an AC point at 1 kHz gives the current that vctrl drives
   into stage1 (g, in A/V), in the same deck as step 3. The ISF then predicts the ring's gain as three times the
   mean of h g over the cycle, divided by 2 pi. It must lie within 25 % of the
   measured Kvco, or the bench fails, so a factor of two in the ISF, in Kvco or in the
   sign of either is caught.

3 Figures
---------

The figures below were printed by ``signoff sim signoff/pll.toml jitter --corner ss``
on the schematics with junction areas and wire loads (ring, bias, pump and filter) and
the loop computed from the fit of each run. The first column is commit 034e54a, whose
ring takes its fixed share straight from ibias, and the second is commit 31894f7, which
filters that share's gate (ring oscillator document, section 1). Commit ceb63d1, with
the timer's earlier pull-up, gave the same figures but for 3.23 CPU-minutes. Every
figure is an estimate. The tt and ff corners were not run on either commit.

================== ======== ============ ============ =========================================
Figure             Unit     ss, 034e54a  ss, 31894f7  Meaning
================== ======== ============ ============ =========================================
rms_jitter_ps      ps       16.17        8.48         Random jitter, 10 kHz to 25 MHz at 800 MHz
ring_share_pct     %        28.50        82.46        Ring's own devices
bias_share_pct     %        68.47        6.53         Bias block into the ring
pump_share_pct     %        2.16         7.80         Charge pump
r1_share_pct       %        0.88         3.20         Loop filter
isf_dc_rad_per_fc  rad/fC   0.00021      0.00022      DC value of h
isf_rms_rad_per_fc rad/fC   0.00853      0.00853      rms value of h
isf_linearity_pct  %        2.13         3.38         2 fC kicks against the 1 fC fit
ring_l1mhz_dbc     dBc/Hz   -90.37       -91.47       Free-running ring's own L(1 MHz)
bandwidth_mhz      MHz      2.808        2.821        Closed-loop bandwidth of the loop used
kvco_mhz_per_v     MHz/V    314.02       315.20       Ring gain at 800 MHz
isf_kvco_mhz_per_v MHz/V    345.12       344.95       Ring gain predicted by the ISF (step 6)
band                        1            1            Band kept for N = 16
lock_vctrl_v       V        0.65473      0.64867      vctrl of 800 MHz on that band
cpu_min            min      3.28         3.63         ngspice CPU time of the bench
================== ======== ============ ============ =========================================

On commit 034e54a the bias block reached the ring's stage currents without filtering.
Its free-running L(1 MHz) was -86.0 dBc/Hz, above the ring's own -90.4 dBc/Hz, and its
noise is flicker noise up to about 1 MHz, so most of the integral lay around the loop
bandwidth, where the loop's high-pass no longer suppresses it. With the low-pass near
100 kHz on the fixed share's gate, the bias block's L(1 MHz) falls to -105.9 dBc/Hz,
and the estimate meets both the 12 ps row and the 9 ps stretch row. The loop is
unchanged within 0.5 % in Kvco and bandwidth, and the lock point moves by 6 mV.

Each device's share was read from the bench's own .noise records of commit ceb63d1,
referred and shaped as the bench does, by a script outside the bench. The ring's
stage devices counted through the ISF give about 35 % together. Of the shared devices,
the summing diode and copy (xmc 15.4 %, xma 14.4 %) and the NMOS reference xmnd (14.2 %)
are the largest, then the PMOS reference (xmpd 5.5 %, xmnc 3.4 %), the beta
multiplier's PMOS diode xp2 (3.4 %), the filter resistor xrf (2.5 %) and the fixed
share's copy xmf (1.8 %). Longer summing devices were tried and not kept (Design
failures, section 29).

4 Phase noise
-------------

The figure below shows the output phase noise of each source and the total at ss, with
the free-running phase noise of the ring's own devices for comparison, from the run of
commit 31894f7 in section 3. The dotted lines are the total and the bias block's share
of the run of commit 034e54a. The figure is drawn by ``python3 bench/jitter.py --plot
doc/phase_noise.png --csv AFTER --before BEFORE --labels 034e54a 31894f7``, with each
run's phase_noise.csv.

.. image:: ../phase_noise.png

5 Limits of the estimate
------------------------

The ISF is read on stage1 alone and taken as the same on every stage, because the
three stages carry the same loads. The noise is taken at fixed bias points, so the
charging currents of the held nodes and the internal nodes' dynamics are left out. The
PFD, the prescaler and the divider are not counted (budgeted at 1 ps), and nor is
supply noise. A diode-connected NMOS stands for the pump's bias input in
the ring decks, as in the fit's ring deck.
