* ==============================================================================
* ring_vco.spice : phase-integrating oscillator, loop bring-up aid
* ==============================================================================

* Frequency f0 (1 + kappa (vctrl - vmid)), whatever the band code.
.subckt ring_vco vctrl band0 band1 band2 band3 ibias en out vdd vss
.param f0=790meg kappa=0.38 vmid=0.6
bfreq vss phase i = f0*(1 + kappa*(v(vctrl) - vmid))*u(time - 1f)
cphase phase vss 1
rphase phase vss 1e15
bout out vss v = 0.6 + 0.6*tanh(8*sin(6.283185307*v(phase)))
rib ibias vss 10k
ren en vss 1meg
* node for the bench kick of the transistor ring
rstage stage1 vss 1k
.ends ring_vco
