# ==============================================================================================
# fastroute.tcl -- global-routing layers of the tulsar controller (ORFS FASTROUTE_TCL)
# Signals on Metal2..Metal5, as the platform; each layer's capacity reduced by 30 % (the
# platform takes 5 %) so that the global routes leave the detailed router room on the
# corrected tracks (make_tracks.tcl).
# ==============================================================================================
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
