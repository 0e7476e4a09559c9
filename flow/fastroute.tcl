# ---------------------------------------------------------------------------
# fastroute.tcl          global routing layers and capacity
# ---------------------------------------------------------------------------
# The platform takes a quarter off every layer. M2 and M3 lose half here,
# which moves wires up to M4 and M5, because the detailed router spent most
# of the run clearing faults on a crowded M2.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2-M3 0.50
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
