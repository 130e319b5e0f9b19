# Sequencer global routing layers

# Reserve 30 % of each layer
# The platform reserves 5 %, and leaves the detailed router crowded on the kit's tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
