# Global routing on Metal2 to Metal5, each layer's capacity taken down by 30 %, so that
# detailed routing finds the room that global routing planned.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
