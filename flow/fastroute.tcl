# ------------------------------------------------------------------
# fastroute.tcl: global routing layers and their adjustment
# ------------------------------------------------------------------
# Metal2 carries every pin's via from Metal1, so the global router is
# steered up: with 0.3 on every layer it left Metal4 at 2 % and the
# detailed router took 22 CPU minutes, with 0.8 on Metal2 and 0.5 on
# Metal3 it took 9 (design failures, section 28).
set_global_routing_layer_adjustment Metal2        0.8
set_global_routing_layer_adjustment Metal3        0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
