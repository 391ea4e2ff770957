# Caval post-filter layout

# Rf segments, in um: four straight bars side by side, centred on y = 0
set segment_width 1.41
set segment_length 834
set segment_count 4
set segment_pitch 1.89
set segment_half 0.705

# head metal1 of the kit's segment, from its centre
set head_in 416.945
set head_out 419.05
set head_half 0.655
set poly_end 419.08

# guard ring and the vss strip on its right side, down to metal3
set ring_gap 0.7
set ring_band 0.5
set strip_width 2.0
set strip_via_gap 0.2

# Cf units; the pitches are the kit generator's own array pitches
set unit_size 30
set unit_columns 4
set unit_rows 27
set unit_pitch_x 33.06
set unit_pitch_y 31.6
set array_gap 1.0

# unit geometry from its origin: bottom plate metal3, top plate metal4, bottom plate's metal4 strip
set plate_left 15.93
set plate_half_y 15.2
set top_left -15.535
set top_right 14.075
set top_half 14.805
set strip_end 15.14

# out bus on metal4 above the array, in and out risers on metal2
set bus_gap 1.06
set bus_height 4.0
set riser_cut_inset 0.3

# convert um to Magic's internal unit of 5 nm
proc grid {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

# place copies of one generated cell at the given centres
proc place {cell prefix centres} {
    set index 0
    foreach centre $centres {
        lassign $centre x y
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        getcell $cell child 0 0
        identify ${prefix}_$index
        incr index
    }
}

# start the cell; outputs go to the working folder
drc off
undo disable
snap internal
cellname create caval_filter
load caval_filter
box 0 0 0 0

# draw one Rf segment and one Cf unit with the kit's generators
set first [magic::gencell_create sky130_fd_pr__res_high_po_1p41 sky130 \
    [list w $segment_width l $segment_length nx 1 m 1 guard 0]]
set segment_cell [instance list celldef $first]
select cell $first
delete
set first [magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 \
    [list w $unit_size l $unit_size nx 1 ny 1]]
set unit_cell [instance list celldef $first]
select cell $first
delete
select clear

# place the segments
set centres {}
for {set segment 0} {$segment < $segment_count} {incr segment} {
    lappend centres [list [expr {$segment * $segment_pitch}] 0]
}
place $segment_cell rf $centres
puts "caval_filter: $segment_count segments of $segment_width um x $segment_length um"

# Join the heads at alternate ends, so the chain runs up segment 0, down 1, up 2 and
# down 3, and in and out both leave at the top.
for {set segment 0} {$segment < $segment_count - 1} {incr segment} {
    set side [expr {$segment % 2 == 0 ? -1 : 1}]
    set x [expr {$segment * $segment_pitch}]
    rect metal1 [expr {$x - $head_half}] [expr {$side * $head_in}] \
        [expr {$x + $segment_pitch + $head_half}] [expr {$side * $head_out}]
}

# guard ring on vss around the segments, which holds their bodies
set last_x [expr {($segment_count - 1) * $segment_pitch}]
set left [expr {-$segment_half - $ring_gap}]
set right [expr {$last_x + $segment_half + $ring_gap}]
set bottom [expr {-$poly_end - $ring_gap}]
set top [expr {$poly_end + $ring_gap}]
foreach layer {psubdiffcont viali metal1} {
    rect $layer [expr {$left - $ring_band}] [expr {$bottom - $ring_band}] $left [expr {$top + $ring_band}]
    rect $layer $right [expr {$bottom - $ring_band}] [expr {$right + $ring_band}] [expr {$top + $ring_band}]
    rect $layer $left [expr {$bottom - $ring_band}] $right $bottom
    rect $layer $left $top $right [expr {$top + $ring_band}]
}
tag vss metal1 [expr {$left - 0.5 * $ring_band}] 0

# widen the ring's right side into a strip and stack it up to metal3
set strip_left [expr {$right + $ring_band}]
set strip_right [expr {$strip_left + $strip_width}]
rect metal1 $strip_left [expr {$bottom - $ring_band}] $strip_right [expr {$top + $ring_band}]
set via_left [expr {$strip_left + $strip_via_gap}]
set via_right [expr {$strip_right - $strip_via_gap}]
foreach layer {via1 via2} {
    rect $layer $via_left $bottom $via_right $top
}

# place the Cf units, column by column
set array_x [expr {$strip_right + $array_gap + $plate_left}]
set centre_row [expr {($unit_rows - 1) / 2.0}]
set centres {}
for {set column 0} {$column < $unit_columns} {incr column} {
    for {set row 0} {$row < $unit_rows} {incr row} {
        lappend centres [list [expr {$array_x + $column * $unit_pitch_x}] \
            [expr {($row - $centre_row) * $unit_pitch_y}]]
    }
}
place $unit_cell cf $centres
set array_right [expr {$array_x + ($unit_columns - 1) * $unit_pitch_x + $plate_left}]
set array_top [expr {$centre_row * $unit_pitch_y + $plate_half_y}]
puts "caval_filter: [llength $centres] units of $unit_size um x $unit_size um in $unit_columns columns of $unit_rows"

# join every bottom plate into one metal3 sheet that reaches the vss strip
rect metal3 $via_left [expr {-$array_top}] $array_right $array_top

# Strap each column's top plates with one metal4 sheet up to the out bus. The sheet
# stays clear of the bottom plates' metal4 strips on both sides.
set bus_bottom [expr {$centre_row * $unit_pitch_y + $strip_end + $bus_gap}]
set bus_top [expr {$bus_bottom + $bus_height}]
for {set column 0} {$column < $unit_columns} {incr column} {
    set x [expr {$array_x + $column * $unit_pitch_x}]
    rect metal4 [expr {$x + $top_left}] [expr {-$centre_row * $unit_pitch_y - $top_half}] \
        [expr {$x + $top_right}] $bus_bottom
}

# out: from the last segment's top head on metal2 up to the bus, then across the array
set out_x $last_x
rect via1 [expr {$out_x - $head_half}] $head_in [expr {$out_x + $head_half}] $head_out
rect metal2 [expr {$out_x - $head_half}] $head_in [expr {$out_x + $head_half}] $bus_top
foreach layer {via2 via3} {
    rect $layer [expr {$out_x - $head_half}] [expr {$bus_bottom + $riser_cut_inset}] \
        [expr {$out_x + $head_half}] [expr {$bus_top - $riser_cut_inset}]
}
rect metal4 [expr {$out_x - $head_half}] $bus_bottom \
    [expr {$array_x + ($unit_columns - 1) * $unit_pitch_x + $top_right}] $bus_top
tag out metal4 [expr {$array_right - 0.5 * $plate_left}] [expr {0.5 * ($bus_bottom + $bus_top)}]

# in: from the first segment's top head on metal2 to the cell's top edge
rect via1 [expr {-$head_half}] $head_in $head_half $head_out
rect metal2 [expr {-$head_half}] $head_in $head_half $bus_top
tag in metal2 0 [expr {$bus_top - 0.5}]

# write the layout
select top cell
set size [box size]
puts [format "area caval_filter %.1f um x %.1f um" [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
gds write caval_filter.gds
quit -noprompt
