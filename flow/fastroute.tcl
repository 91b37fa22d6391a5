# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and adjustment
# ----------------------------------------------------------------------------
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 and Metal3 carry the pin access, where the detailed router's shorts
# and spacing errors gather. Less global capacity there moves trunks up and
# shortens detailed routing by about 40%.
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.5
