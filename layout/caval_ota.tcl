# Caval buffer layout

# Pair placement: finger index to device and gate centre in um. Fingers 0 to 7 are M1's and
# 8 to 15 are M2's. Each group of four slots holds A B B A, so the row reads ABBA ABBA ABBA ABBA
# between two dummies (slots 0 and 17) and both halves share one centroid.
proc pair_finger {finger} {
    global pair_x pair_y pair_pitch
    set half [expr {$finger / 8}]
    set index [expr {$finger % 8}]
    set group [expr {4 * ($index / 2)}]
    if {$half == 0} {
        set slot [expr {$group + ($index % 2 ? 4 : 1)}]
    } else {
        set slot [expr {$group + 2 + $index % 2}]
    }
    set x [expr {$pair_x + ($slot - 8.5) * $pair_pitch}]
    return [list [lindex {M1 M2} $half] $slot $x $pair_y]
}

# Devices: drain, source and gate of each, as in the schematic
array set device {
    M0 {ibias vss ibias}
    M1 {first tail inp}
    M2 {mirror tail inn}
    M3 {mirror vdd mirror}
    M4 {first vdd mirror}
    M5 {tail vss nbias}
    M6 {out vdd first}
    M7 {out vss nbias}
    MH1 {nbias vss hold}
    MH2 {out vss hold}
    MH3 {first vdd ready}
}

# Spine of metal3 trunks, left to right, and the lane where the blocks start
set trunks {out inn inp hold ready ibias nbias vss first vdd mirror tail}
set trunk_width 0.8
set trunk_pitch 1.6
set blocks_x 20.0
set row_gap 2.0

# metal2 bus width inside a row, and the margin from a row's outer strip to its ring's metal1
set bus_width 0.6
set ring_in 0.545
set ring_metal 0.14

# resistors and capacitors
set rf_segments 112
set rf_length 25.0
set rf_pitch 0.83
set rz_length 40.0
set cap_size 45.0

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

# Via between metal1 and metal2 on a box; each metal overlaps it by 0.03 um more along the
# axis given (x or y), which meets the directional enclosure of both metals.
proc via1 {x1 y1 x2 y2 axis} {
    set dx [expr {$axis eq "x" ? 0.03 : 0.0}]
    set dy [expr {$axis eq "y" ? 0.03 : 0.0}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# via2 of 0.3 um square at a point, metal2 longer along x, metal3 all round
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# via3 of 0.4 um square at a point
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc trunk_x {net} {
    global trunks trunk_pitch trunk_width
    set index [lsearch -exact $trunks $net]
    if {$index < 0} {
        error "no trunk for net $net"
    }
    return [expr {0.5 * $trunk_width + $index * $trunk_pitch}]
}

# Every connection to a trunk is kept, so the trunks can be drawn last at their full reach.
array set reach {}
proc reach {net y} {
    global reach
    if {[info exists reach($net)]} {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set reach($net) [list $y $y]
    }
}

# metal2 line from a trunk to x_end, height from y1 to y2, with its via2 on the trunk
proc line {net y1 y2 x_end} {
    set x [trunk_x $net]
    set y [expr {0.5 * ($y1 + $y2)}]
    rect metal2 [expr {$x - 0.2}] $y1 $x_end $y2
    via2 $x $y
    reach $net $y
}

# metal4 strap from a trunk to x_end at y, with its via3 on the trunk
proc strap {net y x_end} {
    set x [trunk_x $net]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.5}] $x_end [expr {$y + 0.5}]
    via3 $x $y
    reach $net $y
}

