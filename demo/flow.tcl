# ============================================================================
# flow.tcl  Place and route of the demonstrator block
# ============================================================================

set design   ncl_demo
set out_dir  build/demo
set netlist  $out_dir/$design.v

source demo/procs.tcl
file mkdir $out_dir
set_thread_count 2

# ----------------------------------------------------------------------------
# Views and netlist
# ----------------------------------------------------------------------------
read_views
read_verilog $netlist
link_design $design

set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Supply groups
# ----------------------------------------------------------------------------
# One row pair for each group, listed from the top of the core down, as
# wudrel/demo.py writes them from the block's description
source $out_dir/$design.groups.tcl

proc group_of {name} {
    foreach {domain prefix supply} $::groups {
        if {[string match "${prefix}*" $name]} { return $domain }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
foreach library [[ord::get_db] getLibs] {
    set site [$library findSite WdSite]
    if {$site ne "NULL"} { break }
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# The fullest group sets the row length. global_placement adds area for pin
# density to that of the cells, which puts the fullest pair at 99.4 % at this
# utilisation, and it stops (GPL-0301) on a pair over 100 %.
set utilisation 0.89

# sites of logic in each group
foreach {domain prefix supply} $groups { set used($domain) 0 }
foreach inst [$block getInsts] {
    set domain [group_of [$inst getName]]
    if {$domain eq ""} {
        utl::error FLW 1 "[$inst getName] belongs to no supply group"
    }
    incr used($domain) [expr {[[$inst getMaster] getWidth] / $site_width}]
}
set fullest 0
foreach {domain prefix supply} $groups {
    set fullest [expr {max($fullest, $used($domain))}]
}
set row_sites [expr {int(ceil($fullest / (2 * $utilisation)))}]
set row_count [expr {2 * [llength $groups] / 3}]

# Two sites and one row of margin keep the wells inside the die. The lower
# edge of the core is one row up, so the Metal1 and Metal3 tracks at 0.42 um
# from the die's edge line up with every row.
set core_x [expr {2 * $site_width}]
set core_y $row_height
set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$row_count * $row_height}]
set die_width   [expr {$core_width + 2 * $core_x}]
set die_height  [expr {$core_height + 2 * $core_y}]

proc um {dbu} { return [ord::dbu_to_microns $dbu] }

# voltage domains, one row pair each
set index [llength $groups]
foreach {domain prefix supply} $groups {
    incr index -3
    set bottom [expr {$core_y + 2 * ($index / 3) * $row_height}]
    set pair_area($domain) [list $core_x $bottom \
        [expr {$core_x + $core_width}] [expr {$bottom + 2 * $row_height}]]
    create_voltage_domain $domain -area [lmap value $pair_area($domain) {um $value}]
}

initialize_floorplan -site WdSite \
    -die_area  [list 0 0 [um $die_width] [um $die_height]] \
    -core_area [list [um $core_x] [um $core_y] \
                     [um [expr {$core_x + $core_width}]] [um [expr {$core_y + $core_height}]]]

# initialize_floorplan cuts its rows back from every domain edge, and with a
# domain over each pair none is left. The rows are made again end to end, so
# that neighbouring pairs abut and share their VSS rail.
foreach row [$block getRows] { odb::dbRow_destroy $row }
for {set row 0} {$row < $row_count} {incr row} {
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block ROW_$row $site $core_x [expr {$core_y + $row * $row_height}] \
        $orient HORIZONTAL $row_sites $site_width
}

foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Every cell has its own tap stripes, so these taps are a second line of ties.
tapcell -tapcell_master wd_tap -distance 20

# Neither the domain nor global_connect puts an instance in its group, so
# each one is added by its name, and each tap by the pair it stands in.
proc assign_groups {} {
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        if {[$inst getGroup] ne "NULL"} { continue }
        set domain [group_of [$inst getName]]
        if {$domain eq ""} {
            set y [lindex [$inst getLocation] 1]
            foreach {name prefix supply} $::groups {
                lassign $::pair_area($name) x0 y0 x1 y1
                if {$y >= $y0 && $y < $y1} { set domain $name }
            }
        }
        if {$domain eq ""} {
            utl::error FLW 2 "[$inst getName] stands in no row pair"
        }
        [$block findGroup $domain] addInst $inst
        [$block findRegion $domain] addInst $inst
    }
}
assign_groups

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
foreach {domain prefix supply} $groups {
    add_global_connection -net $supply -pin_pattern {^VDD$} -power -region $domain
}
add_global_connection -net $ground -pin_pattern {^VSS$} -ground
global_connect

