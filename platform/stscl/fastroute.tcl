# Global routing of the stscl platform: met1 capacity cut (the li1 pins need met1 access room;
# 0.7 of met1 made the 200-gate block route clean, ../shared/notes/sky130-flow-facts.md).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.3
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
