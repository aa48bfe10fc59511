# ----------------------------------------------------------------------
# route.tcl -- route a top around one block, met1 to met5
# ----------------------------------------------------------------------

set iterations 16

source [file join [file dirname [info script]] floorplan.tcl]

set_routing_layers -signal met1-met5
global_route
detailed_route -droute_end_iter $iterations -or_seed $seed -verbose 1 \
  -output_drc $::env(ROUTE_DRC)

write_def $::env(ROUTE_DEF)
puts "route: done"
