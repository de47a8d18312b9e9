# Global routing of zt_hv blocks: signals on Metal2 to Metal5 (*zutile — architecture*,
# section 12; detailed_route's own layer options stop with DRT-0509 in this OpenROAD).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.05
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
