# ----------------------------------------------------------------------
# power.tcl -- core and block power grid around one block
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] floorplan.tcl]

# supply connections
add_global_connection -net VDD -inst_pattern {.*}      -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*}      -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*}      -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*}      -pin_pattern {^VNB$}
add_global_connection -net VDD -inst_pattern {^block$} -pin_pattern {^VDD$}
add_global_connection -net VSS -inst_pattern {^block$} -pin_pattern {^VSS$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# core grid, as the platform's
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width 0.48  -pitch 5.44   -offset 0 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_stripe -grid core -layer met5 -width 1.600 -pitch 27.200 -offset 13.600
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}

# block grid
define_pdn_grid -name block -voltage_domains CORE -macro -instances block \
  -halo {2.0 2.0 2.0 2.0} -grid_over_boundary
add_pdn_connect -grid block -layers {met4 met5}

pdngen
write_def $::env(ROUTE_DEF)
puts "power: done"
