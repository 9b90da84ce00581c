# global routing's layers and capacities

# Metal 1 carries the cells' pin access, so global routing gets only 40 % of its tracks and takes the rest
# of its wires to metal 2 and 3. The other layers keep the kit's 20 % reduction.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
