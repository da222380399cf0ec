# Less of met1 is offered to the global router than the platform's 0.2 reduction leaves, because
# detailed routing of this small block spent most of its iterations on met1 shorts.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
