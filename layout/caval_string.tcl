# Caval string layout

# Chain placement: unit index to array row and column. Pass p of 32 units runs up
# column p/2 when p is even and down column 31 - p/2 when p is odd, so the columns
# are visited in the order 0, 31, 1, 30, ... 15, 16.
proc placement {unit} {
    set pass [expr {$unit / 32}]
    set step [expr {$unit % 32}]
    if {$pass % 2 == 0} {
        return [list $step [expr {$pass / 2}]]
    }
    return [list [expr {31 - $step}] [expr {31 - $pass / 2}]]
}

# Unit and array, in um. The pitches keep the generator's spacing between units,
# 0.48 um side to side and 0.52 um head to head.
set unit_width 5.73
set unit_length 3.1
set pitch_x 6.21
set pitch_y 7.78
set half_x 2.865
set half_y 3.63

# head metal1 of the kit's unit, from its centre
set head_in 1.525
set head_out 3.57
set metal_half 2.845

# via stack on a chain end and riser to its track
set stack_half 2.4
set stack_in 1.7
set stack_out 3.4
set riser_half 2.5
set pad_height 2.0

# jump tracks on metal3, risers on metal4; every jump is solved to the same squares
set jump_squares 42.0
set channel_start 4.0
set track_gap 0.5
set track_min 0.5

# guard ring
set ring_gap 0.7
set ring_band 0.5
set ring_metal 1.2

# via cut rules of the Magic technology file (border, size, spacing)
array set cut_rule {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}}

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

