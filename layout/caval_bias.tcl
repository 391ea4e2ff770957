# Caval bias layout

# devices by row, left to right: name, model, w, l, drain, gate, source and flags. A
# shared unit overlaps its neighbour's guard-ring bar, a dummy has every terminal on the
# rail, and the right device ends at the cell's vsw edge.
set rows {
    lower_n {
        {DN1 nfet_01v8 1 8 vss vss vss dummy}
        {MN2A nfet_01v8 1 8 gate diode degen share}
        {MN2B nfet_01v8 1 8 gate diode degen share}
        {MN1 nfet_01v8 1 8 diode diode vss share}
        {MN2C nfet_01v8 1 8 gate diode degen share}
        {MN2D nfet_01v8 1 8 gate diode degen share}
        {DN2 nfet_01v8 1 8 vss vss vss dummy share}
        {MN4 nfet_01v8 2 8 sense diode vss}
        {MN5 nfet_01v8 0.42 1 gate sense diode}
    }
    lower_p {
        {DP1 pfet_01v8_lvt 2 4 vdd vdd vdd dummy}
        {MP1 pfet_01v8_lvt 2 4 diode gate vdd share}
        {MP2 pfet_01v8_lvt 2 4 gate gate vdd share}
        {MP3 pfet_01v8_lvt 2 4 ibias gate vdd share}
        {DP2 pfet_01v8_lvt 2 4 vdd vdd vdd dummy share}
        {MP5 pfet_01v8 0.42 20 pullup vss vdd}
        {MP4 pfet_01v8 0.42 20 sense vss pullup}
    }
    upper_p {
        {MC3 pfet_01v8_lvt 1 2 cmirror cmirror vdd}
        {MC4 pfet_01v8_lvt 1 2 cmp cmirror vdd share}
        {MCP1 pfet_01v8 1 1 ok_n cmp vdd}
        {MCP2 pfet_01v8 2 0.15 ok ok_n vdd}
        {MPI1 pfet_01v8 1 1 sharp sense vdd}
        {MPI2 pfet_01v8 2 0.15 hold sharp vdd}
        {MPA0 pfet_01v8 2 0.15 hold refok vdd}
        {MPA1 pfet_01v8 2 0.15 set ok vdd}
        {MPA2 pfet_01v8 2 0.15 hold ready set}
        {MPI3 pfet_01v8 2 0.15 ready hold vdd}
        {MR2 pfet_01v8 0.42 20 refsense vss vdd}
        {MRP pfet_01v8 1 1 refok refsense vdd}
        {MPB pfet_01v8_hvt 1 1 vsw ready vdd right}
    }
    upper_n {
        {MC5 nfet_01v8 1 8 ctail diode vss}
        {MC6 nfet_01v8 0.5 8 cmp diode vss}
        {MC1 nfet_01v8 2 1 cmirror vsw ctail}
        {MC2 nfet_01v8 2 1 vdd vref ctail share}
        {MC7 nfet_01v8 0.42 1 cmp sense vss}
        {MCN1 nfet_01v8 1 1 ok_n cmp vss}
        {MCN2 nfet_01v8 1 0.15 ok ok_n vss}
        {MNI1 nfet_01v8 1 1 sharp sense vss}
        {MNI2 nfet_01v8 1 0.15 hold sharp chain}
        {MNA0 nfet_01v8 1 0.15 chain refok arm}
        {MNA1 nfet_01v8 1 0.15 arm ok vss}
        {MNA2 nfet_01v8 1 0.15 arm ready vss}
        {MNI3 nfet_01v8 1 0.15 ready hold vss}
        {MR1 nfet_01v8 1 4 refsense vref vss}
        {MRN nfet_01v8 1 1 refok refsense vss}
    }
}

# tracks of each channel, bottom up
set tracks(lower) {vss degen ibias gate diode pullup sense}
set tracks(upper) {cmirror vsw vref ok_n ok vdd sharp hold arm set ctail ready sense diode refok refsense cmp vss chain}

# nets that cross from the lower channel to the upper one on metal4
set risers {diode}

# port and probe labels on the tracks
set track_labels {ibias ready hold vsw vref diode gate ctail cmirror cmp ok refok sharp sense}

