Prescaler failures
==================

No failure of the prescaler itself has been seen on the divider bench at tt, ss, ff or
the two corner crossings. The dip of the TSPC output stage at the rising clock edge was
expected from the topology and sized against from the start (prescaler datasheet,
section 1).