# Draw a kit device at a centre; the generator's cell has its origin at the device centre.
proc place {name kind parameters x y {orientation 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    set made [magic::gencell_create $kind sky130 $parameters]
    set cell [instance list celldef $made]
    select cell $made
    delete
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orientation child 0 0
    identify $name
    select clear
}

# Terminal nets of a finger row (source/drain strips 0..n) from its fingers. The first real finger
# takes either orientation, the rest follow from the shared strips, and a dummy takes the net of
# the strip beside it on both sides.
proc terminals {fingers} {
    global device
    set first [lsearch -not -exact $fingers D]
    lassign $device([lindex $fingers $first]) drain source
    foreach start [list $source $drain] {
        set nets [lrepeat [expr {[llength $fingers] + 1}] {}]
        lset nets $first $start
        set good 1
        for {set i $first} {$i < [llength $fingers] && $good} {incr i} {
            set here [lindex $nets $i]
            set name [lindex $fingers $i]
            if {$name eq "D"} {
                lset nets [expr {$i + 1}] $here
                continue
            }
            lassign $device($name) drain source
            if {$here eq $drain} {
                lset nets [expr {$i + 1}] $source
            } elseif {$here eq $source} {
                lset nets [expr {$i + 1}] $drain
            } else {
                set good 0
            }
        }
        for {set i [expr {$first - 1}]} {$i >= 0} {incr i -1} {
            lset nets $i [lindex $nets [expr {$i + 1}]]
        }
        if {$good} {
            return $nets
        }
    }
    error "fingers $fingers cannot share one diffusion"
}

# A row of fingers from one generator call, w and l in um, one or two rows of fingers (m).
# fingers: one list of device names (D for a dummy) for each row, bottom row first
# buses: net and offset from its row's centre, for each row
# gate_lines: nets of the bottom row's lower pads and of the top row's upper pads
# gate_step: from a diffusion edge to its gate pad (0.16 um NMOS, 0.205 um PMOS)
proc finger_row {name kind w l fingers buses gate_lines ring_net gate_step y_bottom} {
    global blocks_x ring_in ring_metal bus_width row_gap device
    set pitch [expr {$l + 0.29}]
    set count [llength [lindex $fingers 0]]
    set rows [llength $fingers]
    set half_row [expr {0.5 * $w + 0.545}]
    set outer [expr {0.5 * $w + $gate_step + 0.23 + 0.37 + $ring_metal + 0.45}]
    if {$rows == 2} {
        set outer [expr {$outer + $half_row}]
    }
    set x [expr {$blocks_x + 0.5 * $count * $pitch + $ring_in + $ring_metal + 0.4}]
    set y [expr {$y_bottom + $outer}]
    place $name $kind [list w $w l $l nf $count m $rows guard 1 \
        viagl 100 viagr 100] $x $y

    set ring_x [expr {$x - 0.5 * $count * $pitch - $ring_in - 0.5 * $ring_metal}]
    set ring_done 0
    for {set row 0} {$row < $rows} {incr row} {
        set centre [expr {$rows == 1 ? $y : $y + ($row == 0 ? -$half_row : $half_row)}]
        set row_fingers [lindex $fingers $row]
        set nets [terminals $row_fingers]
        foreach {net offset} [lindex $buses $row] {
            set bus_y [expr {$centre + $offset}]
            set y1 [expr {$bus_y - 0.5 * $bus_width}]
            set y2 [expr {$bus_y + 0.5 * $bus_width}]
            set x_end [expr {$ring_x + 0.16}]
            for {set strip 0} {$strip <= $count} {incr strip} {
                if {[lindex $nets $strip] ne $net} {
                    continue
                }
                set strip_x [expr {$x + ($strip - 0.5 * $count) * $pitch}]
                via1 [expr {$strip_x - 0.13}] [expr {$y1 + 0.03}] [expr {$strip_x + 0.13}] [expr {$y2 - 0.03}] y
                set x_end [expr {$strip_x + 0.16}]
            }
            if {$net eq $ring_net} {
                via1 [expr {$ring_x - 0.13}] [expr {$y1 + 0.03}] [expr {$ring_x + 0.13}] [expr {$y2 - 0.03}] y
                set ring_done 1
            }
            line $net $y1 $y2 $x_end
        }

        # Gates: outer pads to their line. A dummy's gate is tied to its outer strip, so that all
        # its terminals share one net and LVS drops it.
        if {$rows == 1} {
            set sides {-1 1}
        } else {
            set sides [expr {$row == 0 ? -1 : 1}]
        }
        foreach direction $sides {
            set net [lindex $gate_lines [expr {$direction > 0}]]
            set pad_in [expr {$centre + $direction * (0.5 * $w + $gate_step)}]
            set pad_via [expr {$pad_in + $direction * 0.26}]
            set x_end {}
            for {set finger 0} {$finger < $count} {incr finger} {
                set gate_x [expr {$x + ($finger + 0.5 - 0.5 * $count) * $pitch}]
                set name [lindex $row_fingers $finger]
                if {$name eq "D"} {
                    if {$direction == [lindex $sides end]} {
                        set outside [expr {$finger == 0 ? -1 : 1}]
                        set strip_x [expr {$gate_x + $outside * 0.5 * $pitch}]
                        rect metal1 [expr {$strip_x + $outside * 0.115}] [expr {$pad_in - $direction * 0.3}] \
                            $gate_x [expr {$pad_in + $direction * 0.23}]
                    }
                } elseif {[lindex $device($name) 2] eq $net} {
                    via1 [expr {$gate_x - 0.13}] $pad_in [expr {$gate_x + 0.13}] $pad_via x
                    set x_end [expr {$gate_x + 0.16}]
                }
            }
            if {$x_end ne {}} {
                line $net $pad_in $pad_via $x_end
            }
        }
    }
    if {!$ring_done} {
        error "$name: no bus of $ring_net crosses the ring"
    }
    return [list $x $y [expr {$y + $outer}]]
}

# A single small transistor: drain strip (left) and gate to lines, source strip to the ring
proc switch_device {name kind w l gate_step y_bottom} {
    global blocks_x ring_in ring_metal device
    lassign $device($name) drain source gate
    set pitch [expr {$l + 0.29}]
    set outer [expr {0.5 * $w + $gate_step + 0.23 + 0.37 + $ring_metal + 0.45}]
    set x [expr {$blocks_x + 0.5 * $pitch + $ring_in + $ring_metal + 0.4}]
    set y [expr {$y_bottom + $outer}]
    place $name $kind [list w $w l $l nf 1 m 1 guard 1 viagl 100 viagr 100] $x $y

    set drain_x [expr {$x - 0.5 * $pitch}]
    set source_x [expr {$x + 0.5 * $pitch}]
    set ring_left [expr {$x - 0.5 * $pitch - $ring_in - 0.5 * $ring_metal}]
    set ring_right [expr {$x + 0.5 * $pitch + $ring_in + $ring_metal}]

    # drain
    via1 [expr {$drain_x - 0.13}] [expr {$y - 0.13}] [expr {$drain_x + 0.13}] [expr {$y + 0.13}] y
    line $drain [expr {$y - 0.13}] [expr {$y + 0.13}] [expr {$drain_x + 0.16}]

    # source to the ring on metal1
    rect metal1 $source_x [expr {$y - 0.1}] $ring_right [expr {$y + 0.1}]

    # gate from the upper pad
    set pad_in [expr {$y + 0.5 * $w + $gate_step}]
    via1 [expr {$x - 0.13}] $pad_in [expr {$x + 0.13}] [expr {$pad_in + 0.26}] x
    line $gate $pad_in [expr {$pad_in + 0.26}] [expr {$x + 0.16}]

    # ring at the height of the lower pad
    set pad_in [expr {$y - 0.5 * $w - $gate_step}]
    via1 [expr {$ring_left - 0.13}] [expr {$pad_in - 0.26}] [expr {$ring_left + 0.13}] $pad_in y
    line $source [expr {$pad_in - 0.26}] $pad_in [expr {$ring_left + 0.16}]
    return [expr {$y + $outer}]
}

# start the cell; outputs go to the working folder
drc off
undo disable
snap internal
cellname create caval_ota
load caval_ota
box 0 0 0 0

# RF: straight segments of res_high_po_0p35 in one generator call, joined end to end in metal1
set rf_x [expr {$blocks_x + 0.5 * ($rf_segments - 1) * $rf_pitch + 1.6}]
set rf_y [expr {2.0 + 0.5 * $rf_length + 2.9}]
place RF sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rf_length nx $rf_segments m 1 guard 1 \
    viagl 100 viagr 100] $rf_x $rf_y
