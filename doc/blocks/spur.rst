Reference spur
==============

1 Estimate
----------

The reference spur at 800 MHz is estimated from the ripple that the PFD and the charge
pump leave on vctrl in lock, and from the ring's gain at its 800 MHz point. In lock the
loop settles at the fb offset where the pump's net charge over one reference cycle is
zero at the lock point's vctrl. Any offset charge of the pump (charge sharing, UP/DN
mismatch over the reset pulse, leakage) is then cancelled by a longer UP or DN pulse,
and the two pulses together shape a ripple that repeats every reference period.

A vctrl ripple component of amplitude V_k at k times the reference frequency modulates
the ring's frequency by Kvco V_k. For the small modulation index met here, each first
sideband of that tone lies Kvco V_k / (2 k f_ref) below the carrier. The reference spur
is the k = 1 term:

.. math::

   \mathrm{spur} = 20 \log_{10} \frac{K_{vco} V_1}{2 f_{ref}} \quad \mathrm{dBc}

For example, 1 mV of ripple at 50 MHz with a gain of 1 GHz/V gives -40 dBc.

2 Bench
-------

Bench spur (``python3 bench/spur.py``, every block in cell) measures everything it needs
at its corner through the corner's header and netlist, one ngspice run at a time.

1. The ring, fed by the bias block and loaded by the prescaler and clock_buffer (the
   fit's ring deck), is read at vmid only on the bands that the band search reaches
   for N = 16. The band kept is the one the count rule of the logic keeps.
2. Three points 30 mV apart around the estimated 800 MHz point on that band give ln f
   as a quadratic in vctrl. Its 800 MHz point is the lock point and its slope there
   gives Kvco. A second deck is run, centred on the local slope, when the first three
   points do not bracket 800 MHz.
3. The PFD, the pump at the leg table's code for that band and N = 16, the loop filter
   and the bias block are wired as in the top. ref and fb pass through kit inverters,
   fb a fixed offset after ref. vctrl and the filter's inner nodes start at the lock
   point and the filter then runs free with hold low. A 0 V source between the pump
   and vctrl reads the pump's current. Each run lasts three reference cycles, and the
   net charge of the last cycle steers the search on the fb offset. The first run is
   at zero offset and the second one step along the nominal slope of 2 uA a leg (at
   least 2 ps). Secant steps follow until the zero is bracketed, then false position
   inside the tightest bracket. The search stops when the estimate lies within 2 ps
   of the bracket end with the smaller charge (or of the last run, before a bracket),
   and that run is kept.
4. In the last run of the search, the fundamental of vctrl at 50 MHz is computed by a
   Fourier sum over the last two whole reference periods, after the straight line
   through the window's ends is taken out to remove any residual drift. The ripple
   counts as periodic when the fundamental of each of those periods, read alone, lies
   within 3 % of the two-period value. Otherwise the bench fails.

The ring is not connected to vctrl in the pump runs, and a diode-connected NMOS stands
for its bias input as in the fit's pump deck. A running ring triples the CPU time of
these runs, and a ring that no divider locks to the reference moves the pump's net
charge through the shared bias by its arbitrary phase. With the pump of commit 846eb39,
two runs at tt with the ring running, 0.7 ps apart in offset, gave ripples 6 % below and
3 % above the run without it (within 0.5 dB of spur). Time steps are bounded at 25 ps.
At 100 ps the net charge of two offsets 3 ps apart differed by 0.4 fC instead of about
0.04 fC, and the search did not settle. The last run at tt on the same pump, repeated
with steps bounded at 10 ps and reltol 1e-4, read a ripple 3 % lower (0.3 dB of spur)
and a net charge 0.004 fC apart, which is 0.3 ps of offset.

3 Figures
---------

The figures below were printed by ``signoff sim signoff/pll.toml spur --corner CORNER``
with the drawn pump of commit 075a519 simulated from its capacitance extraction, and the
PFD, filter, bias and ring as schematics with junction areas and wire loads. The offset
is read at the PFD's inputs, positive when fb lags ref.

=============== ====== ======= ======= ======= =========================================
Figure          Unit   tt      ss      ff      Meaning
=============== ====== ======= ======= ======= =========================================
ref_spur_dbc    dBc    -77.52  -84.45  -72.04  Reference spur at 800 MHz
kvco_mhz_per_v  MHz/V  727.9   314.0   1036.9  Ring gain at its 800 MHz point
ripple_mv       mV     0.0183  0.0191  0.0241  Fundamental of the vctrl ripple
offset_ps       ps     -41.2   -26.8   -60.9   Settled fb offset
band                   3       1       5       Band kept for N = 16
leg_code               5       4       5       Pump code from the leg table
lock_vctrl_v    V      0.5649  0.6547  0.5923  vctrl of 800 MHz on that band
cpu_min         min    2.63    2.63    3.01    ngspice CPU time of the bench
=============== ====== ======= ======= ======= =========================================

Every corner meets the specification's limit of -32 dBc with more than 40 dB to spare,
and the plan's budget of -45 dBc by more than 27 dB. On the pump's schematic of commit
e49bd4c, before the drivers were buffered for the drawn loads, the same bench gave
-75.4, -86.9 and -69.6 dBc at tt, ss and ff. The search at ff can end on a bracket a few
ps wide where the net charge is nearly flat beside its zero, and the runs at both ends
of such a bracket read ripples within 1 uV of each other.

4 Corner crossings
------------------

The bench was run once outside CI at two crossings of the specification's ranges on the
pump of commit c3ca0ce with the secant search, with a header written for each case from
the ss and ff corners (``python3 bench/spur.py`` with the signoff variables pointing at
that header). The table below lists the results.

=========== ==== ====== ===== ====== ============ ============== ========= ====== ====
Case        MOS  R, C   Temp  VDD    ref_spur_dbc kvco_mhz_per_v ripple_mv band   legs
=========== ==== ====== ===== ====== ============ ============== ========= ====== ====
ss cold     ss   wcs    -40   1.14   -93.51       245.6          0.00860   4      4
ff hot low  ff   bcs    125   1.14   -73.51       1122.3         0.01881   0      4
=========== ==== ====== ===== ====== ============ ============== ========= ====== ====

5 Limits of the estimate
------------------------

The estimate covers the ripple of the PFD, pump and filter only. Coupling from the
running ring, the prescaler and the divider into vctrl through the supply and the bias
is left to the whole transistor loop. Once the pump is drawn, the bench must be run on
its extracted netlist.
