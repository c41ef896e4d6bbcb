# ==============================================================================
# pll_ctrl.sdc : clocks, port delays and the fb crossing
# ==============================================================================

set ref_period  20.0
set fb_period    5.0
set io_budget    4.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# fb is the divider output, which clocks only the band search's edge counter.
# Band 0 at vmid runs at 1404 MHz at ff, so fb reaches 176 MHz at N = 8 while
# the search counts, and 5 ns covers it.
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Route to the analog block and its input gates (a bank switch inverter on
# each of three ring stages for a band bit)
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Tile inputs
# ------------------------------------------------------------------------------

set tile_inputs [get_ports {n_target[*] n_req cfg_we cfg_addr[*] cfg_data[*] rst_n}]
set_input_delay -clock clk_ref -max $io_budget $tile_inputs
set_input_delay -clock clk_ref -min 0.2        $tile_inputs

# ------------------------------------------------------------------------------
# Analog inputs
# ------------------------------------------------------------------------------

# up_late leaves the PFD's sampler clocked by ref delayed by td (1.03 to
# 2.05 ns over the corners) plus its clock-to-Q, so it is timed as a clk_ref
# input even though two flops follow it.
set_input_delay -clock clk_ref -max 3.0 [get_ports up_late]
set_input_delay -clock clk_ref -min 1.0 [get_ports up_late]

# dn_late follows fb and gate_closed follows the ring clock, so both are
# asynchronous to clk_ref and enter a two-flop synchroniser. The wire to the
# first flop is bounded and the hold check removed.
set async_inputs [get_ports {dn_late gate_closed}]
set_input_delay -clock clk_ref 0.0 $async_inputs
set_max_delay -ignore_clock_latency 2.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Analog outputs
# ------------------------------------------------------------------------------

# Codes and enables are levels at the analog blocks. p and s settle a cycle
# before ratio_load toggles, and the divider takes them two prescaler cycles
# after the toggle, so one budget serves every output.
set_output_delay -clock clk_ref -max $io_budget [all_outputs]
set_output_delay -clock clk_ref -min 0.0        [all_outputs]

# ------------------------------------------------------------------------------
# fb crossing
# ------------------------------------------------------------------------------

# window and tag enter the fb domain through two flops each. Their wires are
# bounded to one fb period and the hold check removed.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# The count word freezes one fb edge before the done toggle, and is read only
# after the toggle has passed two clk_ref flops, so it has at least a whole
# clk_ref period to settle. done itself enters the first synchroniser flop.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# The divider holds fb still while rst_n rises (div_rst stays high for 64
# cycles after reset), so the release in the fb domain needs no timing.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]