set head_in [expr {0.5 * $rf_length + 0.5}]
set head_out [expr {0.5 * $rf_length + 1.5}]
for {set segment 0} {$segment < $rf_segments - 1} {incr segment} {
    set left [expr {$rf_x + ($segment - 0.5 * ($rf_segments - 1)) * $rf_pitch}]
    set side [expr {$segment % 2 == 0 ? 1 : -1}]
    rect metal1 [expr {$left - 0.125}] [expr {$rf_y + $side * $head_in}] \
        [expr {$left + $rf_pitch + 0.125}] [expr {$rf_y + $side * $head_out}]
}

# RF ends: ibias at the first segment, nbias at the last, both at the lower heads
set first_x [expr {$rf_x - 0.5 * ($rf_segments - 1) * $rf_pitch}]
set last_x [expr {$rf_x + 0.5 * ($rf_segments - 1) * $rf_pitch}]
set head_y [expr {$rf_y - 0.5 * $rf_length - 1.0}]
via1 [expr {$first_x - 0.13}] [expr {$head_y - 0.3}] [expr {$first_x + 0.13}] [expr {$head_y + 0.3}] y
line ibias [expr {$head_y - 0.33}] [expr {$head_y + 0.33}] [expr {$first_x + 0.16}]
via1 [expr {$last_x - 0.13}] [expr {$head_y - 0.3}] [expr {$last_x + 0.13}] [expr {$head_y + 0.3}] y
rect metal2 [expr {$last_x - 0.16}] 0.3 [expr {$last_x + 0.16}] [expr {$head_y + 0.33}]
line nbias 0.3 0.7 [expr {$last_x + 0.16}]

