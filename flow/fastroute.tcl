# Global routing on Metal2 to Metal5
# Global routing takes 30% off each layer's capacity, where the platform's script takes 5%, so that the detailed
# router starts from guides that fit the denser tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
