* ==============================================================================
* loop_filter.spice : ideal second-order filter, loop bring-up aid
* ==============================================================================

.subckt loop_filter vctrl vmid hold vdd vss
r1 vctrl c1 24k
c1 c1 vss 22p
c2 vctrl vss 0.6p
.ends loop_filter