# RF ring to vss at mid-height
set ring_x [expr {$first_x - 0.715 - 0.07}]
via1 [expr {$ring_x - 0.13}] [expr {$rf_y - 0.3}] [expr {$ring_x + 0.13}] [expr {$rf_y + 0.3}] y
line vss [expr {$rf_y - 0.33}] [expr {$rf_y + 0.33}] [expr {$ring_x + 0.16}]
set y [expr {$rf_y + 0.5 * $rf_length + 2.62 + 0.14 + 0.5 + $row_gap}]

# M7: two rows of 14 unit fingers
set sink [concat D [lrepeat 14 M7] D]
lassign [finger_row N2 sky130_fd_pr__nfet_01v8 4 4 [list $sink $sink] \
    {{vss -0.8 out 0.8} {vss -0.8 out 0.8}} {nbias nbias} vss 0.16 $y] n2_x n2_y y
set n2_upper [expr {$n2_y + 2.545}]

# M5 and M0 in one row, the reference at the middle
set tail_row [concat D [lrepeat 8 M5] M0 M0 [lrepeat 7 M5] D]
lassign [finger_row N1 sky130_fd_pr__nfet_01v8 4 4 [list $tail_row] \
    {{vss -1.2 tail 0 ibias 1.2}} {ibias nbias} vss 0.16 [expr {$y + $row_gap}]] n1_x n1_y y

# RZ along the channel above N1, its left head on first
set rz_x [expr {$blocks_x + 0.6 + 0.5 * $rz_length + 2.28}]
set rz_y [expr {$y + $row_gap}]
place RZ sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $rz_length nx 1 m 1 guard 0] $rz_x $rz_y 90
set rz_left [expr {$rz_x - 0.5 * $rz_length - 1.0}]
set rz_right [expr {$rz_x + 0.5 * $rz_length + 1.0}]
via1 [expr {$rz_left - 0.3}] [expr {$rz_y - 0.13}] [expr {$rz_left + 0.3}] [expr {$rz_y + 0.13}] x
line first [expr {$rz_y - 0.13}] [expr {$rz_y + 0.13}] [expr {$rz_left + 0.33}]
set y [expr {$rz_y + 0.7}]

# input pair: slots from the placement function
set pair_pitch 2.29
set pair_outer [expr {5.0 + 0.16 + 0.23 + 0.37 + 0.14 + 0.45}]
set pair_x [expr {$blocks_x + 9 * $pair_pitch + $ring_in + $ring_metal + 0.4}]
set pair_y [expr {$y + $row_gap + $pair_outer}]
set pair_row [lrepeat 18 D]
for {set finger 0} {$finger < 16} {incr finger} {
    lassign [pair_finger $finger] name slot
    lset pair_row $slot $name
}
lassign [finger_row P sky130_fd_pr__nfet_01v8_lvt 10 2 [list $pair_row] \
    {{mirror -3.0 vss -1.5 tail 0 first 3.0}} {inn inp} vss 0.16 [expr {$y + $row_gap}]] x_drawn y_drawn y
if {abs($x_drawn - $pair_x) > 1e-6 || abs($y_drawn - $pair_y) > 1e-6} {
    error "pair drawn at $x_drawn $y_drawn, placed at $pair_x $pair_y"
}

# write the placement for the model
set placement_file [open caval_ota.placement w]
puts $placement_file "# finger device x_um y_um"
for {set finger 0} {$finger < 16} {incr finger} {
    lassign [pair_finger $finger] name slot x_um y_um
    puts $placement_file [format "%d %s %.3f %.3f" $finger $name $x_um $y_um]
}
close $placement_file

# PMOS mirror: M3 and M4 as two 2 um fingers each, interdigitated ABBA about their shared
# vdd strips, so both halves share one centroid; three narrow buses fit the 2 um strips.
set wide_bus $bus_width
set bus_width 0.4
lassign [finger_row Q sky130_fd_pr__pfet_01v8_lvt 2 4 [list {D M3 M4 M4 M3 D}] \
    {{first -0.6 mirror 0 vdd 0.6}} {mirror mirror} vdd 0.205 [expr {$y + $row_gap}]] q_x q_y y
