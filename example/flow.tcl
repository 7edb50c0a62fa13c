# ============================================================================
# flow.tcl  Place and route of the example block in OpenROAD
# ============================================================================
# Run from the project's root as `openroad -exit example/flow.tcl`, after the
# LEF and typical Liberty views are built (`make example` does both).

set design   ncl_fifo
set out_dir  build/example

source demo/procs.tcl
file mkdir $out_dir
set_thread_count 2

# ----------------------------------------------------------------------------
# Views and netlist
# ----------------------------------------------------------------------------
read_views
read_verilog example/$design.v
link_design $design

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# 8 rows of 98 sites hold the 549 sites of logic at 70 %. The core sits two
# sites and one row inside the die, so that the wells, which reach 0.62 um
# past the cell sides and 0.77 um past the row, stay inside the die.
initialize_floorplan -site WdSite \
    -die_area  {0 0 48.96 54.60} \
    -core_area {0.96 5.46 48.00 49.14}

# Tracks count from the die's lower-left corner. The kit's own grid puts the
# vertical tracks on the site edges, away from the cells' Via1 landings.
foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Every cell has its own tap stripes, so the taps that tapcell spreads at a
# 20 um distance (LU.a) are a second line of ties, not a need.
tapcell -tapcell_master wd_tap -distance 20

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.96 -pitch 15.36 -offset 7.44 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# No seed is given. place_pins has dropped -random_seed, global placement
# takes none, and -or_seed of detailed_route would turn on a random net order.
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.8
detailed_placement
check_placement -verbose

# Fillers come after global_connect, so the supply pins are joined again.
filler_placement -prefix FILLER_ wd_fill_1
global_connect
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal4
global_route -guide_file $out_dir/route.guide

tee -file $out_dir/droute.log \
    [list detailed_route -output_drc $out_dir/droute_drc.rpt -verbose 1]

write_droute_report $out_dir/droute.log $out_dir/droute.rpt

# ----------------------------------------------------------------------------
# Checks and results
# ----------------------------------------------------------------------------
check_antennas -verbose -report_file $out_dir/antenna.rpt

write_def $out_dir/$design.def
write_db  $out_dir/$design.odb
