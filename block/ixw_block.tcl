# ---------------------------------------------------------------------------
# ixw_block.tcl -- place and route of the ixw test block
# ---------------------------------------------------------------------------
set_thread_count 1

set out_dir   build/block
set tech_lef  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

proc template_value {key} {
    set file [open cells/ixw_template.txt]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $key} {
            return [lindex $line 1]
        }
    }
    error "cells/ixw_template.txt has no $key"
}

set site_width   [template_value site_width]
set track_pitch  [template_value track_pitch]
set row_height   [expr {[template_value row_tracks] * $track_pitch}]
set rail_width   [template_value rail_width]
set tap_distance [template_value tapcell_distance]

file mkdir $out_dir

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
read_lef $tech_lef
read_lef lef/ixw_site.lef
foreach lef [lsort [glob build/lef/ixw_*.lef]] {
    if {[file tail $lef] ne "ixw_site.lef"} {
        read_lef $lef
    }
}
read_verilog block/ixw_block.v
link_design ixw_block

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The core origin is kept on the site and row grid, so that the vertical
# tracks at x = k * 0.48 run over the cells' Metal1 pins.
set core_sites   252
set core_rows    6
set margin_x     [expr {10 * $site_width}]
set margin_y     $row_height
set core_width   [expr {$core_sites * $site_width}]
set core_height  [expr {$core_rows * $row_height}]
set die_width    [expr {$core_width + 2 * $margin_x}]
set die_height   [expr {$core_height + 2 * $margin_y}]

initialize_floorplan -site ixw_hvsite \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# routing tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $site_width -y_offset 0 -y_pitch $track_pitch
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.00 -x_pitch 4.00 -y_offset 2.00 -y_pitch 4.00

# taps and endcaps
tapcell -tapcell_master ixw_tap -endcap_master ixw_tap -distance $tap_distance

# ---------------------------------------------------------------------------
# Power grid
# ---------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.96 -pitch 20.16 -offset 9.6 -spacing 4.8
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2.88
global_placement -density 0.4
detailed_placement
filler_placement {ixw_fill_2 ixw_fill_1}
check_placement -verbose

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out_dir/ixw_block.route.rpt

write_db  $out_dir/ixw_block.odb
write_def $out_dir/ixw_block.def