set bus_width $wide_bus

# PMOS output device M6: four unit fingers between dummies
lassign [finger_row R sky130_fd_pr__pfet_01v8_lvt 4 4 [list {D M6 M6 M6 M6 D}] \
    {{vdd -0.8 out 0.8}} {first first} vdd 0.205 [expr {$y + $row_gap}]] r_x r_y y

# hold switches
set y [switch_device MH3 sky130_fd_pr__pfet_01v8 0.42 1 0.205 [expr {$y + $row_gap}]]
set y [switch_device MH1 sky130_fd_pr__nfet_01v8 0.42 1 0.16 [expr {$y + $row_gap}]]
set y [switch_device MH2 sky130_fd_pr__nfet_01v8 0.42 0.5 0.16 [expr {$y + $row_gap}]]

# Capacitors side by side over RF and M7, clear of the first stage's wiring. Each bottom plate's
# contact strip is on its right; the via stack beside it must keep 1.34 um of metal3 from
# both top plates and 0.4 um from the wide bottom plate, which sets the gap.
set cap_half [expr {0.5 * $cap_size + 0.2}]
set cap_y [expr {2.0 + $cap_half}]
set cf_x [expr {$blocks_x + 1.5 + $cap_half + 0.2}]
set cc_x [expr {$cf_x + 2 * $cap_half + 4.8}]
set stack_out 2.2
foreach name {CF CC} x [list $cf_x $cc_x] {
    place $name sky130_fd_pr__cap_mim_m3_1 [list w $cap_size l $cap_size wmax $cap_size lmax $cap_size] $x $cap_y
}

# CF: top plate to nbias, bottom plate down to the vss bus of M7's upper row
strap nbias [expr {$cap_y - 10.0}] [expr {$cf_x - 0.5 * $cap_size}]
set stack_x [expr {$cf_x + 0.5 * $cap_size + $stack_out}]
rect metal4 [expr {$stack_x - 2.0}] [expr {$n2_upper - 0.8 - 0.25}] $stack_x [expr {$n2_upper - 0.8 + 0.25}]
via3 $stack_x [expr {$n2_upper - 0.8}]
via2 $stack_x [expr {$n2_upper - 0.8}]

# CC: bottom plate to the out bus of M7's upper row, carried out past the capacitor from the
# row's last out strip (strip 14 of 16: the row starts on vss)
set stack_x [expr {$cc_x + 0.5 * $cap_size + $stack_out}]
rect metal4 [expr {$stack_x - 2.0}] [expr {$n2_upper + 0.8 - 0.25}] $stack_x [expr {$n2_upper + 0.8 + 0.25}]
via3 $stack_x [expr {$n2_upper + 0.8}]
via2 $stack_x [expr {$n2_upper + 0.8}]
rect metal2 [expr {$n2_x + 6 * 4.29 - 0.16}] [expr {$n2_upper + 0.5}] [expr {$stack_x + 0.2}] [expr {$n2_upper + 1.1}]

# CC: top plate up to the right head of RZ
set drop_x [expr {$cc_x - 0.5 * $cap_size + 2.0}]
via1 [expr {$rz_right - 0.3}] [expr {$rz_y - 0.13}] [expr {$rz_right + 0.3}] [expr {$rz_y + 0.13}] x
via2 $rz_right $rz_y
via3 $rz_right $rz_y
rect metal4 [expr {$rz_right - 0.25}] [expr {$rz_y - 0.5}] [expr {$drop_x + 0.5}] [expr {$rz_y + 0.5}]
rect metal4 [expr {$drop_x - 0.5}] [expr {$cap_y + 0.5 * $cap_size - 2.0}] [expr {$drop_x + 0.5}] [expr {$rz_y + 0.5}]

# trunks, with the ports and the two start-value nets labelled at their upper ends
foreach net $trunks {
    lassign $reach($net) low high
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.5 * $trunk_width}] [expr {$low - 0.4}] [expr {$x + 0.5 * $trunk_width}] [expr {$high + 0.4}]
    if {$net ne "tail"} {
        tag $net metal3 $x [expr {$high + 0.2}]
    }
}

# write the layout and report its size
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "area caval_ota %.1f um x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write caval_ota.gds
quit -noprompt
