# lna_mirror: bias mirrors, vcas diodes and their enable switches for lna_core

namespace eval lna_mirror {
    # Drawn length of xmn2's six units (um)
    variable xmn2_length 2

    variable mirror_length 2
    variable unit_gap 0.6
    variable pmos_gap 0.4
}

proc lna_mirror::set_box {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [expr {round($value * 200.0)}]
    }
    box values {*}$values
}

proc lna_mirror::paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 with its metal1 run out vertically and its metal2 horizontally, to
# meet the one-direction overlap rule on 0.23 um strips
proc lna_mirror::via1_at {x y} {
    paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] \
        [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] \
        [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] \
        [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lna_mirror::via2_at {x y} {
    paint_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    paint_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Move the selection by (dx, dy) um
proc lna_mirror::shift_selection {dx dy} {
    set dx [expr {round($dx * 200)}]
    set dy [expr {round($dy * 200)}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}

proc lna_mirror::pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device with its lower left corner at (x, y) and return its
# geometry in um: centre x, centre y, diffusion half-width, finger pitch,
# width and length. Strips are numbered from the left. The centre is taken
# from the top edge, which stays put when the lower gate contact is left off.
proc lna_mirror::place_device {name kind w l nf x y args} {
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name \
        w $w l $l nf $nf guard 0 {*}$args
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    select clear
    set halfwidth [expr {($x2 - $x1) / 2.0}]
    set above [expr {$w / 2.0 + 0.44}]
    if {$kind eq "pfet"} {
        set halfwidth [expr {$halfwidth - 0.18}]
        set above [expr {$w / 2.0 + 0.5}]
    }
    return [dict create cx [expr {($x1 + $x2) / 2.0}] \
        cy [expr {$y2 - $above}] half $halfwidth \
        pitch [expr {$l + 0.29}] w $w l $l nf $nf kind $kind \
        x1 $x1 x2 $x2]
}

# Move a placed device so that its centre sits at height y
proc lna_mirror::centre_device {name device y} {
    select cell $name
    shift_selection 0 [expr {$y - [dict get $device cy]}]
    select clear
    dict set device cy $y
    return $device
}

# The generator puts strip centres 0.145 um inside the diffusion edge and
# L + 0.29 um apart
proc lna_mirror::strip_x {device index} {
    dict with device {
        return [expr {$cx - $half + 0.145 + $index * $pitch}]
    }
}

# Gate contact band above (side 1) or below (side -1) the diffusion
proc lna_mirror::gate_band {device side} {
    dict with device {
        if {$kind eq "pfet"} {
            set inner [expr {$w / 2.0 + 0.205}]
            set outer [expr {$w / 2.0 + 0.435}]
        } else {
            set inner [expr {$w / 2.0 + 0.16}]
            set outer [expr {$w / 2.0 + 0.39}]
        }
        if {$side > 0} {
            return [list [expr {$cy + $inner}] [expr {$cy + $outer}]]
        }
        return [list [expr {$cy - $outer}] [expr {$cy - $inner}]]
    }
}

proc lna_mirror::gate_left {device} {
    dict with device {
        return [expr {$cx - $half + 0.29 + 0.02}]
    }
}

proc lna_mirror::gate_right {device} {
    dict with device {
        return [expr {$cx + $half - 0.29 - 0.02}]
    }
}

# Join a strip to the gate contact band on one side
proc lna_mirror::strip_to_gate {device index side} {
    set x [strip_x $device $index]
    lassign [gate_band $device $side] low high
    set edge [expr {[dict get $device cy] + $side * [dict get $device w] / 2.0}]
    if {$side > 0} {
        paint_rect metal1 [expr {$x - 0.115}] [expr {$edge - 0.1}] [expr {$x + 0.115}] $high
    } else {
        paint_rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {$edge + 0.1}]
    }
}

# Short gate, source and drain of a dummy together
proc lna_mirror::short_dummy {device} {
    set nf [dict get $device nf]
    lassign [gate_band $device 1] low high
    set edge [expr {[dict get $device cy] + [dict get $device w] / 2.0}]
    paint_rect metal1 [expr {[strip_x $device 0] - 0.115}] [expr {$edge - 0.1}] \
        [expr {[strip_x $device $nf] + 0.115}] $high
}

# Tap ring: band of diffusion, contacts, li and metal1 inside the outer box
proc lna_mirror::tap_ring {diffusion contact x1 y1 x2 y2 width} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        foreach layer [list $diffusion locali metal1] {
            paint_rect $layer {*}$side
        }
    }
    set middle [expr {$width / 2.0}]
    set inset [expr {$width + 0.3}]
    foreach layer [list $contact viali] {
        foreach y [list [expr {$y1 + $middle}] [expr {$y2 - $middle}]] {
            paint_rect $layer [expr {$x1 + 0.3}] [expr {$y - 0.085}] \
                [expr {$x2 - 0.3}] [expr {$y + 0.085}]
        }
        foreach x [list [expr {$x1 + $middle}] [expr {$x2 - $middle}]] {
            paint_rect $layer [expr {$x - 0.085}] [expr {$y1 + $inset}] \
                [expr {$x + 0.085}] [expr {$y2 - $inset}]
        }
    }
}

