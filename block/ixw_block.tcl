# ---------------------------------------------------------------------------
# ixw_block.tcl -- place and route of the ixw test block
# ---------------------------------------------------------------------------
if {![info exists ::env(IXW_JOBS)] || ![string is integer -strict $::env(IXW_JOBS)] || $::env(IXW_JOBS) < 1} {
    error "IXW_JOBS must give the number of threads; run the block through make"
}
set_thread_count $::env(IXW_JOBS)
set start_ms [clock milliseconds]

set out_dir     build/block
set report_file $out_dir/ixw_block.report.txt
set tech_lef    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set liberty     lib/ixw_typ_3p30V_25C.lib

set block_rows    8
set clock_period  20.0
set route_iters   64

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
set tap_pitch    [template_value tap_pitch]
set tap_distance [template_value tapcell_distance]

file mkdir $out_dir
set report [list]

proc note {line} {
    lappend ::report $line
    puts $line
}

source block/rows.tcl

proc master_sites {master} {
    return [expr {[$master getWidth] / [[$master getSite] getWidth]}]
}

proc row_cell_widths {} {
    set widths [list]
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        if {[$master getName] ni {ixw_tap ixw_fill_1 ixw_fill_2}} {
            lappend widths [master_sites $master]
        }
    }
    return $widths
}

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
read_liberty $liberty
read_verilog block/ixw_block.v
link_design ixw_block

create_clock -name clk -period $clock_period [get_ports clk]
set_wire_rc -clock  -layer Metal3
set_wire_rc -signal -layer Metal2

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
set db         [ord::get_db]
set tap_master [$db findMaster ixw_tap]
set tap_sites  [master_sites $tap_master]
set distance   [expr {int(round($tap_distance / $site_width))}]
if {[tap_pitch_sites $distance $tap_sites] != int(round($tap_pitch / $site_width))} {
    error "tapcell's pitch of [tap_pitch_sites $distance $tap_sites] sites differs from the template's tap_pitch $tap_pitch"
}

# The rows are planned a little longer than the bound. A cell narrower than
# half a segment can land mid-segment and leave no room for a flip-flop, so
# each one placed before CTS is given a flip-flop place of its own. Each row
# gets one more, because ixw_dff_fb fills 76 of a segment's 80 sites and the
# detailed placer could not legalise the last two of them without it. Room
# is also kept for one clock driver per four flip-flops, about what CTS
# builds here with its dummy loads.
set segment_sites [expr {[tap_pitch_sites $distance $tap_sites] - $tap_sites}]
set wide   [list]
set narrow [list]
foreach width [row_cell_widths] {
    if {2 * $width > $segment_sites} {
        lappend wide $width
    } else {
        lappend narrow $width
    }
}
set clock_sites [master_sites [$db findMaster ixw_clkdrv_x4]]
set planned [concat $wide $narrow \
    [lrepeat [expr {[llength $narrow] + $block_rows}] [tcl::mathfunc::min {*}$wide]] \
    [lrepeat [expr {([llength $wide] + 3) / 4}] $clock_sites]]
set plan [shortest_rows $planned $block_rows $distance $tap_sites]
set core_sites [dict get $plan length]

# The core origin is kept on the site and row grid, so that the vertical
# tracks at x = k * 0.48 run over the cells' Metal1 pins.
set margin_x     [expr {10 * $site_width}]
set margin_y     $row_height
set core_width   [expr {$core_sites * $site_width}]
set core_height  [expr {$block_rows * $row_height}]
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

# ---------------------------------------------------------------------------
# Taps and endcaps
# ---------------------------------------------------------------------------
tapcell -tapcell_master ixw_tap -endcap_master ixw_tap -distance $tap_distance

# tapcell halves the pitch in the bottom and top rows, in case the rows
# beyond the core are needed to tie them. The template's pitch ties every
# row on its own, so those two rows are given the pattern of the rows inside.
proc retap_boundary_rows {master distance} {
    set block [ord::get_db_block]
    set rows  [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
    set site  [[$master getSite] getWidth]
    set tap   [$master getWidth]
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        set box [$row getBBox]
        set y   [$box yMin]
        foreach inst [$block getInsts] {
            if {[string match TAP_* [$inst getName]] && [lindex [$inst getLocation] 1] == $y} {
                odb::dbInst_destroy $inst
            }
        }
        set flipped [expr {[$row getOrient] ne "R0"}]
        set length  [expr {([$box xMax] - [$box xMin]) / $site}]
        set places  [row_taps $length $flipped $distance [expr {$tap / $site}]]
        foreach x [lrange $places 1 end-1] {
            set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$x"]
            $inst setOrient [$row getOrient]
            $inst setLocation [expr {[$box xMin] + $x * $site}] $y
            $inst setPlacementStatus LOCKED
            $inst setSourceType DIST
        }
    }
}
retap_boundary_rows $tap_master $distance

set taps_placed 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "ixw_tap"} {
        incr taps_placed
    }
}
if {$taps_placed != [dict get $plan taps]} {
    error "the rows hold $taps_placed taps and endcaps, and the bound counted [dict get $plan taps]"
}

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

