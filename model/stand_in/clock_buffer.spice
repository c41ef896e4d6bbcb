* ==============================================================================
* clock_buffer.spice : ideal output buffer stand-in, loop bring-up aid
* ==============================================================================

.subckt clock_buffer in clk_en out gate_closed vdd vss
bout drive vss v = v(in)
rout drive out 100
rgc gate_closed vss 1meg
.ends clock_buffer
