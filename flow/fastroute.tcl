# Global routing: the stock platform's signal layers, with 30 % of each layer's capacity held
# back (the adjustment that goes with tracks on the cells' grid on this kit).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
