#----------------------------------------------------------------------
# fastroute.tcl  Global routing layers and capacity
#----------------------------------------------------------------------
set layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Global routing is held to 70 % of each layer's tracks, which leaves
# the detailed router room around the pins.
set_global_routing_layer_adjustment $layers 0.3
set_routing_layers -signal $layers