# VDD rails and straps of each group. The core domain is named first,
# because pdngen cannot pick its power net from five.
set_voltage_domain -power VDD -ground $ground
foreach {domain prefix supply} $groups {
    set_voltage_domain -region $domain -power $supply -ground $ground
    define_pdn_grid -name grid_$domain -voltage_domains $domain -pins Metal3
    add_pdn_stripe -grid grid_$domain -layer Metal1 -width 0.48 -followpins
    add_pdn_stripe -grid grid_$domain -layer Metal3 -width 0.96 -nets $supply \
        -offset [um $row_height] -pitch [um [expr {2 * $row_height}]] \
        -number_of_straps 1 -extend_to_boundary
    add_pdn_connect -grid grid_$domain -layers {Metal1 Metal3} -max_columns 4
}
# The VSS rails get their straps only in the second pass, and pdngen stops
# on them as unrepaired channels unless it is told to go on. The switch acts
# on the grids already defined, so it comes after them.
pdn::allow_repair_channels 1
pdngen

# VSS straps over the whole core, in a second pass on the core domain alone.
# Its power net is only nominal, because the straps carry VSS alone.
pdngen -reset
set_voltage_domain -power VDD -ground $ground
define_pdn_grid -name ground -pins Metal4
add_pdn_stripe -grid ground -layer Metal4 -width 0.96 -pitch 15.36 -offset 7.44 \
    -nets $ground -extend_to_boundary
add_pdn_connect -grid ground -layers {Metal1 Metal4}
pdngen

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The VDD straps end on the left and right edges, so the signal pins are
# kept to the top and bottom.
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:*
global_placement -density 0.8
detailed_placement
check_placement -verbose

# Fillers come after global_connect, so the supply pins are joined again.
filler_placement -prefix FILLER_ wd_fill_1
assign_groups
global_connect
check_placement -verbose

# ----------------------------------------------------------------------------
# Instances of each group
# ----------------------------------------------------------------------------
# wudrel/floorplan.py checks the rows and supplies of the routed database.
foreach {domain prefix supply} $groups {
    foreach kind {logic taps fillers} { set placed($domain,$kind) 0 }
}
foreach inst [$block getInsts] {
    set domain [[$inst getGroup] getName]
    switch [[$inst getMaster] getName] {
        wd_fill_1 { incr placed($domain,fillers) }
        wd_tap    { incr placed($domain,taps) }
        default   { incr placed($domain,logic) }
    }
}
puts [format "%-8s %-12s %6s %6s %8s" group supply logic taps fillers]
foreach {domain prefix supply} $groups {
    puts [format "%-8s %-12s %6d %6d %8d" $domain $supply \
        $placed($domain,logic) $placed($domain,taps) $placed($domain,fillers)]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal4
global_route -guide_file $out_dir/route.guide

tee -file $out_dir/droute.log \
    [list detailed_route -output_drc $out_dir/droute_drc.rpt -verbose 1]

write_droute_report $out_dir/droute.log $out_dir/droute.rpt

report_wire_length -detailed_route -summary

# ----------------------------------------------------------------------------
# Checks and results
# ----------------------------------------------------------------------------
check_antennas -verbose -report_file $out_dir/antenna.rpt

write_def $out_dir/$design.def
write_db  $out_dir/$design.odb
write_abstract_lef $out_dir/$design.lef