proc lna_mirror::draw {} {
    variable xmn2_length
    variable mirror_length
    variable unit_gap
    variable pmos_gap

    # Keep the caller's cell and snap, so that lna_core can source this file
    set caller [cellname list window]
    set caller_snap [snap]

    snap internal
    edit
    load lna_mirror
    select top cell
    erase *
    box 0 0 0 0

    # Floorplan
    set ring_width 0.6
    set row_pitch 12.0
    set nmos_y 49.2
    set low_y [expr {$nmos_y - $row_pitch}]
    set res_y [expr {$low_y - 7.0}]
    set track_1 [expr {$nmos_y + 3.5}]
    set track_2 [expr {$nmos_y + 1.2}]
    set track_3 [expr {$nmos_y - 1.2}]
    set track_4 [expr {$nmos_y - 3.5}]
    set pmos_y1 [expr {$low_y - 17.6}]
    set pmos_y2 [expr {$pmos_y1 - 11.6}]
    set law_y [expr {($pmos_y1 + $pmos_y2) / 2.0}]
    set cell_top [expr {$nmos_y + 8.24}]
    set pring_top [expr {$nmos_y + 6.84}]
    set pring_bottom [expr {$low_y - 9.1}]
    set nring_top [expr {$low_y - 10.8}]

    # vcas diodes at the left of the upper row
    set x 1.6
    set row_bottom [expr {$nmos_y - 5.44}]
    set mv1 [place_device xmv1 nfet 10 0.5 4 $x $row_bottom]
    set x [expr {[dict get $mv1 x2] + $unit_gap}]
    set mv2 [place_device xmv2 nfet 10 0.5 4 $x $row_bottom]
    set array_x [expr {[dict get $mv2 x2] + 0.8}]

    # Mirror array (A xmn0, N xmnc, W xmw, C xmn2, D dummy). The lower row is
    # the upper one turned about the array centre, so xmw and xmn2 share their
    # centroid with the pair xmn0 and xmnc, which sit at the centre.
    set orders [list \
        {D W W W C W W A C W W C W W W D} \
        {D W W W C W W C N W W C W W W D}]
    # Every unit is centred in a slot as wide as a unit of the mirror length,
    # so both rows keep their gaps in line whatever length xmn2 is drawn at
    set rows {}
    set slot 0
    foreach order $orders centre [list $nmos_y $low_y] row {1 2} {
        set x $array_x
        set units {}
        set index 0
        foreach role $order {
            set length [expr {$role eq "C" ? $xmn2_length : $mirror_length}]
            set name xmn_r${row}_u$index
            set unit [place_device $name nfet 10 $length 1 $x [expr {$centre - 5.44}]]
            if {$slot == 0} {
                set slot [expr {[dict get $unit x2] - [dict get $unit x1]}]
            }
            set dx [expr {($slot - ([dict get $unit x2] - [dict get $unit x1])) / 2.0}]
            if {$dx != 0} {
                select cell $name
                shift_selection $dx 0
                select clear
                foreach key {cx x1 x2} { dict set unit $key [expr {[dict get $unit $key] + $dx}] }
            }
            lappend units [list $role $unit]
            set x [expr {$x + $slot + $unit_gap}]
            incr index
        }
        lappend rows $units
    }
    set last_x [dict get [lindex $rows 0 end 1] x2]
    set x [expr {$last_x + 0.8}]
    set clamp [place_device xmciref nfet 2 0.15 1 $x $track_2 botc 0]
    set clamp [centre_device xmciref $clamp $track_2]

    # Widlar resistor at the array's right end, its upper head level with the
    # upper row's source bus
    set_box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xrw \
        w 4 l 8.44 wmax 4 guard 0
    select cell xrw
    lassign [sky130::getbox] wx1 wy1 wx2 wy2
    shift_selection [expr {$last_x + 1.2 - $wx1}] [expr {$track_4 - 5.18 - ($wy1 + $wy2) / 2.0}]
    lassign [sky130::getbox] wx1 wy1 wx2 wy2
    select clear
    set law_x [expr {($wx1 + $wx2) / 2.0}]
    set law_foot [expr {$track_4 - 10.36}]

    # Resistor, turned to run along the row below it
    set_box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrcas \
        w 1.0 l 39 wmax 0 guard 0
    select cell xrcas
    rotate 90
    lassign [sky130::getbox] rx1 ry1 rx2 ry2
    shift_selection [expr {1.6 - $rx1}] [expr {$res_y - ($ry1 + $ry2) / 2.0}]
    lassign [sky130::getbox] rx1 ry1 rx2 ry2
    select clear
    set res_left_head [expr {$rx1 + 1.05}]
    set res_right_head [expr {$rx2 - 1.05}]

    # PMOS rows, unit order D B B B A B B B D (A xmp0, B xmp1, D dummy)
    # xmp1's fingers are 10.21 um, 2.1% wider than xmp0's, which trims the
    # mirror ratio. Every unit is centred on its row, and xmp0's gate contacts
    # get their own piece of bar, because they sit nearer the centre.
    set pmos_order {D B B B A B B B D}
    set pmos_rows {}
    foreach row {1 2} center [list $pmos_y1 $pmos_y2] {
        set x 1.4
        set units {}
        set index 0
        foreach role $pmos_order {
            set width [expr {$role eq "B" ? 10.21 : 10}]
            set name xmp_r${row}_u$index
            set unit [place_device $name pfet $width 1 4 $x [expr {$center - 5.5}]]
            set unit [centre_device $name $unit $center]
            lappend units [list $role $unit]
            set x [expr {[dict get $unit x2] + $pmos_gap}]
            incr index
        }
        lappend pmos_rows $units
    }

    # Subtraction mirror beside them, D C P C P C D (P xmpd, C xmpc)
    set law_units {}
    set index 0
    foreach role {D C P C P C D} {
        set unit [place_device xmpl_u$index pfet 20 1 1 $x [expr {$law_y - 10.5}]]
        set unit [centre_device xmpl_u$index $unit $law_y]
        lappend law_units [list $role $unit]
        set x [expr {[dict get $unit x2] + $pmos_gap}]
        incr index
    }

    # Cell width
    set pring_right [expr {max([dict get $clamp x2], $rx2, $wx2) + 1.0 + $ring_width}]
    set switch_well_x [expr {$pring_right + 1.8}]
    set nwell_right [expr {[dict get [lindex $law_units end 1] x2] + 1.4}]
    set cell_right [expr {max($nwell_right + 1.71, $switch_well_x + 6.6)}]
    set nwell_right [expr {$cell_right - 1.71}]

    # Substrate ring and vss strap
    tap_ring psd psc 0.2 $pring_bottom $pring_right $pring_top $ring_width
    paint_rect metal1 0 [expr {$pring_top - $ring_width}] $cell_right $cell_top

    # vcas diode tracks
    paint_rect metal2 0 [expr {$track_2 - 0.4}] [strip_x $clamp 0] [expr {$track_2 + 0.4}]
    paint_rect metal2 [dict get $mv1 x1] [expr {$track_1 - 0.4}] [dict get $mv1 x2] [expr {$track_1 + 0.4}]
    paint_rect metal2 [dict get $mv1 x1] [expr {$track_4 - 0.4}] [dict get $mv2 x2] [expr {$track_4 + 0.4}]

    foreach index {1 3} {
        via1_at [strip_x $mv1 $index] $track_1
        via1_at [strip_x $mv2 $index] $track_4
        strip_to_gate $mv1 $index 1
        strip_to_gate $mv1 $index -1
        strip_to_gate $mv2 $index 1
    }
    foreach index {0 2 4} {
        via1_at [strip_x $mv1 $index] $track_4
        via1_at [strip_x $mv2 $index] $track_3
    }
    foreach device [list $mv1 $mv2] {
        foreach side {1 -1} {
            lassign [gate_band $device $side] low high
            paint_rect metal1 [gate_left $device] $low [gate_right $device] $high
        }
    }

    # vcas to the resistor's left head
    lassign [gate_band $mv1 -1] low high
    paint_rect metal1 [expr {$res_left_head - 0.5}] [expr {$res_y}] \
        [expr {$res_left_head + 0.5}] $high

    # Mirror rows: source on the left strip, drain on the right. Each row has
    # tracks for vb2, vp, its own reference drain (iref above, pc below) and
    # vss, and a wide bus for the Widlar sources.
    foreach units $rows centre [list $nmos_y $low_y] {
        set vb2_track [expr {$centre + 3.5}]
        set vp_track [expr {$centre + 2.35}]
        set ref_track [expr {$centre + 1.2}]
        set vss_track [expr {$centre - 1.2}]
        paint_rect metal2 $array_x [expr {$vb2_track - 0.4}] $last_x [expr {$vb2_track + 0.4}]
        paint_rect metal2 $array_x [expr {$vp_track - 0.4}] $last_x [expr {$vp_track + 0.4}]
        paint_rect metal2 0.3 [expr {$vss_track - 0.4}] $last_x [expr {$vss_track + 0.4}]
        via1_at 0.5 $vss_track
        paint_rect metal2 $array_x [expr {$centre - 4.75}] $wx2 [expr {$centre - 2.25}]

        foreach item $units {
            lassign $item role unit
            set source [strip_x $unit 0]
            set drain [strip_x $unit 1]
            if {$role eq "W"} {
                via1_at $source [expr {$centre - 2.9}]
                via1_at $source [expr {$centre - 4.1}]
                via1_at $drain $vp_track
                continue
            }
            via1_at $source $vss_track
            switch $role {
                A {
                    via1_at $drain $ref_track
                    strip_to_gate $unit 1 1
                }
                N {via1_at $drain $ref_track}
                C {via1_at $drain $vb2_track}
                D {
                    via1_at $drain $vss_track
                    short_dummy $unit
                }
            }
        }
        set first [lindex $units 1 1]
        lassign [gate_band $first 1] low high
        paint_rect metal1 [gate_left $first] $low [gate_right [lindex $units end-1 1]] $high
    }

    # Gaps between units of the upper row, where the joins between rows run
    set upper_row [lindex $rows 0]
    set lower_row [lindex $rows 1]
    foreach index {4 6 7 10} {
        set gap($index) [expr {$array_x + ($index + 1) * ($slot + $unit_gap) - $unit_gap / 2.0}]
    }

    # Widlar sources: the lower bus up over the resistor to the upper bus,
    # which lands on the resistor's upper head. Every ohm here adds about
    # 0.13% to the law's resistance, so the buses are wide and the head
    # carries as many vias as it holds.
    paint_rect metal2 [expr {$last_x + 0.3}] [expr {$low_y - 4.75}] $wx2 [expr {$nmos_y - 2.25}]
    foreach dx {-1.5 -1.0 -0.5 0 0.5 1.0 1.5} {
        foreach dy {-0.75 -0.25 0.25 0.75} {
            via1_at [expr {$law_x + $dx}] [expr {$track_4 + $dy}]
        }
    }
    paint_rect metal1 [expr {$law_x - 1.98}] [expr {$law_foot - 1.0}] \
        [expr {$pring_right - 0.3}] [expr {$law_foot + 1.0}]

    # iref to the lower row's gates
    set x $gap(6)
    via2_at $x $track_2
    lassign [gate_band [lindex $lower_row 1 1] 1] low high
    set y [expr {($low + $high) / 2.0}]
    via1_at $x $y
    via2_at $x $y
    paint_rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track_2

    # vb2 between the rows
    set x $gap(10)
    via2_at $x $track_1
    via2_at $x [expr {$low_y + 3.5}]
    paint_rect metal3 [expr {$x - 0.25}] [expr {$low_y + 3.5}] [expr {$x + 0.25}] $track_1

    # iref clamp: drain on iref, source to the ring, gate to off
    via1_at [strip_x $clamp 0] $track_2
    paint_rect metal1 [expr {[strip_x $clamp 1] - 0.115}] [expr {$track_2 - 0.3}] \
        [expr {$pring_right - 0.3}] [expr {$track_2 + 0.3}]
    lassign [gate_band $clamp 1] low high
    set clamp_x [dict get $clamp cx]
    paint_rect metal1 [expr {$clamp_x - 0.2}] $low [expr {$clamp_x + 0.2}] [expr {$low + 0.54}]
    set off_y [expr {$low + 0.29}]
    via1_at $clamp_x $off_y

    # PMOS well, ring and vdd strap
    paint_rect nwell 0 [expr {$pmos_y2 - 7.0}] $nwell_right [expr {$nring_top + 0.2}]
    tap_ring nsd nsc 0.2 [expr {$pmos_y2 - 6.8}] [expr {$nwell_right - 0.2}] $nring_top $ring_width
    paint_rect metal1 0 0 $cell_right [expr {$pmos_y2 - 6.2}]

    # Tracks: ap1 on the row centre, ap0 on the side that faces the other
    # row, so that one short riser joins the two ap0 tracks
    foreach units $pmos_rows center [list $pmos_y1 $pmos_y2] side {1 -1} {
        set vdd_track [expr {$center + 2.0 * $side}]
        set ap0_track [expr {$center - 2.0 * $side}]
        set ap1_track $center
        paint_rect metal2 0.2 [expr {$vdd_track - 0.4}] [dict get [lindex $units end 1] x2] [expr {$vdd_track + 0.4}]
        via1_at 0.5 $vdd_track
        paint_rect metal2 [dict get [lindex $units 1 1] x1] [expr {$ap1_track - 0.4}] \
            [dict get [lindex $units end-1 1] x2] [expr {$ap1_track + 0.4}]
        set ap0_unit [lindex $units 4 1]
        paint_rect metal2 [dict get $ap0_unit x1] [expr {$ap0_track - 0.4}] \
            [dict get $ap0_unit x2] [expr {$ap0_track + 0.4}]
        foreach item $units {
            lassign $item role unit
            foreach index {0 2 4} {
                via1_at [strip_x $unit $index] $vdd_track
            }
            foreach index {1 3} {
                switch $role {
                    A {via1_at [strip_x $unit $index] $ap0_track}
                    B {via1_at [strip_x $unit $index] $ap1_track}
                    D {via1_at [strip_x $unit $index] $vdd_track}
                }
            }
            if {$role eq "D"} {short_dummy $unit}
        }
        foreach side {1 -1} {
            lassign [gate_band [lindex $units 1 1] $side] low high
            if {$side > 0} {
                paint_rect metal1 [gate_left [lindex $units 1 1]] $low [gate_right [lindex $units end-1 1]] $high
            }
            set unit [lindex $units 4 1]
            lassign [gate_band $unit $side] unit_low unit_high
            paint_rect metal1 [gate_left $unit] [expr {min($low, $unit_low)}] \
                [gate_right $unit] [expr {max($high, $unit_high)}]
        }
    }

    # vp gate line: join the two rows between them
    set upper [lindex $pmos_rows 0]
    set lower [lindex $pmos_rows 1]
    set vp_line_low [lindex [gate_band [lindex $lower 1 1] 1] 0]
    set vp_line_high [lindex [gate_band [lindex $upper 1 1] -1] 1]
    paint_rect metal1 [gate_left [lindex $upper 1 1]] $vp_line_low [gate_right [lindex $upper end-1 1]] $vp_line_high

    # ap0 riser between the rows, at the xmp0 units
    set ap0_x [strip_x [lindex $upper 4 1] 2]
    paint_rect metal2 [expr {$ap0_x - 0.3}] [expr {$pmos_y2 + 1.6}] [expr {$ap0_x + 0.3}] [expr {$pmos_y1 - 1.6}]

    # ap1 riser on metal3 over the first xmp1 units, clear of the subtraction row
    set ap1_x [expr {[dict get [lindex $upper 1 1] x1] + 0.5}]
    paint_rect metal3 [expr {$ap1_x - 0.3}] [expr {$pmos_y2 - 0.3}] [expr {$ap1_x + 0.3}] [expr {$pmos_y1 + 0.3}]
    via2_at $ap1_x $pmos_y1
    via2_at $ap1_x $pmos_y2

    # ap0, ap1 and vp out to the left edge for the cascodes
    set ap0_pin_y [expr {$pmos_y1 - 2.0}]
    paint_rect metal2 0 [expr {$ap0_pin_y - 0.4}] [dict get [lindex $upper 4 1] x1] [expr {$ap0_pin_y + 0.4}]
    paint_rect metal2 0 [expr {$pmos_y1 - 0.4}] [dict get [lindex $upper 1 1] x1] [expr {$pmos_y1 + 0.4}]
    set vp_pin_y [expr {($vp_line_low + $vp_line_high) / 2.0}]
    set vp_pin_x [expr {[gate_left [lindex $upper 1 1]] + 0.4}]
    paint_rect metal2 0 [expr {$vp_pin_y - 0.3}] $vp_pin_x [expr {$vp_pin_y + 0.3}]
    via1_at $vp_pin_x $vp_pin_y

    # Subtraction mirror: sources on vdd, xmpc's drains on vp, xmpd's drains
    # on its gate line, pc.
    set vdd_track [expr {$law_y - 4.8}]
    set vp_track [expr {$law_y + 6.6}]
    set ring_x [expr {$nwell_right - 0.5}]
    paint_rect metal2 [dict get [lindex $law_units 0 1] x1] [expr {$vdd_track - 0.4}] \
        [expr {$ring_x + 0.2}] [expr {$vdd_track + 0.4}]
    via1_at $ring_x $vdd_track
    paint_rect metal2 [dict get [lindex $law_units 1 1] x1] [expr {$vp_track - 0.4}] \
        [dict get [lindex $law_units end-1 1] x2] [expr {$vp_track + 0.4}]
    foreach item $law_units {
        lassign $item role unit
        via1_at [strip_x $unit 0] $vdd_track
        switch $role {
            C {via1_at [strip_x $unit 1] $vp_track}
            P {strip_to_gate $unit 1 1}
            D {
                via1_at [strip_x $unit 1] $vdd_track
                short_dummy $unit
            }
        }
    }
    set first [lindex $law_units 1 1]
    lassign [gate_band $first 1] pc_low pc_high
    paint_rect metal1 [gate_left $first] $pc_low [gate_right [lindex $law_units end-1 1]] $pc_high

    # vp from both mirror rows down to the upper PMOS gate line
    lassign [gate_band [lindex $upper 1 1] 1] vp_low vp_high
    set vp_x $gap(4)
    set vp_y [expr {$vp_low + 0.195}]
    foreach centre [list $nmos_y $low_y] {
        via2_at $vp_x [expr {$centre + 2.35}]
    }
    paint_rect metal3 [expr {$vp_x - 0.25}] $vp_y [expr {$vp_x + 0.25}] [expr {$nmos_y + 2.35}]
    paint_rect metal1 [expr {$vp_x - 0.25}] $vp_low [expr {$vp_x + 0.25}] [expr {$vp_low + 0.4}]
    via1_at $vp_x $vp_y
    via2_at $vp_x $vp_y

    # pc from xmnc's drain down to the subtraction mirror's gate line
    set pc_unit [lindex $lower_row 8 1]
    set pc_x [expr {[dict get $pc_unit x2] + $unit_gap / 2.0}]
    set pc_track [expr {$low_y + 1.2}]
    paint_rect metal2 [expr {[strip_x $pc_unit 1] - 0.3}] [expr {$pc_track - 0.4}] \
        [expr {$pc_x + 0.3}] [expr {$pc_track + 0.4}]
    via2_at $pc_x $pc_track
    set landing [expr {[dict get $first x2] + $pmos_gap / 2.0}]
    set pc_y [expr {($pc_low + $pc_high) / 2.0}]
    paint_rect metal3 [expr {$pc_x - 0.25}] [expr {$pc_y - 0.25}] [expr {$pc_x + 0.25}] $pc_track
    paint_rect metal3 [expr {$pc_x - 0.25}] [expr {$pc_y - 0.25}] [expr {$landing + 0.25}] [expr {$pc_y + 0.25}]
    via1_at $landing $pc_y
    via2_at $landing $pc_y

    # Switches beside the NMOS ring, in their own part of the well, level
    # with the lower row so that they stay within 15 um of the well's taps.
    # off and on step left above the upper row, so that their pins keep
    # clear of the bias spine beside the cell in lna_core.
    set switch_y $low_y
    foreach net {off on} step {3.4 2.4} shift {10.9 9.9} {
        set jog_y($net) [expr {$cell_top - $step}]
        set pin_x($net) [expr {$cell_right - $shift}]
    }
    paint_rect nwell $switch_well_x [expr {$nring_top}] [expr {$switch_well_x + 5.3}] [expr {$switch_y + 3.0}]
    set switch [place_device xmsw pfet 4 0.15 1 [expr {$switch_well_x + 0.75}] $switch_y botc 0]
    set switch [centre_device xmsw $switch $switch_y]
    set vp_clamp [place_device xmcvp pfet 2 0.15 1 [expr {$switch_well_x + 3.75}] $switch_y botc 0]
    set vp_clamp [centre_device xmcvp $vp_clamp $switch_y]

    foreach device [list $switch $vp_clamp] net {off on} {
        set x [strip_x $device 1]
        paint_rect metal1 [expr {$x - 0.115}] [expr {$nring_top - 0.3}] [expr {$x + 0.115}] \
            [expr {[dict get $device cy] - [dict get $device w] / 2.0 + 0.3}]
        lassign [gate_band $device 1] low high
        set x [dict get $device cx]
        paint_rect metal1 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$low + 0.54}]
        via1_at $x [expr {$low + 0.29}]
        paint_rect metal2 [expr {$x - 0.2}] [expr {$low + 0.1}] [expr {$x + 0.2}] [expr {$jog_y($net) + 0.2}]
    }
    set jog_x(off) [dict get $switch cx]
    set jog_x(on) [dict get $vp_clamp cx]
    foreach net {off on} {
        set y $jog_y($net)
        paint_rect metal2 [expr {$pin_x($net) - 0.2}] [expr {$y - 0.2}] [expr {$jog_x($net) + 0.2}] [expr {$y + 0.2}]
        paint_rect metal2 [expr {$pin_x($net) - 0.2}] $y [expr {$pin_x($net) + 0.2}] $cell_top
    }

    # off from the iref clamp to the vsw switch
    set switch_x [dict get $switch cx]
    paint_rect metal2 [expr {$clamp_x - 0.2}] [expr {$off_y - 0.2}] [expr {$switch_x + 0.2}] [expr {$off_y + 0.2}]

    # vsw from the resistor's right head to the switch drain
    set vsw_x [strip_x $switch 0]
    paint_rect metal1 [expr {$res_right_head - 0.5}] [expr {$res_y - 0.45}] \
        [expr {$res_right_head + 0.5}] [expr {$res_y + 0.45}]
    via1_at $res_right_head $res_y
    paint_rect metal2 [expr {$res_right_head - 0.2}] [expr {$res_y - 0.2}] [expr {$vsw_x + 0.2}] [expr {$res_y + 0.2}]
    paint_rect metal2 [expr {$vsw_x - 0.2}] [expr {$res_y - 0.2}] [expr {$vsw_x + 0.2}] [expr {$switch_y - 0.8}]
    via1_at $vsw_x [expr {$switch_y - 1.0}]

    # vp from the clamp's drain to the upper PMOS gate line, and down to
    # xmpc's drain track
    set clamp_drain [strip_x $vp_clamp 0]
    set landing [expr {[gate_right [lindex $upper end-1 1]] - 0.3}]
    via1_at $clamp_drain $switch_y
    paint_rect metal2 [expr {$clamp_drain - 0.2}] [expr {$vp_low}] [expr {$clamp_drain + 0.2}] [expr {$switch_y + 0.2}]
    paint_rect metal2 $landing $vp_low [expr {$clamp_drain + 0.2}] [expr {$vp_low + 0.4}]
    paint_rect metal1 [expr {$landing - 0.25}] $vp_low [expr {$landing + 0.25}] [expr {$vp_low + 0.4}]
    via1_at $landing [expr {$vp_low + 0.195}]
    set x [strip_x [lindex $law_units end-1 1] 1]
    paint_rect metal2 [expr {$x - 0.2}] $vp_track [expr {$x + 0.2}] [expr {$vp_low + 0.4}]

    # Outputs up to the top edge
    set vcas_x [dict get $mv1 cx]
    paint_rect metal2 [expr {$vcas_x - 0.3}] [expr {$track_1}] [expr {$vcas_x + 0.3}] $cell_top
    set vb2_x $gap(7)
    paint_rect metal2 [expr {$vb2_x - 0.3}] [expr {$track_1}] [expr {$vb2_x + 0.3}] $cell_top

    # Ports
    set top_pin [expr {$cell_top - 0.5}]
    pin vcas metal2 [expr {$vcas_x - 0.3}] $top_pin [expr {$vcas_x + 0.3}] $cell_top
    pin vb2 metal2 [expr {$vb2_x - 0.3}] $top_pin [expr {$vb2_x + 0.3}] $cell_top
    foreach net {off on} {
        pin $net metal2 [expr {$pin_x($net) - 0.2}] $top_pin [expr {$pin_x($net) + 0.2}] $cell_top
    }
    pin ap0 metal2 0 [expr {$ap0_pin_y - 0.4}] 0.5 [expr {$ap0_pin_y + 0.4}]
    pin ap1 metal2 0 [expr {$pmos_y1 - 0.4}] 0.5 [expr {$pmos_y1 + 0.4}]
    pin vp metal2 0 [expr {$vp_pin_y - 0.3}] 0.5 [expr {$vp_pin_y + 0.3}]
    pin iref_int metal2 0 [expr {$track_2 - 0.4}] 0.5 [expr {$track_2 + 0.4}]
    pin vss metal1 0 [expr {$pring_top - $ring_width}] $cell_right $cell_top
    pin vdd metal1 0 0 $cell_right [expr {$pmos_y2 - 6.2}]

    select top cell
    snap $caller_snap
    if {$caller ni {"" "lna_mirror" "(UNNAMED)"}} {
        load $caller
    }
}

lna_mirror::draw