# degeneration resistor: segments of the kit's 0.69 um poly joined by metal1
set segments 10
set segment_length 24.0

# spacing, in um
set ring_gap 0.9
set track_width 0.4
set track_pitch 0.75
set stub_half 0.1
set via_clear 0.7
set gate_via_out 0.2
set channel_margin 0.3
set bus_gap 0.6
set bus_out 0.5
set bus_in 0.2
set strap_gap 1.2
set resistor_gap 1.5
set cap_gap 2.0
set cap_clear 1.6

# vias: half sizes of the contact and of its lower and upper metal, from the Magic
# technology file's cut, border and enclosure rules
array set via_half {
    via1 {0.13 0.13 0.13 0.16 0.13 0.16}
    via2 {0.14 0.14 0.14 0.185 0.2 0.2}
    via3 {0.16 0.16 0.2 0.2 0.2 0.2}
}
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}

# convert um to Magic's internal unit of 5 nm, and back
proc grid {x} {
    return [expr {int(round($x * 200.0))}]
}

proc micron {v} {
    return [expr {$v / 200.0}]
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

proc via {kind x y} {
    global via_half via_metals
    lassign $via_half($kind) cut_x cut_y low_x low_y high_x high_y
    lassign $via_metals($kind) low high
    rect $low [expr {$x - $low_x}] [expr {$y - $low_y}] [expr {$x + $low_x}] [expr {$y + $low_y}]
    rect $high [expr {$x - $high_x}] [expr {$y - $high_y}] [expr {$x + $high_x}] [expr {$y + $high_y}]
    rect $kind [expr {$x - $cut_x}] [expr {$y - $cut_y}] [expr {$x + $cut_x}] [expr {$y + $cut_y}]
}

# bounding box of a layer in a generated cell, in um, or {} where the cell has none
proc measure {cell layer} {
    load $cell
    box values -400000 -400000 400000 400000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "0 0 1 1"} {
        return {}
    }
    return [lmap v $found {micron $v}]
}

# start the cell; outputs go to the working folder
drc off
undo disable
snap internal
cellname create caval_bias
load caval_bias
box 0 0 0 0

# generate one cell for each kind of device and measure it
array set kinds {}
proc kind {model w l facing dummy} {
    global kinds
    set key "$model $w $l $facing $dummy"
    if {[info exists kinds($key)]} {
        return $kinds($key)
    }
    set channel_side [expr {$dummy ? -$facing : $facing}]
    set params [list w $w l $l nf 1 m 1 guard 1 \
        topc [expr {$channel_side > 0}] botc [expr {$channel_side < 0}] \
        viagb [expr {$facing > 0 ? 100 : 0}] viagt [expr {$facing < 0 ? 100 : 0}]]
    set first [magic::gencell_create sky130_fd_pr__$model sky130 $params]
    set cell [instance list celldef $first]
    select cell $first
    delete
    set type [expr {[string match nfet* $model] ? "n" : "p"}]
    set ring [measure $cell [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]]
    set contacts [measure $cell [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]]
    set gate [measure $cell polycont]
    load caval_bias
    if {$ring eq {} || $contacts eq {} || $gate eq {}} {
        error "measure: $model $w/$l drew no ring, diffusion contact or gate contact"
    }
    set kinds($key) [list $cell $type $ring $contacts $gate]
    return $kinds($key)
}

# place one row from x_start; the rail edge of every ring lies on rail_y, and a device
# marked right ends at x_end
proc place_row {row facing rail_y x_start {x_end 0}} {
    global rows ring_gap devices
    set x_next $x_start
    set placed {}
    foreach entry [dict get $rows $row] {
        lassign $entry name model w l drain gate source
        set dummy [expr {"dummy" in $entry}]
        lassign [kind $model $w $l $facing $dummy] cell type ring contacts gate_contact
        lassign $ring rx1 ry1 rx2 ry2
        if {"share" in $entry} {
            set x [expr {$x_share - $rx1}]
        } elseif {"right" in $entry} {
            set x [expr {$x_end - $rx2}]
            if {$x + $rx1 < $x_next} {
                error "placement: $name does not fit at the right end of $row"
            }
        } else {
            set x [expr {$x_next - $rx1}]
        }
        set y [expr {$rail_y - ($facing > 0 ? $ry1 : $ry2)}]
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        getcell $cell child 0 0
        identify $name
        set x_share [expr {$x + $rx2 - 0.17}]
        set x_next [expr {$x + $rx2 + $ring_gap}]
        set shift [list $x $y $x $y]
        lappend placed [dict create name $name type $type facing $facing dummy $dummy \
            drain $drain gate $gate source $source \
            ring [lmap a $ring b $shift {expr {$a + $b}}] \
            contacts [lmap a $contacts b $shift {expr {$a + $b}}] \
            gate_contact [lmap a $gate_contact b $shift {expr {$a + $b}}]]
    }
    dict set devices $row $placed
    return [expr {$x_next - $ring_gap}]
}