# target density 5 points above the least that fits between the taps
set free_area  0.0
set place_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set area   [expr {double([$master getWidth]) * [$master getHeight]}]
    if {[$master getName] eq "ixw_tap"} {
        set free_area [expr {$free_area - $area}]
    } else {
        set place_area [expr {$place_area + $area}]
    }
}
set core [[ord::get_db_block] getCoreArea]
set free_area [expr {$free_area + double([$core dx]) * [$core dy]}]
global_placement -density [expr {min(1.0, $place_area / $free_area + 0.05)}]
detailed_placement
check_placement -verbose

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
estimate_parasitics -placement
clock_tree_synthesis -buf_list ixw_clkdrv_x4 -root_buf ixw_clkdrv_x4
detailed_placement
global_connect
check_placement -verbose
estimate_parasitics -placement

tee -variable cts_text report_cts
tee -variable skew_text {report_clock_skew -setup -digits 3}
tee -variable latency_text {report_clock_latency -digits 3}

filler_placement {ixw_fill_2 ixw_fill_1}
global_connect
check_placement -verbose

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route
# a DRC report after every iteration, for the report below
set_debug_level DRT report 1
tee -variable route_text [list detailed_route -droute_end_iter $route_iters -output_drc $out_dir/ixw_block.route.rpt]
set violations [detailed_route_num_drvs]

write_db  $out_dir/ixw_block.odb
write_def $out_dir/ixw_block.def

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
set core      [[ord::get_db_block] getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy]}]
set cell_area 0.0
set tap_area  0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set area   [expr {double([$master getWidth]) * [$master getHeight]}]
    switch -- [$master getName] {
        ixw_fill_1 - ixw_fill_2 {}
        ixw_tap { set tap_area  [expr {$tap_area + $area}] }
        default { set cell_area [expr {$cell_area + $area}] }
    }
}
set bound [utilisation_bound [row_cell_widths] $block_rows $distance $tap_sites]

proc percent {fraction} {
    return [format "%6.2f %%" [expr {100.0 * $fraction}]]
}

proc note_lines {text} {
    foreach line [split [string trimright $text] "\n"] {
        if {[string trim $line] ne ""} {
            note "  $line"
        }
    }
}

# Markers of one iteration, counted by type, layer and the masters they name
proc marker_summary {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set counts [dict create]
    foreach {- type sources layer} [regexp -all -inline {violation type: ([^\n]+)\n\s*srcs: ([^\n]*)\n\s*bbox = [^\n]* on Layer (\S+)} $text] {
        set masters [list]
        foreach {- name} [regexp -all -inline {inst:(\S+)} $sources] {
            lappend masters [[[[ord::get_db_block] findInst $name] getMaster] getName]
        }
        set masters [lsort -unique $masters]
        dict incr counts [list $layer $type [expr {$masters eq "" ? "wires only" : [join $masters ", "]}]]
    }
    set lines [list]
    dict for {key count} $counts {
        lappend lines [format "%4d  %-8s %-15s %s" $count {*}$key]
    }
    return [lsort -decreasing -integer -index 0 $lines]
}

note "ixw_block: [llength [[ord::get_db_block] getInsts]] instances in $block_rows rows of $core_sites sites ([format %.2f $core_width] um)"
note ""
note "utilisation with taps and endcaps     [percent [expr {($cell_area + $tap_area) / $core_area}]]"
note "utilisation without taps and endcaps  [percent [expr {$cell_area / $core_area}]]"
note "bound of the placed cells             [percent [dict get $bound utilisation]] at [dict get $bound length] sites a row"
note ""
note "clock tree (placement parasitics, [file rootname [file tail $liberty]])"
note_lines $cts_text
note_lines $skew_text
note_lines $latency_text
note ""
note "detailed route"
# The router repeats its totals after the last iteration, so later lines
# replace earlier ones of the same item.
set iteration -1
set totals [dict create]
foreach line [split $route_text "\n"] {
    if {[regexp {Start (\d+)\w* optimization iteration} $line -> iteration]} {
        continue
    } elseif {[regexp {Number of violations = (\d+)} $line -> count]} {
        note "  iteration $iteration: $count violations"
    } elseif {[regexp {^Total wire length = (\d+)} $line -> value]} {
        dict set totals "wire length (um)" $value
    } elseif {[regexp {^Total wire length on LAYER (\S+) = (\d+)} $line -> layer value]} {
        dict set totals "  on $layer" $value
    } elseif {[regexp {^Total number of vias = (\d+)} $line -> value]} {
        dict set totals "vias" $value
    }
}
note "  violations at the end: $violations"
dict for {item value} $totals {
    note [format "  %-20s %8d" $item $value]
}
set first_markers $out_dir/ixw_block.route.rpt-0.rpt
if {![file exists $first_markers]} {
    error "detailed_route wrote no $first_markers"
}
note "  markers after iteration 0, by layer, type and the cells they name:"
foreach line [marker_summary $first_markers] {
    note "  $line"
}
note ""
note "OpenROAD wall time  [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s on $::env(IXW_JOBS) threads"

set file [open $report_file w]
puts $file [join $report "\n"]
close $file

if {$violations > 0} {
    error "detailed_route left $violations violations (see $out_dir/ixw_block.route.rpt)"
}
