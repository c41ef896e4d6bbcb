* ==============================================================================
* loop_filter.spice : ideal second-order filter, loop bring-up aid
* ==============================================================================

.subckt loop_filter vctrl vmid hold vdd vss
r1 vctrl c1 16.8k
c1 c1 vss 31.4p
c2 vctrl vss 0.6p
.ends loop_filter