# reach of a row from its rail edge to its farthest via in the channel
proc row_depth {row facing} {
    global rows gate_via_out
    set depth 0
    foreach entry [dict get $rows $row] {
        lassign $entry name model w l
        lassign [lindex [kind $model $w $l $facing [expr {"dummy" in $entry}]] 2] x1 y1 x2 y2
        set depth [expr {max($depth, $y2 - $y1 + $gate_via_out + 0.16)}]
    }
    return $depth
}

# track centre of a net in a channel
proc track_y {channel net} {
    global tracks track_base track_pitch
    set index [lsearch -exact $tracks($channel) $net]
    if {$index < 0} {
        error "track: no $net track in the $channel channel"
    }
    return [expr {$track_base($channel) + $index * $track_pitch}]
}

# metal2 from a via to a net's track, with the via2 there; kept for the clash check
set stubs {}
array set track_points {}
proc stub {channel net x y} {
    global stub_half stubs track_points
    set y_track [track_y $channel $net]
    rect metal2 [expr {$x - $stub_half}] $y [expr {$x + $stub_half}] $y_track
    via via2 $x $y_track
    lappend track_points($channel,$net) $x
    lappend stubs [list $net [expr {$x - 0.14}] [expr {min($y, $y_track) - 0.2}] \
        [expr {$x + 0.14}] [expr {max($y, $y_track) + 0.2}]]
}

# wire one device: terminals on the row's rail strap to the bus on metal1, the rest
# drop to the channel on metal2
proc wire_device {device channel rail} {
    global via_clear gate_via_out
    dict with device {}
    lassign $ring rx1 ry1 rx2 ry2
    lassign $contacts cx1 cy1 cx2 cy2
    lassign $gate_contact gx1 gy1 gx2 gy2
    set centre [expr {0.5 * ($rx1 + $rx2)}]
    set middle [expr {0.5 * ($cy1 + $cy2)}]
    set rail_edge [expr {$facing > 0 ? $ry1 : $ry2}]
    set channel_edge [expr {$facing > 0 ? $ry2 : $ry1}]
    set left [expr {$cx1 + 0.085}]
    set right [expr {$cx2 - 0.085}]

    # dummy: drain, gate and source under one plate of metal1 on the rail
    if {$dummy} {
        set far [expr {$facing > 0 ? $cy2 + 0.012 : $cy1 - 0.012}]
        rect metal1 [expr {$left - 0.115}] $far [expr {$right + 0.115}] $rail_edge
        return
    }

    foreach net [list $drain $source] strip [list $left $right] side {-1 1} {
        if {$net eq $rail} {
            rect metal1 [expr {$strip - 0.115}] $middle [expr {$strip + 0.115}] $rail_edge
            continue
        }
        set x [expr {$centre + $side * max(abs($strip - $centre), $via_clear)}]
        rect metal1 [expr {min($strip - 0.115, $x - 0.13)}] [expr {$middle - 0.13}] \
            [expr {max($strip + 0.115, $x + 0.13)}] [expr {$middle + 0.13}]
        via via1 $x $middle
        stub $channel $net $x $middle
    }

    set x [expr {0.5 * ($gx1 + $gx2)}]
    set y [expr {$channel_edge + $facing * $gate_via_out}]
    rect metal1 [expr {$x - 0.15}] [expr {0.5 * ($gy1 + $gy2)}] [expr {$x + 0.15}] $y
    via via1 $x $y
    stub $channel $gate $x $y
}

