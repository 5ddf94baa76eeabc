# Global routing layers

# Reserve most of Metal2 and Metal3 for detailed routing beside the pins, and push the long
# wires up to Metal4 and Metal5. With 0.3 on every layer those two stayed under 5% used, and
# the first pass of detailed routing left 6,218 violations, most of them on Metal2. With these
# adjustments it left 3,447 in about half the CPU time.
set_global_routing_layer_adjustment Metal2 0.65
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
