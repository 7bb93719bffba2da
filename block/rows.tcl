# ---------------------------------------------------------------------------
# rows.tcl -- tap segments of a row and the utilisation bound
# ---------------------------------------------------------------------------
# Lengths below are in sites. A row holds an endcap at each end and taps on
# the checkerboard of tapcell: rows in R0 start at one distance, flipped rows
# at two, and the pitch is two distances in whole tap widths.

proc tap_pitch_sites {distance tap} {
    return [expr {$tap * int(floor(2.0 * $distance / $tap))}]
}

# Left edges of the endcaps and taps of one row, as tapcell places them
proc row_taps {length flipped distance tap} {
    set pitch [tap_pitch_sites $distance $tap]
    set right [expr {$length - $tap}]
    set taps [list 0]
    for {set x [expr {$flipped ? $pitch : $pitch / 2}]} {$x < $length} {incr x $pitch} {
        if {$x + $tap <= $right} {
            lappend taps $x
        } elseif {$x < $right && $right - $tap >= [lindex $taps end] + $tap} {
            lappend taps [expr {$right - $tap}]
        }
    }
    lappend taps $right
    return $taps
}

proc row_segments {taps tap} {
    set segments [list]
    foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
        if {$right - $left > $tap} {
            lappend segments [expr {$right - $left - $tap}]
        }
    }
    return $segments
}

# First fit of the cells, widest first, into the rows' segments
proc cells_fit {widths segments} {
    foreach width [lsort -integer -decreasing $widths] {
        set placed 0
        for {set i 0} {$i < [llength $segments]} {incr i} {
            set room [lindex $segments $i]
            if {$room >= $width} {
                lset segments $i [expr {$room - $width}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            return 0
        }
    }
    return 1
}

# Taps and endcaps of rows of the given length, or -1 where the rows'
# segments cannot hold every cell
proc rows_fit {widths rows length distance tap} {
    set segments [list]
    set taps 0
    for {set row 0} {$row < $rows} {incr row} {
        set places [row_taps $length [expr {$row % 2}] $distance $tap]
        incr taps [llength $places]
        lappend segments {*}[row_segments $places $tap]
    }
    return [expr {[cells_fit $widths $segments] ? $taps : -1}]
}

proc shortest_rows {widths rows distance tap} {
    set area 0
    foreach width $widths {
        incr area $width
    }
    set pitch  [tap_pitch_sites $distance $tap]
    set widest [tcl::mathfunc::max {*}$widths]
    if {$widest > $pitch - $tap} {
        error "a cell of $widest sites is wider than the $pitch-site tap pitch less one tap"
    }
    for {set length [expr {max(2 * $tap, $area / $rows)}]} {1} {incr length} {
        set taps [rows_fit $widths $rows $length $distance $tap]
        if {$taps >= 0} {
            return [dict create length $length taps $taps area $area]
        }
    }
}

# Highest utilisation of rows that hold every cell, with taps and endcaps
# counted as cells. A row that ends just past a tap can score higher than
# the shortest one, so lengths up to one tap pitch longer are tried too.
proc utilisation_bound {widths rows distance tap} {
    set shortest [shortest_rows $widths $rows $distance $tap]
    set area     [dict get $shortest area]
    set first    [dict get $shortest length]
    set best     [dict create utilisation 0]
    for {set length $first} {$length < $first + [tap_pitch_sites $distance $tap]} {incr length} {
        set taps [rows_fit $widths $rows $length $distance $tap]
        if {$taps < 0} {
            continue
        }
        set utilisation [expr {double($area + $taps * $tap) / ($rows * $length)}]
        if {$utilisation > [dict get $best utilisation]} {
            set best [dict create length $length taps $taps utilisation $utilisation]
        }
    }
    return $best
}
