# ----------------------------------------------------------------------
# floorplan.tcl -- block at a fixed point, cells placed around it
# ----------------------------------------------------------------------

set margin    30.0
set edge       5.0
set halo       2.0
set seed       1

foreach name {ROUTE_TECH_LEF ROUTE_CELL_LEF ROUTE_BLOCK_LEF ROUTE_VERILOG ROUTE_TOP ROUTE_BLOCK} {
  if { ![info exists ::env($name)] } {
    error "route: $name is not set"
  }
}

set_thread_count 2

# libraries and netlist
read_lef $::env(ROUTE_TECH_LEF)
read_lef $::env(ROUTE_CELL_LEF)
read_lef $::env(ROUTE_BLOCK_LEF)
read_verilog $::env(ROUTE_VERILOG)
link_design $::env(ROUTE_TOP)

# die around the block
set master [[ord::get_db] findMaster $::env(ROUTE_BLOCK)]
if { $master == "NULL" } {
  error "route: no master $::env(ROUTE_BLOCK) in $::env(ROUTE_BLOCK_LEF)"
}
set width  [ord::dbu_to_microns [$master getWidth]]
set height [ord::dbu_to_microns [$master getHeight]]
set die_x  [expr { $width + 2 * $margin }]
set die_y  [expr { $height + 2 * $margin }]
initialize_floorplan -site unithd \
  -die_area  [list 0 0 $die_x $die_y] \
  -core_area [list $edge $edge [expr { $die_x - $edge }] [expr { $die_y - $edge }]]
make_tracks

# block, then rows cut from under it
place_inst -name block -location [list $margin $margin] -orientation R0 -status FIRM
cut_rows -halo_width_x $halo -halo_width_y $halo

# cells and pins
global_placement -skip_io -density 0.5
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
check_placement