# start the cell; outputs go to the working folder
drc off
undo disable
snap internal
cellname create caval_bias
load caval_bias
box 0 0 0 0

# draw the degeneration resistor as one cell of parallel segments from the kit's generator
puts "drawing the degeneration resistor"
set first [magic::gencell_create sky130_fd_pr__res_high_po_0p69 sky130 \
    [list w 0.69 l $segment_length nx $segments m 1 guard 0]]
set resistor_cell [instance list celldef $first]
select cell $first
delete
lassign [measure $resistor_cell ppolyres] px1 py1 px2 py2
lassign [measure $resistor_cell metal1] mx1 my1 mx2 my2
load caval_bias
set segment_pitch [expr {($px2 - $px1 - 0.69) / ($segments - 1)}]

# set the lower rail; its vss bus runs from -bus_out to over the rings' bar
set lower_rail 0.0
set bus_middle [expr {0.5 * ($bus_in - $bus_out)}]

# place the resistor with its bottom heads across the lower bus
set bottom_head_middle [expr {0.5 * ($my1 + $py1 - 0.025)}]
set resistor_x [expr {-$mx1}]
set resistor_y [expr {$bus_middle - $bottom_head_middle}]
box values [grid $resistor_x] [grid $resistor_y] [grid $resistor_x] [grid $resistor_y]
getcell $resistor_cell child 0 0
identify RB
set segment_x {}
for {set index 0} {$index < $segments} {incr index} {
    lappend segment_x [expr {$resistor_x + $px1 + 0.345 + $index * $segment_pitch}]
}
set head_top [list [expr {$resistor_y + $py2 + 0.025}] [expr {$resistor_y + $my2}]]
set head_bottom [list [expr {$resistor_y + $my1}] [expr {$resistor_y + $py1 - 0.025}]]
set resistor_right [expr {$resistor_x + $mx2}]
set resistor_top [expr {$resistor_y + $my2}]

# join the segments in series, top and bottom in turn
for {set index 0} {$index < $segments - 1} {incr index} {
    lassign [expr {$index % 2 == 0 ? $head_top : $head_bottom}] y1 y2
    rect metal1 [expr {[lindex $segment_x $index] - 0.295}] $y1 \
        [expr {[lindex $segment_x [expr {$index + 1}]] + 0.295}] $y2
}

# keep room left of the rows for the straps from the rail tracks to the buses
set strap_x {}
for {set index 0} {$index < 3} {incr index} {
    lappend strap_x [expr {$resistor_right + $resistor_gap + $index * $strap_gap}]
}
set x_rows [expr {[lindex $strap_x end] + $strap_gap}]

# place the lower band: NMOS row, channel, PMOS row
puts "placing the lower band"
set devices [dict create]
set lower_n_end [place_row lower_n 1 $lower_rail $x_rows]
set channel_start [expr {$lower_rail + [row_depth lower_n 1] + $channel_margin}]
set track_base(lower) [expr {$channel_start + 0.5 * $track_width}]
set channel_end [expr {[track_y lower [lindex $tracks(lower) end]] + 0.5 * $track_width + $channel_margin}]
set lower_p_rail [expr {$channel_end + [row_depth lower_p -1]}]
set lower_p_end [place_row lower_p -1 $lower_p_rail $x_rows]

