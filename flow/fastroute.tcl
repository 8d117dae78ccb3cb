# ------------------------------------------------------------------
# fastroute.tcl  global routing layers and adjustment
# ------------------------------------------------------------------

# Metal2 carries most pin access, so the global router leaves more of it
# free for the detailed router.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
