# ==============================================================================
# fastroute.tcl : global routing layers and capacity
# ==============================================================================

# 30 % of every layer's capacity is held back, so the detailed router
# starts from a global route it can finish.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
