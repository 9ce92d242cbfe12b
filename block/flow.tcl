# Place and route a netlist of our cells with plain OpenROAD commands
#
# There is no resizer and no clock tree: the blocks are asynchronous and the library has no buffer yet.
# The Makefile passes NETLIST, TOP, ROWS, SITES and BLOCK (the output folder) in the environment.

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/block/checks.tcl

set netlist [require_setting NETLIST]
set top [require_setting TOP]
set rows [require_count ROWS]
set sites [require_count SITES]
set out [require_setting BLOCK]

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
file mkdir $out
file delete $out/route_drc.rpt

proc step {name script} {
    set start [clock milliseconds]
    uplevel 1 $script
    puts [format "step %s %.2f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Libraries and netlist
step read {
    read_lef $platform/lef/sg13g2_tech.lef
    read_lef $root/lef/ocelx.lef
    read_liberty $root/lib/ocelx_tt_3p30V_25C.lib
    read_verilog $netlist
    link_design $top
}

# ROWS rows of SITES sites, with the core's corner on whole sites and whole horizontal tracks
set site_width 0.48
set row_height 5.04
set core_x [expr {10 * $site_width}]
set core_y $row_height
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
lassign [strap_tracks $sites] strap_pitch strap_offset

step floorplan {
    initialize_floorplan -site ocelx_site \
        -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
        -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

    # The platform's make_tracks.tcl swaps the Metal1 and Metal2 pitches, so the tracks are made here
    foreach {layer pitch} {Metal1 0.42 Metal2 0.48 Metal3 0.42 Metal4 0.48 Metal5 0.42} {
        make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    }
}

# Taps in every row at most 39.84 um apart, which tapcell's checkerboard only gives at half that
step tapcell {
    tapcell -distance 19.92 -tapcell_master ocx_tap -endcap_master ocx_tap
}

# Room for the cells, against the sites that the taps and end caps left
#
# The count is exact, but detailed placement does not fill every gap between taps, so a
# netlist within a few sites of the limit can still fail there with DPL-0036.
step room {
    set block [ord::get_db_block]
    set site [[lindex [$block getRows] 0] getSite]
    set needed 0
    set taken 0
    foreach instance [$block getInsts] {
        set width [expr {[[$instance getMaster] getWidth] / [$site getWidth]}]
        if {[$instance isPlaced]} {
            incr taken $width
        } else {
            incr needed $width
        }
    }
    require_room $needed [expr {$rows * $sites - $taken}]
}

step pdn {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -power VDD -ground VSS
    define_pdn_grid -name core -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
    add_pdn_stripe -grid core -layer Metal4 -width 1.92 \
        -pitch [format %.2f [expr {$strap_pitch * $site_width}]] \
        -offset [format %.2f [expr {$strap_offset * $site_width}]]
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen
}

step pins {
    place_pins -hor_layers Metal3 -ver_layers Metal2
}

step placement {
    global_placement
    detailed_placement
    check_placement -verbose
    filler_placement {ocx_fill_x2 ocx_fill_x1}
    check_placement -verbose
}

step route {
    set_routing_layers -signal Metal2-Metal4
    global_route
    detailed_route -output_drc $out/route_drc.rpt -verbose 1
}

require_clean_route $out/route_drc.rpt

step write {
    write_db $out/6_final.odb
    write_def $out/6_final.def
}

report_design_area
exit 0