# place the sense capacitor at the lower band's right end, top plate (sense) on metal4
puts "drawing the sense capacitor"
set first [magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [list w 10 l 10 nx 1 ny 1]]
set cap_cell [instance list celldef $first]
select cell $first
delete
lassign [measure $cap_cell metal3] bx1 by1 bx2 by2
lassign [measure $cap_cell mimcapcontact] tx1 ty1 tx2 ty2
lassign [measure $cap_cell via3] sx1 sy1 sx2 sy2
load caval_bias
set cap_x [expr {max($lower_n_end, $lower_p_end) + $cap_gap - $bx1}]
set cap_y [expr {0.5 * ($lower_rail + $lower_p_rail)}]
box values [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
getcell $cap_cell child 0 0
identify CU
set cap_left [expr {$cap_x + $bx1}]
set cap_right [expr {$cap_x + $bx2}]
set cap_top [expr {$cap_y + $by2}]
set plate_left [expr {$cap_x + $tx1}]
set plate_right [expr {$cap_x + $tx2}]
if {$cap_y + $by1 < $lower_rail + 0.3 || $cap_top > $lower_p_rail - 0.3} {
    error "capacitor: the lower band is too short for CU"
}

# set the right edge past the vss join; vsw leaves there
set join_x [expr {$cap_right + 0.8}]
set x_right [expr {$join_x + 0.6}]

# place the upper band: PMOS row, channel, NMOS row
puts "placing the upper band"
set upper_p_rail [expr {$lower_p_rail + $bus_gap}]
set channel_start [expr {$upper_p_rail + [row_depth upper_p 1] + $channel_margin}]
set track_base(upper) [expr {$channel_start + 0.5 * $track_width}]
set channel_end [expr {[track_y upper [lindex $tracks(upper) end]] + 0.5 * $track_width + $channel_margin}]
set upper_n_rail [expr {$channel_end + [row_depth upper_n -1]}]
set upper_p_end [place_row upper_p 1 $upper_p_rail $x_rows [expr {$join_x - 0.6}]]
set upper_n_end [place_row upper_n -1 $upper_n_rail $x_rows]
if {$upper_n_end > $join_x - 0.6} {
    error "placement: the upper NMOS row runs past the vss join"
}

# wire every device to its rail or its tracks
puts "wiring"
foreach {row channel rail} {lower_n lower vss lower_p lower vdd upper_p upper vdd upper_n upper vss} {
    foreach device [dict get $devices $row] {
        wire_device $device $channel $rail
    }
}

# paint the buses on metal1 over the rings' rail bars
set bus_left [expr {[lindex $strap_x 0] - 0.3}]
rect metal1 $bus_left [expr {$lower_rail - $bus_out}] $x_right [expr {$lower_rail + $bus_in}]
rect metal1 $bus_left [expr {$lower_p_rail - $bus_in}] $x_right [expr {$upper_p_rail + $bus_in}]
rect metal1 $bus_left [expr {$upper_n_rail - $bus_in}] $x_right [expr {$upper_n_rail + $bus_out}]
set vdd_middle [expr {0.5 * ($lower_p_rail + $upper_p_rail)}]
set top_middle [expr {$upper_n_rail + 0.5 * ($bus_out - $bus_in)}]

# cover both PMOS rows with one n-well
set well_bottom 1e9
set well_top -1e9
set well_right 0
foreach row {lower_p upper_p} {
    foreach device [dict get $devices $row] {
        lassign [dict get $device ring] x1 y1 x2 y2
        set well_bottom [expr {min($well_bottom, $y1)}]
        set well_top [expr {max($well_top, $y2)}]
        set well_right [expr {max($well_right, $x2)}]
    }
}
rect nwell [expr {$x_rows - 0.18}] [expr {$well_bottom - 0.18}] [expr {$well_right + 0.18}] [expr {$well_top + 0.18}]

# take the resistor's degen end up to its track and its vss end across to the lower bus
set degen_x [lindex $segment_x 0]
via via1 $degen_x $bus_middle
stub lower degen $degen_x $bus_middle
rect metal1 [expr {[lindex $segment_x end] - 0.295}] [expr {$lower_rail - $bus_out}] $bus_left [expr {$lower_rail + $bus_in}]

# strap the rail tracks to their buses
lassign $strap_x strap_lower strap_vdd strap_vss
via via1 $strap_lower $bus_middle
stub lower vss $strap_lower $bus_middle
via via1 $strap_vdd $vdd_middle
stub upper vdd $strap_vdd $vdd_middle
via via1 $strap_vss $top_middle
stub upper vss $strap_vss $top_middle

# join both vss buses at the right edge
via via1 $join_x $bus_middle
via via1 $join_x $top_middle
rect metal2 [expr {$join_x - 0.15}] $bus_middle [expr {$join_x + 0.15}] $top_middle
lappend stubs [list vss [expr {$join_x - 0.19}] [expr {$bus_middle - 0.2}] [expr {$join_x + 0.19}] [expr {$top_middle + 0.2}]]

# take the top plate across to the lower sense track and up to the upper one
set sense_lower [track_y lower sense]
set sense_upper [track_y upper sense]
set tap_x [expr {$cap_left - $cap_clear}]
lappend track_points(lower,sense) $tap_x
via via3 $tap_x $sense_lower
rect metal4 [expr {$tap_x - 0.2}] [expr {$sense_lower - 0.2}] [expr {$plate_left + 0.5}] [expr {$sense_lower + 0.2}]
set riser_x [expr {$plate_left + 1.0}]
lappend track_points(upper,sense) $riser_x
via via3 $riser_x $sense_upper
rect metal4 [expr {$riser_x - 0.2}] [expr {$cap_y}] [expr {$riser_x + 0.2}] $sense_upper

# Take the bottom plate to the vdd bus from the cell's own metal4 strip, because metal3
# within 1.34 um of the top plate breaks the MIM spacing rules.
set plate_x [expr {$cap_x + 0.5 * ($sx1 + $sx2)}]
rect metal4 [expr {$plate_x - 0.2}] [expr {$cap_y + $sy2 - 0.2}] [expr {$plate_x + 0.2}] [expr {$vdd_middle + 0.2}]
via via3 $plate_x $vdd_middle
via via2 $plate_x $vdd_middle
via via1 $plate_x $vdd_middle
rect metal3 [expr {$plate_x - 0.3}] [expr {$vdd_middle - 0.3}] [expr {$plate_x + 0.3}] [expr {$vdd_middle + 0.3}]
lappend stubs [list vdd [expr {$plate_x - 0.2}] [expr {$vdd_middle - 0.2}] [expr {$plate_x + 0.2}] [expr {$vdd_middle + 0.2}]]

# cross between the channels on metal4
foreach net $risers {
    set x [expr {max([tcl::mathfunc::min {*}$track_points(lower,$net)], \
        [tcl::mathfunc::min {*}$track_points(upper,$net)])}]
    lappend track_points(lower,$net) $x
    lappend track_points(upper,$net) $x
    via via3 $x [track_y lower $net]
    via via3 $x [track_y upper $net]
    rect metal4 [expr {$x - 0.2}] [track_y lower $net] [expr {$x + 0.2}] [track_y upper $net]
}

# run vsw out to the edge beside MPB
lappend track_points(upper,vsw) [expr {$x_right - 0.2}]

# paint the tracks on metal3, each from its first drop to its last, and label them
foreach channel {lower upper} {
    foreach net $tracks($channel) {
        if {![info exists track_points($channel,$net)]} {
            error "track: nothing drops to $net in the $channel channel"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$track_points($channel,$net)] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$track_points($channel,$net)] + 0.2, $x1 + 1.0)}]
        set y [track_y $channel $net]
        rect metal3 $x1 [expr {$y - 0.5 * $track_width}] $x2 [expr {$y + 0.5 * $track_width}]
        if {$net in $track_labels} {
            set label_x [expr {$net eq "vsw" ? $x2 - 0.15 : 0.5 * ($x1 + $x2)}]
            tag $net metal3 $label_x $y
        }
    }
}
tag vdd metal1 [expr {$bus_left + 0.2}] $vdd_middle
tag vss metal1 [expr {$bus_left + 0.2}] $bus_middle

# check that no two drops of different nets touch on metal2
set clashes 0
for {set a 0} {$a < [llength $stubs]} {incr a} {
    lassign [lindex $stubs $a] net_a ax1 ay1 ax2 ay2
    for {set b [expr {$a + 1}]} {$b < [llength $stubs]} {incr b} {
        lassign [lindex $stubs $b] net_b bx1 by1 bx2 by2
        if {$net_a ne $net_b && $ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
            puts "clash: $net_a and $net_b near x [format %.2f $ax1] y [format %.2f $ay1]"
            incr clashes
        }
    }
}
if {$clashes > 0} {
    error "wiring: $clashes metal2 clashes"
}

# write the layout
select top cell
set width [expr {$x_right}]
set height [expr {max($upper_n_rail + $bus_out, $resistor_top) - ($lower_rail - $bus_out)}]
puts [format "area caval_bias %.1f um x %.1f um" $width $height]
gds write caval_bias.gds
quit -noprompt