proc cuts {layer width height} {
    global cut_rule
    lassign $cut_rule($layer) border size spacing
    set across [expr {int(floor(($width - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    set along [expr {int(floor(($height - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    return [expr {$across * $along}]
}

proc snap_width {w} {
    return [expr {round($w * 100.0) / 100.0}]
}

# start the cell; outputs go to the working folder
drc off
undo disable
snap internal
cellname create caval_string
load caval_string
box 0 0 0 0

# draw one unit with the kit's generator, then place it in every site
set first [magic::gencell_create sky130_fd_pr__res_high_po_5p73 sky130 \
    [list w $unit_width l $unit_length nx 1 m 1 guard 0]]
set unit_cell [instance list celldef $first]
select cell $first
delete
for {set row -1} {$row <= 32} {incr row} {
    for {set column -1} {$column <= 32} {incr column} {
        set x [grid [expr {$column * $pitch_x}]]
        set y [grid [expr {$row * $pitch_y}]]
        box values $x $y $x $y
        getcell $unit_cell child 0 0
        identify unit_${row}_${column}
    }
}
select clear

# write the placement for the model
set placement_file [open caval_string.placement w]
puts $placement_file "# unit row column"
for {set unit 0} {$unit < 1024} {incr unit} {
    lassign [placement $unit] row column
    puts $placement_file "$unit $row $column"
}
close $placement_file

# strap the heads of neighbouring units in each column and name the inner taps
for {set unit 0} {$unit < 1024} {incr unit} {
    if {$unit % 32 == 0} {
        continue
    }
    lassign [placement [expr {$unit - 1}]] row_a column
    lassign [placement $unit] row_b
    set low [expr {min($row_a, $row_b)}]
    set x [expr {$column * $pitch_x}]
    rect metal1 [expr {$x - $metal_half}] [expr {$low * $pitch_y + $head_in}] \
        [expr {$x + $metal_half}] [expr {($low + 1) * $pitch_y - $head_in}]
    tag tap_${unit}_ metal1 $x [expr {($low + 0.5) * $pitch_y}]
}

# chain ends: pass p enters its column at tap 32p and leaves at tap 32p + 32
proc chain_end {pass which} {
    global pitch_y
    lassign [placement [expr {32 * $pass + ($which eq "exit" ? 31 : 0)}]] row column
    set up [expr {$pass % 2 == 0}]
    set top [expr {($which eq "exit") == $up}]
    set side [expr {$top ? 1 : -1}]
    return [list $column [expr {$row * $pitch_y}] $side]
}

proc head_pad {column centre side} {
    global pitch_x head_in head_out metal_half
    set x [expr {$column * $pitch_x}]
    rect metal1 [expr {$x - $metal_half}] [expr {$centre + $side * $head_in}] \
        [expr {$x + $metal_half}] [expr {$centre + $side * $head_out}]
}

# name the string's ends
lassign [chain_end 0 entry] column centre side
head_pad $column $centre $side
tag tap_0_ metal1 [expr {$column * $pitch_x - 2.7}] [expr {$centre + $side * 2.55}]
lassign [chain_end 31 exit] column centre side
head_pad $column $centre $side
tag tap_1024_ metal1 [expr {$column * $pitch_x - 2.7}] [expr {$centre + $side * 2.55}]

# stack vias from a chain end up to metal4
proc stack {column centre side} {
    global pitch_x stack_half stack_in stack_out riser_half
    head_pad $column $centre $side
    set x [expr {$column * $pitch_x}]
    set y1 [expr {$centre + $side * $stack_in}]
    set y2 [expr {$centre + $side * $stack_out}]
    rect metal2 [expr {$x - $riser_half}] [expr {$y1 - $side * 0.1}] [expr {$x + $riser_half}] [expr {$y2 + $side * 0.1}]
    rect metal3 [expr {$x - $riser_half}] [expr {$y1 - $side * 0.1}] [expr {$x + $riser_half}] [expr {$y2 + $side * 0.1}]
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - $stack_half}] $y1 [expr {$x + $stack_half}] $y2
    }
}

# jumps, longest nearest the array on each side so that the short jumps get the long risers
set report [open caval_string.jumps w]
puts $report "# jump tap side from_column to_column pitches track_width_um neck_width_um squares_each_riser squares_track total_squares via1 via2 via3"
puts "jump report: pass, tap, side, columns, pitches, track and neck um, squares of each riser, of the track and in all, via1, via2 and via3 cuts"
set totals {}
foreach side {1 -1} {
    set edge [expr {$side > 0 ? 31 * $pitch_y + $channel_start : -$channel_start}]
    set stack_centre [expr {$side > 0 ? 31 * $pitch_y + 0.5 * ($stack_in + $stack_out) : -0.5 * ($stack_in + $stack_out)}]
    for {set pass [expr {$side > 0 ? 0 : 1}]} {$pass < 31} {incr pass 2} {
        lassign [chain_end $pass exit] from_column centre
        lassign [chain_end [expr {$pass + 1}] entry] to_column
        set span [expr {abs($to_column - $from_column) * $pitch_x}]
        set inner [expr {abs($edge - $stack_centre)}]

        # solve the track width for the target squares with full-width risers
        set pad_extent [expr {$pad_height + 0.2}]
        set free [expr {$jump_squares - $inner / $riser_half}]
        set discriminant [expr {$free * $free - 2.0 * $span / $riser_half}]
        set width 0.0
        if {$discriminant >= 0} {
            set width [expr {($free - sqrt($discriminant)) * $riser_half}]
        }
        if {$width < $pad_extent} {
            set riser [expr {$inner + 0.5 * $pad_extent}]
            set rest [expr {$jump_squares - $riser / $riser_half - 2 * $riser_half / $pad_extent}]
            set width [expr {$rest > 0 ? ($span - 2 * $riser_half) / $rest : 0.0}]
        }
        set width [snap_width [expr {max($width, $track_min)}]]
        set extent [expr {max($width, $pad_extent)}]
        set track_y [expr {$edge + $side * 0.5 * $extent}]
        set riser_length [expr {abs($track_y - $stack_centre)}]

        # Squares of a track run between its pads, which are as wide as the riser, so a
        # short track holds few. The risers of such a jump are necked between the via
        # stack and the pad to make up the rest, which keeps every via array the same.
        set track_squares [expr {($span - 2 * $riser_half) / $width + 2 * $riser_half / $extent}]
        set riser_squares [expr {$riser_length / (2 * $riser_half)}]
        set neck_start [expr {$centre + $side * ($stack_out + 0.1)}]
        set neck_length [expr {abs($edge - $neck_start)}]
        set neck_width [expr {2 * $riser_half}]
        set missing [expr {$jump_squares - 2 * $riser_squares - $track_squares}]
        if {$missing > 0.05} {
            set neck_width [snap_width [expr {$neck_length / (0.5 * $missing + $neck_length / (2 * $riser_half))}]]
            set riser_squares [expr {($riser_length - $neck_length) / (2 * $riser_half) + $neck_length / $neck_width}]
        }
        if {$width < $track_min || $neck_width < $track_min} {
            error "jump $pass: track $width um or neck $neck_width um is below $track_min um"
        }

        # draw risers, pads and track
        foreach column [list $from_column $to_column] entry_centre [list $centre [lindex [chain_end [expr {$pass + 1}] entry] 1]] {
            stack $column $entry_centre $side
            set x [expr {$column * $pitch_x}]
            rect metal4 [expr {$x - $riser_half}] [expr {$entry_centre + $side * ($stack_in - 0.1)}] \
                [expr {$x + $riser_half}] $neck_start
            rect metal4 [expr {$x - 0.5 * $neck_width}] $neck_start [expr {$x + 0.5 * $neck_width}] $edge
            rect metal4 [expr {$x - $riser_half}] $edge [expr {$x + $riser_half}] [expr {$edge + $side * $extent}]
            rect metal3 [expr {$x - $riser_half}] [expr {$track_y - 0.5 * $extent}] \
                [expr {$x + $riser_half}] [expr {$track_y + 0.5 * $extent}]
            rect via3 [expr {$x - $stack_half}] [expr {$track_y - 0.5 * $pad_height}] \
                [expr {$x + $stack_half}] [expr {$track_y + 0.5 * $pad_height}]
        }
        set x1 [expr {min($from_column, $to_column) * $pitch_x}]
        set x2 [expr {max($from_column, $to_column) * $pitch_x}]
        rect metal3 $x1 [expr {$track_y - 0.5 * $width}] $x2 [expr {$track_y + 0.5 * $width}]

        # name the tap where the chain enters the next column
        lassign [chain_end [expr {$pass + 1}] entry] column entry_centre
        set tap [expr {32 * ($pass + 1)}]
        tag tap_${tap}_ metal1 [expr {$column * $pitch_x - 2.7}] [expr {$entry_centre + $side * 2.55}]

        # report squares and cuts
        set total [expr {2 * $riser_squares + $track_squares}]
        lappend totals $total
        set via1 [expr {2 * [cuts via1 [expr {2 * $stack_half}] [expr {$stack_out - $stack_in}]]}]
        set via2 [expr {2 * [cuts via2 [expr {2 * $stack_half}] [expr {$stack_out - $stack_in}]]}]
        set via3 [expr {2 * ([cuts via3 [expr {2 * $stack_half}] [expr {$stack_out - $stack_in}]] \
            + [cuts via3 [expr {2 * $stack_half}] $pad_height])}]
        set line [format "%2d %4d %-6s %2d %2d %2d %6.2f %6.2f %6.3f %7.3f %7.3f %3d %3d %3d" \
            $pass $tap [expr {$side > 0 ? "top" : "bottom"}] $from_column $to_column \
            [expr {abs($to_column - $from_column)}] $width $neck_width $riser_squares $track_squares $total \
            $via1 $via2 $via3]
        puts $report $line
        puts "jump $line"

        set edge [expr {$edge + $side * ($extent + $track_gap)}]
    }
}
close $report
puts [format "jump report: %d jumps, total squares %.3f to %.3f" [llength $totals] \
    [tcl::mathfunc::min {*}$totals] [tcl::mathfunc::max {*}$totals]]

# guard ring on vss around the array, joined to the dummies' heads
set left [expr {-$pitch_x - $half_x - $ring_gap}]
set right [expr {32 * $pitch_x + $half_x + $ring_gap}]
set bottom [expr {-$pitch_y - $half_y - $ring_gap}]
set top [expr {32 * $pitch_y + $half_y + $ring_gap}]
foreach layer {psubdiffcont viali} {
    rect $layer [expr {$left - $ring_band}] [expr {$bottom - $ring_band}] $left [expr {$top + $ring_band}]
    rect $layer $right [expr {$bottom - $ring_band}] [expr {$right + $ring_band}] [expr {$top + $ring_band}]
    rect $layer $left [expr {$bottom - $ring_band}] $right $bottom
    rect $layer $left $top $right [expr {$top + $ring_band}]
}

# cover every dummy with metal1 to vss, so its ends and body sit on the ring
set outer [expr {$ring_metal - $ring_gap}]
rect metal1 [expr {$left - $outer}] [expr {$bottom - $outer}] [expr {-$pitch_x + $metal_half}] [expr {$top + $outer}]
rect metal1 [expr {32 * $pitch_x - $metal_half}] [expr {$bottom - $outer}] [expr {$right + $outer}] [expr {$top + $outer}]
rect metal1 [expr {$left - $outer}] [expr {$bottom - $outer}] [expr {$right + $outer}] [expr {-$pitch_y + $head_out}]
rect metal1 [expr {$left - $outer}] [expr {32 * $pitch_y - $head_out}] [expr {$right + $outer}] [expr {$top + $outer}]
tag vss metal1 [expr {$left - 0.25}] [expr {0.5 * ($bottom + $top)}]

# write the layout
select top cell
puts "caval_string: [llength [cellname list children caval_string]] cell kinds, box [box size] internal units"
gds write caval_string.gds
quit -noprompt
