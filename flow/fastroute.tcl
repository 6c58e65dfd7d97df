# band_search flow: global routing (FASTROUTE_TCL). A layer adjustment of 0.3 in place of the
# platform's 0.05, as `signoff help closing` gives for ihp-sg13g2 with the tracks of tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
