# ---------------------------------------------------------------------------
# test_rows.tcl -- tap segments and the utilisation bound
# ---------------------------------------------------------------------------
# usage: tclsh test_rows.tcl ROOT
source [file join [lindex $argv 0] block rows.tcl]

set failures 0
proc expect {label condition} {
    puts [format "%-6s%s" [expr {$condition ? "ok" : "FAIL"}] $label]
    if {!$condition} {
        incr ::failures
    }
}

# Template figures in sites: tapcell distance 42, ixw_tap 4 wide
set distance 42
set tap 4

# Taps of the checkerboard
# A pitch that would run into the endcap leaves a tap against it instead
expect "an R0 row starts its taps one distance in" [expr {[row_taps 300 0 $distance $tap] eq {0 42 126 210 292 296}}]
expect "a flipped row starts its taps two distances in" [expr {[row_taps 300 1 $distance $tap] eq {0 84 168 252 296}}]
expect "segments lie between the taps" [expr {[row_segments {0 42 126 210 296} $tap] eq {38 80 80 82}}]

# A cell as wide as a segment fits, one site wider does not
expect "80 sites fit a segment of 80" [cells_fit {80} {80}]
expect "81 sites do not fit a segment of 80" [expr {![cells_fit {81} {80}]}]
expect "a cell wider than the pitch less a tap is refused" [catch {shortest_rows {81} 1 $distance $tap}]

# Widest first, whatever the order of the cells
expect "narrow cell listed first" [cells_fit {10 70} {70 10}]
expect "wide cell listed first" [cells_fit {70 10} {70 10}]

# The test block by hand ("ixw row template", section 7): 64 ixw_dff_fb of 74
# sites, 64 ixw_dff_dice of 56, two ties of 4 and 33 ixw_clkdrv_x4 of 12 in 8
# rows give 1,366 sites a row and (8,724 + 4 x 144) / (8 x 1,366) = 85.10 %.
set widths [concat [lrepeat 64 74] [lrepeat 64 56] {4 4} [lrepeat 33 12]]
set shortest [shortest_rows $widths 8 $distance $tap]
expect "shortest rows of the block: 1366 sites" [expr {[dict get $shortest length] == 1366}]
expect "shortest rows of the block: 144 taps and endcaps" [expr {[dict get $shortest taps] == 144}]
set bound [utilisation_bound $widths 8 $distance $tap]
expect "bound of the block: 85.10 %" [expr {abs([dict get $bound utilisation] - 9300.0 / 10928) < 1e-12}]

puts "$failures failed"
exit [expr {$failures ? 1 : 0}]
