# selkie-lna core layout, drawn from the sky130A device generators

drc off
snap internal
set root [pwd]
cellname rename (UNNAMED) lna_core
edit
load lna_core
box 0 0 0 0

# Drawing helpers

proc um {value} { return [format %.3fum $value] }

proc at {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc mcon {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::mcon_draw }
proc via1 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via1_draw }
proc via2 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via2_draw }
proc via3 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via3_draw }

# Bare via1 cut area, for stripes that already run past it
proc cut1 {x1 y1 x2 y2} { rect via1 $x1 $y1 $x2 $y2 }

# Stack of vias from met1 up to met3 (or met4) on one square
proc stack {x y {top 3} {half 0.2}} {
    via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set x1 [expr {$x - 0.25}]; set x2 [expr {$x + 0.25}]
    set y1 [expr {$y - 0.25}]; set y2 [expr {$y + 0.25}]
    if {$top >= 3} { via2 $x1 $y1 $x2 $y2 }
    if {$top >= 4} { via3 $x1 $y1 $x2 $y2 }
}

# Place a generated device with its bounding box centred on (cx, cy)
proc place {gen name cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [um [expr {$cx - $w / 2.0}]] [um [expr {$cy - $h / 2.0}]]
    select clear
    return [list $w $h]
}

proc label_at {net layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Finger arrays
#
# One generated row of w = 5 um fingers. Stripe k (0..nf) is a source or
# drain column of met1. Gate j (0..nf-1) has its poly contact at the bottom
# for even j and at the top for odd j, because the generator staggers the
# contacts of short gates. Gates 0 and nf-1 are dummies, each tied with its
# two stripes to the inner stripe's net.
#
# The gate ring is a met1 frame around the row that joins the real gate
# contacts. Each inner stripe drops through via1 onto the lower (-1) or the
# upper (1) met2 plate; odd and even stripes go to opposite plates.

array set fet {
    nfet,pitch 0.48 nfet,padlo 2.66 nfet,padhi 2.89
    pfet,pitch 0.54 pfet,padlo 2.705 pfet,padhi 2.935
}

proc finger_row {kind name cx cy nf l {gates {}}} {
    global fet
    set pitch $fet($kind,pitch)
    set padlo $fet($kind,padlo)
    set padhi $fet($kind,padhi)
    place sky130_fd_pr__${kind}_01v8 $name $cx $cy w 5 l $l nf $nf guard 0
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]

    # Dummy gates tied to their stripes
    foreach {j s1 s2} [list 0 0 1 [expr {$nf - 1}] [expr {$nf - 1}] $nf] {
        set xa [expr {$x0 + $s1 * $pitch - 0.115}]
        set xb [expr {$x0 + $s2 * $pitch + 0.115}]
        if {$j % 2 == 0} {
            rect m1 $xa [expr {$cy - $padhi}] $xb [expr {$cy - 2.5}]
        } else {
            rect m1 $xa [expr {$cy + 2.5}] $xb [expr {$cy + $padhi}]
        }
    }

    # Gate contacts of real fingers, all on the ring unless listed in gates
    set bandlo [expr {$padhi + 0.16}]
    set bandhi [expr {$bandlo + 0.55}]
    for {set j 1} {$j < $nf - 1} {incr j} {
        if {[lsearch $gates $j] >= 0} continue
        set xg [expr {$x0 + ($j + 0.5) * $pitch}]
        if {$j % 2 == 0} {
            rect m1 [expr {$xg - 0.145}] [expr {$cy - $bandhi}] [expr {$xg + 0.145}] [expr {$cy - $padlo}]
        } else {
            rect m1 [expr {$xg - 0.145}] [expr {$cy + $padlo}] [expr {$xg + 0.145}] [expr {$cy + $bandhi}]
        }
    }
    gate_ring $x0 $xn $cy $bandlo $bandhi
    gate_bars $x0 $cy $nf $pitch [expr {$l / 2.0}] [expr {$padlo - $fet(nfet,padlo)}] $gates
    return [list $x0 $xn $pitch $bandhi]
}

# Gate ring: met1 frame around a row's gate contacts, between bandlo and
# bandhi above and below its centre
proc gate_ring {x0 xn cy bandlo bandhi} {
    set rx0 [expr {$x0 - 1.115}]
    set rx1 [expr {$xn + 1.115}]
    rect m1 $rx0 [expr {$cy + $bandlo}] $rx1 [expr {$cy + $bandhi}]
    rect m1 $rx0 [expr {$cy - $bandhi}] $rx1 [expr {$cy - $bandlo}]
    rect m1 $rx0 [expr {$cy - $bandhi}] [expr {$rx0 + 0.5}] [expr {$cy + $bandhi}]
    rect m1 [expr {$rx1 - 0.5}] [expr {$cy - $bandhi}] $rx1 [expr {$cy + $bandhi}]
}

# Gate bars: every real gate contacted at both ends
#
# At each end a poly bar joins a run of gates level with the generator's
# heads, and carries two rows of licons, one on each gate and one further
# out, under li and met1 bars that merge with the ring. A gate next to a
# dummy whose tie lies at the same end gets no licon of its own there,
# because its met1 would reach the tie. Gates listed in skip (a replica on
# its own net) break the bars into runs that leave them out. The pfet heads
# sit higher than the nfet ones, by shift, but the bars still start at 2.61
# um, because the gates' uncontacted ends stop at 2.63 um.

proc gate_bars {x0 cy nf pitch {half 0.075} {shift 0.0} {skip {}}} {
    set runs {}
    set run {}
    for {set j 1} {$j <= $nf - 2} {incr j} {
        if {[lsearch $skip $j] < 0} {
            lappend run $j
        } elseif {[llength $run]} {
            lappend runs $run
            set run {}
        }
    }
    if {[llength $run]} { lappend runs $run }

    foreach run $runs {
        set first [lindex $run 0]
        set last [lindex $run end]
        foreach side {1 -1} {
            set contacted {}
            foreach j $run {
                set tied 0
                foreach dummy [list 0 [expr {$nf - 1}]] {
                    if {abs($j - $dummy) == 1 && (($dummy % 2) ? 1 : -1) == $side} { set tied 1 }
                }
                if {!$tied} { lappend contacted $j }
            }
            set ca [expr {$x0 + ([lindex $contacted 0] + 0.5) * $pitch}]
            set cb [expr {$x0 + ([lindex $contacted end] + 0.5) * $pitch}]
            set xa [expr {min($ca - 0.165, $x0 + ($first + 0.5) * $pitch - $half)}]
            set xb [expr {max($cb + 0.165, $x0 + ($last + 0.5) * $pitch + $half)}]
            rect poly $xa [expr {$cy + 2.61 * $side}] $xb [expr {$cy + (3.27 + $shift) * $side}]
            rect li [expr {$ca - 0.165}] [expr {$cy + (2.69 + $shift) * $side}] [expr {$cb + 0.165}] [expr {$cy + (3.22 + $shift) * $side}]
            rect m1 [expr {$ca - 0.145}] [expr {$cy + (2.66 + $shift) * $side}] [expr {$cb + 0.145}] [expr {$cy + (3.28 + $shift) * $side}]

            foreach j $contacted {
                set xg [expr {$x0 + ($j + 0.5) * $pitch}]
                foreach {ya yb} {2.69 2.86 3.05 3.22} {
                    if {$ya < 3.0 && ($j % 2 ? 1 : -1) == $side} continue
                    at [expr {$xg - 0.085}] [expr {$cy + ($ya + $shift) * $side}] [expr {$xg + 0.085}] [expr {$cy + ($yb + $shift) * $side}]
                    paint pc
                    paint mcon
                }
            }
        }
    }
}

# Via1 from a stripe to the lower (side -1) or upper (side 1) plate
proc stripe_via {x cy side} {
    if {$side < 0} {
        via1 [expr {$x - 0.13}] [expr {$cy - 2.3}] [expr {$x + 0.13}] [expr {$cy - 0.3}]
    } else {
        via1 [expr {$x - 0.13}] [expr {$cy + 0.3}] [expr {$x + 0.13}] [expr {$cy + 2.3}]
    }
}

proc stripe_vias {row cy odd} {
    lassign $row x0 xn pitch
    set nf [expr {round(($xn - $x0) / $pitch)}]
    for {set k 1} {$k < $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        stripe_via $x $cy [expr {$k % 2 ? $odd : -$odd}]
    }
}

proc plate {row cy side {grow 0.2}} {
    lassign $row x0 xn
    if {$side < 0} {
        rect m2 [expr {$x0 - $grow}] [expr {$cy - 2.4}] [expr {$xn + $grow}] [expr {$cy - 0.2}]
    } else {
        rect m2 [expr {$x0 - $grow}] [expr {$cy + 0.2}] [expr {$xn + $grow}] [expr {$cy + 2.4}]
    }
}

# ---------------------------------------------------------------------------
# Stage 1 and the M1 replica: two rows, M2 above M1, replica halves beside them

set xc 0.0
set y1 0.0
set y2 7.8
set gap 3.0

set m1row [finger_row nfet xm1 $xc $y1 98 0.15]
set m2row [finger_row nfet xm2 $xc $y2 98 0.15]
set mainhalf [expr {49 * 0.48 + 1.115}]

# Replica halves: 12 and 13 fingers of M1r, 12 and 12 of M2r, plus dummies
set rl [expr {$xc - $mainhalf - $gap - (7 * 0.48 + 1.115)}]
set rr [expr {$xc + $mainhalf + $gap + (7.5 * 0.48 + 1.115)}]
set m1rl [finger_row nfet xm1r_left $rl $y1 14 0.15]
set m1rr [finger_row nfet xm1r_right $rr $y1 15 0.15]
set m2rl [finger_row nfet xm2r_left $rl $y2 14 0.15]
set m2rr [finger_row nfet xm2r_right [expr {$rr - 0.24}] $y2 14 0.15]

# Source low, drain high in both rows
foreach row [list $m1row $m1rl $m1rr] {
    stripe_vias $row $y1 -1
    plate $row $y1 -1
    plate $row $y1 1
}
foreach row [list $m2row $m2rl $m2rr] {
    stripe_vias $row $y2 -1
    plate $row $y2 -1
    plate $row $y2 1
}

# x1 and xr: M1 drain plate to M2 source plate
foreach {lower upper} [list $m1row $m2row $m1rl $m2rl $m1rr $m2rr] {
    set xa [expr {max([lindex $lower 0], [lindex $upper 0]) - 0.2}]
    set xb [expr {min([lindex $lower 1], [lindex $upper 1]) + 0.2}]
    rect m2 $xa [expr {$y1 + 0.2}] $xb [expr {$y2 - 0.2}]
}

# Tap rings, drawn on their contact centreline with met1 over the whole ring
proc tap_ring {kind x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        mcon [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$yb + 0.085}]
    }
    foreach {xa ya xb yb} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        mcon [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xb + 0.085}] [expr {$yb - 0.3}]
    }
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    rect m1 [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

set nleft [expr {[lindex $m1rl 0] - 1.115}]
set nright [expr {[lindex $m1rr 1] + 1.115}]
set ring1 [list [expr {$nleft - 1.6}] [expr {$y1 - 3.6 - 1.6}] [expr {$nright + 1.6}] [expr {$y2 + 3.6 + 1.6}]]
tap_ring p {*}$ring1

# vcas: M2 and M2r gate rings bridged across the gaps
rect m1 [expr {[lindex $m2rl 1] + 1.0}] [expr {$y2 - 1.0}] [expr {[lindex $m2row 0] - 1.0}] [expr {$y2 + 1.0}]
rect m1 [expr {[lindex $m2row 1] + 1.0}] [expr {$y2 - 1.0}] [expr {[lindex $m2rr 0] - 1.0}] [expr {$y2 + 1.0}]

# vb1: a met2 strap up the outer side of each M1r gate ring, clear of the
# M2r drain plate (vdr) beside it
set xa [expr {[lindex $m1rl 0] - 1.115}]
rect m2 $xa [expr {$y1 - 1.0}] [expr {$xa + 0.5}] [expr {$y2 + 2.4}]
via1 [expr {$xa + 0.11}] [expr {$y1 - 0.9}] [expr {$xa + 0.39}] [expr {$y1 + 0.9}]
set xb [expr {[lindex $m1rr 1] + 1.115}]
rect m2 [expr {$xb - 0.5}] [expr {$y1 - 1.0}] $xb [expr {$y2 + 2.4}]
via1 [expr {$xb - 0.39}] [expr {$y1 - 0.9}] [expr {$xb - 0.11}] [expr {$y1 + 0.9}]

# ---------------------------------------------------------------------------
# Stage 2: M3 with the M3r fingers (gates 16 to 19) at its centre

set y3 26.0
set m3row [finger_row pfet xm3 $xc $y3 36 0.25 {16 17 18 19}]
lassign $m3row p0 pn
set ps 0.54
proc pstripe {k} { global p0 ps; return [expr {$p0 + $k * $ps}] }

# M3r gate and drain, vb2, joined inside the row
rect m1 [expr {[pstripe 17] - 0.115}] [expr {$y3 + 2.5}] [expr {[pstripe 17] + 0.115}] [expr {$y3 + 2.935}]
rect m1 [expr {[pstripe 17] - 0.115}] [expr {$y3 + 2.705}] [expr {[pstripe 19] + 0.415}] [expr {$y3 + 2.935}]
rect m1 [expr {[pstripe 17] - 0.115}] [expr {$y3 - 2.705}] [expr {[pstripe 17] + 0.115}] [expr {$y3 - 2.5}]
rect m1 [expr {[pstripe 16] + 0.125}] [expr {$y3 - 2.935}] [expr {[pstripe 18] + 0.415}] [expr {$y3 - 2.705}]

# Drains high (d2 either side, vb2 in the middle), vdd low
stripe_vias $m3row $y3 1
plate $m3row $y3 -1
rect m2 [expr {$p0 - 0.2}] [expr {$y3 + 0.2}] [expr {[pstripe 15] + 0.3}] [expr {$y3 + 2.4}]
rect m2 [expr {[pstripe 17] - 0.3}] [expr {$y3 + 0.2}] [expr {[pstripe 19] + 0.3}] [expr {$y3 + 2.4}]
rect m2 [expr {[pstripe 21] - 0.3}] [expr {$y3 + 0.2}] [expr {$pn + 0.2}] [expr {$y3 + 2.4}]

# vdd plate down onto the well ring
rect m2 -6.0 [expr {$y3 - 5.445}] 6.0 [expr {$y3 - 2.4}]

set ring3 [list [expr {$p0 - 1.115 - 1.6}] [expr {$y3 - 3.645 - 1.6}] [expr {$pn + 1.115 + 1.6}] [expr {$y3 + 3.645 + 1.6}]]
tap_ring n {*}$ring3
via1 -6.0 [expr {[lindex $ring3 1] - 0.13}] 6.0 [expr {[lindex $ring3 1] + 0.13}]

# ---------------------------------------------------------------------------
# Single-finger switches in a row inside their own tap ring
#
# Every device is nf = 1 with its drain stripe on the left and its source on
# the right. Gates leave upwards and drains or sources downwards on met2
# stubs, each to a met3 track of its net above or below the ring. A source
# on the ring's own supply drops onto the ring instead.

array set pad {nfet 0.16 pfet 0.205}

proc switch_row {kind x0 yc devices gatenets sdnets} {
    global pad
    set rail [expr {$kind eq "nfet" ? "vss" : "vdd"}]
    set wmax 0
    foreach device $devices { set wmax [expr {max($wmax, [lindex $device 1])}] }
    set n [llength $devices]
    set xa [expr {$x0 - 1.3}]
    set xb [expr {$x0 + ($n - 1) * 3.0 + 1.3}]
    set yb [expr {$yc - $wmax / 2.0 - 1.0}]
    set yt [expr {$yc + $wmax / 2.0 + 1.0}]
    tap_ring [expr {$kind eq "nfet" ? "p" : "n"}] $xa $yb $xb $yt

    set x $x0
    foreach device $devices {
        lassign $device name w drain gate source
        place sky130_fd_pr__${kind}_01v8 $name $x $yc w $w l 0.15 nf 1 guard 0 botc 0
        set ypad [expr {$yc + $w / 2.0 + $pad($kind) + 0.115}]
        via1 [expr {$x - 0.13}] [expr {$ypad - 0.13}] [expr {$x + 0.13}] [expr {$ypad + 0.13}]
        set yg [expr {$yt + 0.8 + 0.8 * [lsearch $gatenets $gate]}]
        rect m2 [expr {$x - 0.13}] $ypad [expr {$x + 0.13}] $yg
        via2 [expr {$x - 0.14}] [expr {$yg - 0.14}] [expr {$x + 0.14}] [expr {$yg + 0.14}]
        foreach net [list $drain $source] side {-1 1} {
            set xs [expr {$x + 0.22 * $side}]
            cut1 [expr {$xs - 0.13}] [expr {$yc - $w / 2.0 + 0.15}] [expr {$xs + 0.13}] [expr {$yc + $w / 2.0 - 0.15}]
            if {$net eq $rail} {
                rect m2 [expr {$xs - 0.13}] $yb [expr {$xs + 0.13}] $yc
                via1 [expr {$xs - 0.13}] [expr {$yb - 0.13}] [expr {$xs + 0.13}] [expr {$yb + 0.13}]
            } else {
                set ys [expr {$yb - 0.8 - 0.8 * [lsearch $sdnets $net]}]
                rect m2 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] $yc
                via2 [expr {$xs - 0.14}] [expr {$ys - 0.14}] [expr {$xs + 0.14}] [expr {$ys + 0.14}]
            }
        }
        set x [expr {$x + 3.0}]
    }

    # Tracks span the ring; each is recorded as up,net or down,net -> {y xa xb}
    set result {}
    set y $yt
    foreach net $gatenets {
        set y [expr {$y + 0.8}]
        rect m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
        lappend result up,$net [list $y $xa $xb]
    }
    set y $yb
    foreach net $sdnets {
        set y [expr {$y - 0.8}]
        rect m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
        lappend result down,$net [list $y $xa $xb]
    }
    return [list $result $xa $yb $xb $yt]
}

# ---------------------------------------------------------------------------
# Placement of the remaining parts

# Coupling and bypass MIMs (30 x 30 um each)
set cin_y -35.5
place sky130_fd_pr__cap_mim_m3_1 xcin1 -21.5 $cin_y w 30 l 30
place sky130_fd_pr__cap_mim_m3_1 xcin2 21.5 $cin_y w 30 l 30
select cell xcin2
sideways
select clear
set cap_y 53.0
place sky130_fd_pr__cap_mim_m3_1 xcout -18.0 $cap_y w 30 l 30
place sky130_fd_pr__cap_mim_m3_1 xcc 18.0 $cap_y w 30 l 30
set bypass_x 60.0
place sky130_fd_pr__cap_mim_m3_1 xcb1 $bypass_x $cin_y w 30 l 30
place sky130_fd_pr__cap_mim_m3_1 xccas $bypass_x 4.0 w 30 l 30
place sky130_fd_pr__cap_mim_m3_1 xcb2 $bypass_x 43.5 w 30 l 30

# Poly resistors
place sky130_fd_pr__res_high_po_0p69 xrb1 40.0 -30.0 w 1 l 30 wmax 1 guard 0
place sky130_fd_pr__res_high_po_0p69 xrb2 0.0 [expr {$cap_y + 2.0}] w 1 l 30 wmax 1 guard 0
place sky130_fd_pr__res_high_po_5p73 xrd1 22.0 24.0 w 12 l 3.2 wmax 12 guard 0

# Replica source resistor: a 1 um met1 serpentine under the resistor marker,
# five legs on a 2 um pitch from the sr end at the top right to the vss end
# at the bottom left. The leg span sets Magic's length, area over width.
set rsr_left -32.05
set rsr_right -15.14
set rsr_legs {-10.0 -12.0 -14.0 -16.0 -18.0}
foreach yc $rsr_legs next [lrange $rsr_legs 1 end] side {left right left right} {
    rect rm1 $rsr_left [expr {$yc - 0.5}] $rsr_right [expr {$yc + 0.5}]
    if {$next eq ""} continue
    set xt [expr {$side eq "left" ? $rsr_left : $rsr_right - 1.0}]
    rect rm1 $xt [expr {$next - 0.5}] [expr {$xt + 1.0}] [expr {$yc + 0.5}]
}

# Enable switches beside the nodes they clamp, and the enable drivers
set group1 [switch_row nfet 18.0 -12.5 {
    {xmcg1 1 g1 off vss} {xmcvb1 2 vb1 off vss} {xmcvdr 1 vdr off vss} {xmpre1 4 vb1 pre_on g1}
} {off pre_on} {g1 vb1 vdr}]
set group2p [switch_row pfet -27.0 25.0 {
    {xmcg2 1 g2 on vdd} {xmcvb2 2 vb2 on vdd} {xmpre2p 4 vb2 pre_b g2}
} {on pre_b pre_on} {g2 vb2}]
set group2n [switch_row nfet -32.0 25.0 {
    {xmpre2n 4 vb2 pre_on g2}
} {on pre_b pre_on} {g2 vb2}]
set channel {bias_en off pre pre_b on pre_on}
set driversn [switch_row nfet -62.0 0.0 {
    {xmdi1n 1 off bias_en vss} {xmdi2n 2 on off vss} {xmdp1n 1 pre_b pre vss} {xmdp2n 2 pre_on pre_b vss}
} $channel {off on pre_b pre_on}]
set driversp [switch_row pfet -61.0 10.6 {
    {xmdi1p 2 off bias_en vdd} {xmdi2p 4 on off vdd} {xmdp1p 2 pre_b pre vdd} {xmdp2p 4 pre_on pre_b vdd}
} {bias_en off pre pre_b} [lreverse $channel]]

proc track {group side net} { return [dict get [lindex $group 0] $side,$net] }

# ---------------------------------------------------------------------------
# Bias spine: one met3 column a net between the drivers and the core. Taps
# reach it on met4, so that they cross the other columns.

array set spine {off -47.0 on -46.2 pre_b -45.4 pre_on -44.6 vb1 -43.8 vcas -43.0 vb2 -42.2 vdr -41.4}
array set spine_y {}

proc tap {net y x} {
    global spine spine_y
    set xs $spine($net)
    rect m4 [expr {min($x, $xs) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xs) + 0.2}] [expr {$y + 0.2}]
    via3 [expr {$xs - 0.18}] [expr {$y - 0.18}] [expr {$xs + 0.18}] [expr {$y + 0.18}]
    lappend spine_y($net) $y
}

# Met3 track end onto met4
proc lift {x y} { via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}] }

# A group's met3 track of net out to x, lifted there and tapped onto the spine
proc track_to_spine {group side net x} {
    set t [track $group $side $net]
    rect m3 $x [expr {[lindex $t 0] - 0.2}] [lindex $t 2] [expr {[lindex $t 0] + 0.2}]
    lift $x [lindex $t 0]
    tap $net [lindex $t 0] $x
}

# Met2 up to met3 (and met4)
proc up2 {x y {top 3}} {
    via2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    if {$top >= 4} { via3 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}] }
}

# Drivers onto the spine
foreach net {off pre_b on pre_on} {
    set t [track $driversn up $net]
    rect m3 -50.9 [expr {[lindex $t 0] - 0.2}] [lindex $t 2] [expr {[lindex $t 0] + 0.2}]
    lift -50.9 [lindex $t 0]
    tap $net [lindex $t 0] -50.9
}
foreach net {off on pre_b pre_on} {
    set t [track $driversn down $net]
    rect m3 [lindex $t 1] [expr {[lindex $t 0] - 0.2}] -51.1 [expr {[lindex $t 0] + 0.2}]
    lift -51.3 [lindex $t 0]
    tap $net [lindex $t 0] -51.3
}

# The p drivers' gates sit on their own tracks above the well
foreach net {off pre_b} { track_to_spine $driversp up $net -50.9 }

# Group 1 onto the spine and its nodes
foreach net {off pre_on} { track_to_spine $group1 up $net -40.0 }

# Group 2 onto the spine
foreach net {on pre_b pre_on} { track_to_spine $group2p up $net -35.0 }
foreach net {g2 vb2} {
    set t [track $group2p down $net]
    rect m3 -33.5 [expr {[lindex $t 0] - 0.2}] -19.0 [expr {[lindex $t 0] + 0.2}]
}

# ---------------------------------------------------------------------------
# Stage 1 wiring

# src: M1 source plate straight down to the port
set ybottom -53.0
rect m2 -5.0 [expr {$y1 - 2.4}] 5.0 [expr {$ybottom + 1.0}]
label_at src m2 -5.0 [expr {$ybottom + 1.0}] 5.0 [expr {$ybottom + 2.0}]

# g1: M1 gate ring down to both Cin top plates, across to Rb1
foreach x {-12.0 12.0} {
    stack $x [expr {$y1 - 3.325}] 4
    rect m4 [expr {$x - 0.4}] [expr {$y1 - 3.325}] [expr {$x + 0.4}] -21.0
}
set t [track $group1 down g1]
rect m3 11.6 [expr {[lindex $t 0] - 0.2}] [lindex $t 2] [expr {[lindex $t 0] + 0.2}]
lift 12.0 [lindex $t 0]
stack 40.0 -46.0 4
rect m4 36.0 -46.4 40.4 -45.6

# sr: each replica source plate down onto a 3 um met1 bus below the ring,
# which runs into the top leg of Rsr. No via and no narrow strap sits in the
# common path, because their resistance would add to Rsr unseen.
foreach row [list $m1rl $m1rr] {
    lassign $row xa xb
    rect m2 [expr {$xa + 0.5}] -8.9 [expr {$xb - 0.5}] [expr {$y1 - 2.4}]
    via1 [expr {$xa + 0.5}] -8.6 [expr {$xb - 0.5}] -6.2
}
rect m1 [expr {[lindex $m1rl 0] + 0.3}] -8.9 [expr {[lindex $m1rr 1] - 0.3}] -5.9
rect m1 $rsr_right [expr {[lindex $rsr_legs 0] - 0.5}] [expr {$rsr_right + 1.0}] -8.9

# xr: the two replica halves joined over the block
set xrl [expr {[lindex $m1rl 0] + 3.0}]
set xrr [expr {[lindex $m1rr 0] + 3.0}]
up2 $xrl [expr {($y1 + $y2) / 2.0}]
up2 $xrr [expr {($y1 + $y2) / 2.0}]
rect m3 [expr {$xrl - 0.2}] [expr {($y1 + $y2) / 2.0 - 0.2}] [expr {$xrr + 0.2}] [expr {($y1 + $y2) / 2.0 + 0.2}]

# Rsr bottom leg to vss, on met1 up the NMOS ring's left side
set xv [expr {[lindex $ring1 0] - 0.2}]
set yb [lindex $rsr_legs end]
rect m1 $xv [expr {$yb - 0.5}] $rsr_left [expr {$yb + 0.5}]
rect m1 $xv [expr {$yb - 0.5}] [expr {$xv + 0.4}] [lindex $ring1 1]

# vb1: replica sides joined over the block, to the spine, Rb1, Cb1 and group 1
set vbl [expr {[lindex $m1rl 0] - 0.865}]
set vbr [expr {[lindex $m1rr 1] + 0.865}]
foreach x [list $vbl $vbr] { up2 $x 9.0 4 }
rect m4 -44.0 8.8 [expr {$vbr + 0.2}] 9.2
tap vb1 9.0 $vbl
rect m2 [expr {$vbr - 0.25}] -18.3 [expr {$vbr + 0.25}] [expr {$y1 - 1.0}]
rect m2 [expr {$vbr - 0.25}] -14.3 40.3 -13.7
via1 39.7 -14.3 40.3 -13.7
stack 40.0 -14.0 4
rect m4 39.6 -14.4 46.0 -13.6
rect m4 45.0 -21.0 46.0 -13.6
set t [track $group1 down vb1]
rect m3 [lindex $t 1] [expr {[lindex $t 0] - 0.2}] [expr {$vbr + 0.2}] [expr {[lindex $t 0] + 0.2}]
up2 $vbr [lindex $t 0]

# vdr: both M2r drain plates joined over the block on met4, above vb1's bar,
# to the spine and the clamp in group 1
foreach x [list [expr {$rl + 1.5}] [expr {$rr - 1.74}]] { up2 $x 9.9 4 }
rect m4 $spine(vdr) 9.7 [expr {$rr - 1.54}] 10.1
via3 [expr {$spine(vdr) - 0.18}] 9.72 [expr {$spine(vdr) + 0.18}] 10.08
lappend spine_y(vdr) 9.9
set t [track $group1 down vdr]
rect m3 $spine(vdr) [expr {[lindex $t 0] - 0.2}] [lindex $t 1] [expr {[lindex $t 0] + 0.2}]
lappend spine_y(vdr) [lindex $t 0]

# vcas: M2 gate rings to the spine and to Ccas
stack -33.0 [expr {$y2 + 3.325}] 4
tap vcas [expr {$y2 + 3.325}] -33.0
stack 33.0 [expr {$y2 + 3.325}] 4
rect m4 33.0 [expr {$y2 + 3.125}] 46.0 [expr {$y2 + 3.525}]

# d1: M2 drain plate up to Rd1 and the Cc bottom plate
rect m2 18.0 [expr {$y2 + 2.4}] 20.0 36.8
via1 18.2 21.7 19.8 22.3
up2 19.0 36.5
rect m3 18.6 36.3 19.4 38.3
label_at d1 m2 18.0 15.0 20.0 16.0

# rf_in: both Cin bottom plates
rect m3 -30.0 [expr {$ybottom - 0.5}] 30.0 [expr {$ybottom + 0.5}]
rect m3 -30.0 [expr {$ybottom - 0.5}] -28.0 [expr {$cin_y - 14.0}]
rect m3 28.0 [expr {$ybottom - 0.5}] 30.0 [expr {$cin_y - 14.0}]
label_at rf_in m3 -1.0 [expr {$ybottom - 0.5}] 1.0 [expr {$ybottom + 0.5}]

# ---------------------------------------------------------------------------
# Stage 2 wiring

# g2: M3 gate ring up to the Cc top plate, Rb2 top across to it, group 2
stack 10.3 [expr {$y3 + 3.37}] 4
rect m4 9.9 [expr {$y3 + 3.1}] 10.7 [expr {$cap_y - 13.0}]
stack 0.0 [expr {$cap_y + 18.0}] 4
rect m4 -0.4 [expr {$cap_y + 17.6}] 5.0 [expr {$cap_y + 18.4}]
rect m4 4.0 [expr {$cap_y + 13.0}] 5.0 [expr {$cap_y + 18.4}]
set t [track $group2p down g2]
rect m3 -19.0 [expr {[lindex $t 0] - 0.2}] -10.385 [expr {[lindex $t 0] + 0.2}]
rect m3 -10.785 [expr {[lindex $t 0] - 0.2}] -10.385 23.2
stack -10.585 23.0 3

# vb2: M3r plate up to Rb2, to group 2, the spine and Cb2
rect m2 -0.3 [expr {$y3 + 2.4}] 0.3 [expr {$cap_y - 14.0}]
via1 -0.3 [expr {$cap_y - 15.0}] 0.3 [expr {$cap_y - 14.0}]
up2 0.0 34.5 4
tap vb2 34.5 0.0
rect m3 -0.2 34.3 41.7 34.7
lift 41.5 34.5
rect m4 41.3 34.3 46.0 34.7
set t [track $group2p down vb2]
rect m3 -19.0 [expr {[lindex $t 0] - 0.2}] -14.3 [expr {[lindex $t 0] + 0.2}]
lift -14.5 [lindex $t 0]
rect m4 -14.7 [lindex $t 0] -14.3 34.5

# d2: both M3 drain plates to the Cout bottom plate
rect m2 -8.2 [expr {$y3 + 2.4}] -7.6 32.7
rect m2 5.0 [expr {$y3 + 2.4}] 5.6 32.7
up2 -7.9 32.5
up2 5.3 32.5
rect m3 -8.1 32.2 5.5 32.8
rect m3 -8.1 32.2 -7.7 38.5
label_at d2 m3 -8.1 35.5 -7.7 36.5

# rf_out: Cout top plate
rect m4 -20.0 [expr {$cap_y + 14.0}] -16.0 [expr {$cap_y + 17.0}]
label_at rf_out m4 -20.0 [expr {$cap_y + 16.0}] -16.0 [expr {$cap_y + 17.0}]

# ---------------------------------------------------------------------------
# Supplies

# vdd: M3 well ring, Rd1 top, group 2 ring, Cb2 bottom plate, drivers
rect m1 12.4 25.5 16.5 26.5
rect m1 [lindex $group2p 3] 25.5 -12.4 26.5
stack 12.435 28.8 3
rect m3 12.2 28.5 46.0 29.1
label_at vdd m1 -12.635 23.0 -12.235 24.0
set xv [expr {[lindex $group2p 1] - 0.2}]
rect m1 $xv 19.0 [expr {$xv + 0.4}] [lindex $group2p 2]
via1 $xv 18.8 [expr {$xv + 0.4}] 19.2
set xv [expr {[lindex $driversp 3] - 0.2}]
rect m2 $xv 12.0 [expr {$xv + 0.4}] 19.2
via1 $xv 11.8 [expr {$xv + 0.4}] 12.2

# vss: NMOS ring, group rings, Ccas and Cb1 bottom plates, drivers
rect m2 24.8 [expr {[lindex $group1 4] - 0.2}] 25.2 [expr {[lindex $ring1 1] + 0.2}]
via1 24.8 [expr {[lindex $group1 4] - 0.2}] 25.2 [expr {[lindex $group1 4] + 0.2}]
via1 24.8 [expr {[lindex $ring1 1] - 0.2}] 25.2 [expr {[lindex $ring1 1] + 0.2}]
rect m1 -32.8 [lindex $ring1 3] -32.4 [lindex $group2n 2]
stack [lindex $ring1 2] 2.0 3
rect m3 [lindex $ring1 2] 1.7 46.0 2.3
rect m3 72.0 -21.0 75.0 -10.0
via1 [expr {[lindex $driversn 3] - 0.2}] -0.2 [expr {[lindex $driversn 3] + 0.2}] 0.2
via1 [expr {[lindex $ring1 0] - 0.2}] -0.2 [expr {[lindex $ring1 0] + 0.2}] 0.2
rect m2 [lindex $driversn 3] -0.2 [lindex $ring1 0] 0.2
label_at vss m1 -38.385 4.0 -37.985 5.0

# Driver inputs out to the left edge, joining the n and p gate tracks
foreach net {bias_en pre} x {-66.0 -65.2} {
    set t [track $driversn up $net]
    set tp [track $driversp up $net]
    rect m3 -67.0 [expr {[lindex $t 0] - 0.2}] [lindex $t 1] [expr {[lindex $t 0] + 0.2}]
    rect m3 $x [expr {[lindex $tp 0] - 0.2}] [lindex $tp 1] [expr {[lindex $tp 0] + 0.2}]
    rect m2 [expr {$x - 0.2}] [lindex $t 0] [expr {$x + 0.2}] [lindex $tp 0]
    up2 $x [lindex $t 0]
    up2 $x [lindex $tp 0]
    label_at $net m3 -67.0 [expr {[lindex $t 0] - 0.2}] -66.5 [expr {[lindex $t 0] + 0.2}]
}

# ---------------------------------------------------------------------------
# Bias mirror cell: placed below the drivers, its pins read from the cell.
# Its right edge stays 2 um clear of Cin1, and what lies above its left end
# (the iref switch, the iref port and the vdd riser) follows its left edge.

source [file join $root layout/lna_mirror.tcl]
set mirror_pins {}
load lna_mirror
select top cell
set mirror_box [box values]
foreach net {iref_int ap0 ap1 vp vb2 vcas off on vdd vss} {
    findlabel $net
    dict set mirror_pins $net [box values]
}
load lna_core
set mirror_w [expr {([lindex $mirror_box 2] - [lindex $mirror_box 0]) * 0.005}]
set mirror_h [expr {([lindex $mirror_box 3] - [lindex $mirror_box 1]) * 0.005}]
set mx [expr {-39.5 - $mirror_w}]
set my [expr {-16.0 - $mirror_h}]
at $mx $my $mx $my
getcell lna_mirror
proc pin {net} {
    global mirror_pins mirror_box mx my
    set b [dict get $mirror_pins $net]
    return [list [expr {$mx + ([lindex $b 0] - [lindex $mirror_box 0]) * 0.005}] \
                 [expr {$my + ([lindex $b 1] - [lindex $mirror_box 1]) * 0.005}] \
                 [expr {$mx + ([lindex $b 2] - [lindex $mirror_box 0]) * 0.005}] \
                 [expr {$my + ([lindex $b 3] - [lindex $mirror_box 1]) * 0.005}]]
}

# Signal pins up to their own level, then across to the spine
set level -15.2
foreach net {vcas vb2 off on} {
    lassign [pin $net] xa ya xb yb
    set x [expr {($xa + $xb) / 2.0}]
    rect m2 [expr {$x - 0.2}] [expr {$yb - 0.3}] [expr {$x + 0.2}] $level
    up2 $x $level 4
    tap $net $level $x
    set level [expr {$level + 0.8}]
}

# iref switch above the mirror's left end, 20 fingers between two dummies in
# its own tap ring. Source plate low (iref_int), drain plate high (iref).
set sw_y -8.5
set sw_x [expr {$mx - 1.8 + 2.715 + 11 * 0.48}]
set swrow [finger_row nfet xmsiref $sw_x $sw_y 22 0.15]
lassign $swrow sx0 sxn
stripe_vias $swrow $sw_y -1
plate $swrow $sw_y -1
plate $swrow $sw_y 1
tap_ring p [expr {$sx0 - 2.715}] [expr {$sw_y - 5.2}] [expr {$sxn + 2.715}] [expr {$sw_y + 5.2}]

# Tap ring down onto the mirror's vss strap
lassign [pin vss] xa ya xb yb
rect m1 [expr {$mx + 3.5}] [expr {$yb - 0.5}] [expr {$mx + 4.5}] [expr {$sw_y - 5.2}]

# iref_int: the mirror's pin up to the source plate
lassign [pin iref_int] xa ya xb yb
rect m2 $xa $ya [expr {$sx0 + 0.3}] [expr {$sw_y - 1.9}]

# iref: drain plate out to a port label on the left edge
rect m2 [expr {$mx - 2.3}] [expr {$sw_y + 0.2}] $sx0 [expr {$sw_y + 2.4}]
label_at iref m2 [expr {$mx - 2.3}] [expr {$sw_y + 0.2}] [expr {$mx - 1.8}] [expr {$sw_y + 2.4}]

# on: gate ring up to met4 and across to the spine, below group 1's taps
set xg [expr {$sxn + 0.865}]
stack $xg -10.4 4
tap on -10.4 $xg

# Mirror vss strap to the NMOS ring, vdd strap up the left side
lassign [pin vss] xa ya xb yb
set yv [expr {($ya + $yb) / 2.0}]
set xr [expr {[lindex $ring1 0] - 0.2}]
rect m1 [expr {$xb - 1.0}] [expr {$yv - 0.5}] [expr {$xr + 0.4}] [expr {$yv + 0.5}]
rect m1 $xr [expr {$yv - 0.5}] [expr {$xr + 0.4}] [lindex $ring1 1]
lassign [pin vdd] xa ya xb yb
set yv [expr {($ya + $yb) / 2.0}]
set xv [expr {$mx - 3.5}]
rect m1 [expr {$xv + 0.4}] [expr {$yv - 0.4}] [expr {$xa + 1.0}] [expr {$yv + 0.4}]
via1 [expr {$xv + 0.4}] [expr {$yv - 0.3}] [expr {$xv + 1.0}] [expr {$yv + 0.3}]
rect m2 $xv [expr {$yv - 0.4}] [expr {$xv + 1.0}] 19.2
rect m2 $xv 18.8 [lindex $group2p 1] 19.2

# ---------------------------------------------------------------------------
# PMOS mirror cascodes, left of the bias cell in a well of their own. Two rows
# of four-finger units, D B B B A B B B D as in the cell's mirror rows
# (A xmp0c, B xmp1c, D dummy), 0.7 um long. xmp1c's fingers are 28.585 um
# against xmp0c's 28 um, the same 2.1% trim as in the mirror below them.

set cascode_rows {}
set row_y [expr {$my + 23.2}]
foreach row {1 2} {
    set x 0.0
    set units {}
    foreach role {D B B B A B B B D} index {0 1 2 3 4 5 6 7 8} {
        set width [expr {$role eq "B" ? 28.585 : 28}]
        set name xmpc_r${row}_u$index
        set unit [lna_mirror::place_device $name pfet $width 0.7 4 $x [expr {$row_y - 15.0}]]
        set unit [lna_mirror::centre_device $name $unit $row_y]
        lappend units [list $role $unit $name]
        set x [expr {[dict get $unit x2] + 1.0}]
    }
    lappend cascode_rows $units
    set row_y [expr {$row_y + 30.2}]
}

# Rows moved as one, to end 7.8 um left of the bias cell
set well_right [expr {$mx - 7.8}]
set shift [expr {$well_right - 1.4 - [dict get [lindex $cascode_rows 0 end 1] x2]}]
set moved {}
foreach units $cascode_rows {
    set row {}
    foreach item $units {
        lassign $item role unit name
        select cell $name
        lna_mirror::shift_selection $shift 0
        select clear
        foreach key {cx x1 x2} { dict set unit $key [expr {[dict get $unit $key] + $shift}] }
        lappend row [list $role $unit]
    }
    lappend moved $row
}
set cascode_rows $moved
set lower [lindex $cascode_rows 0]
set upper [lindex $cascode_rows 1]
set well_left [expr {[dict get [lindex $lower 0 1] x1] - 1.4}]
set well_top [expr {[dict get [lindex $upper 0 1] cy] + 16.2}]

# Well, tap ring, and the bias cell's vdd strap run out under the ring
rect nwell $well_left [expr {$my + 1.0}] $well_right $well_top
lna_mirror::tap_ring nsd nsc [expr {$well_left + 0.2}] [expr {$my + 1.2}] [expr {$well_right - 0.2}] [expr {$well_top - 0.2}] 0.6
rect m1 $well_left $my $mx [expr {$my + 1.8}]

# Risers on met3 beside the well
set riser_x [dict create vp [expr {$well_right + 0.8}] ap0 [expr {$well_right + 1.8}] \
    ap1 [expr {$well_right + 2.8}] vdr [expr {$well_right + 3.8}]]
proc riser_via {net y} {
    global riser_x
    up2 [dict get $riser_x $net] $y
}

foreach units $cascode_rows side {1 -1} {
    set center [dict get [lindex $units 0 1] cy]
    set tracks [dict create vdr [expr {$center + 12.0}] ap1 [expr {$center + 4.0}] ap0 [expr {$center - 4.0}]]
    set first [dict get [lindex $units 1 1] x1]
    dict for {net y} $tracks {
        set start [expr {$net eq "ap0" ? [dict get [lindex $units 4 1] x1] : $first}]
        rect m2 $start [expr {$y - 0.4}] [expr {[dict get $riser_x $net] + 0.3}] [expr {$y + 0.4}]
        riser_via $net $y
    }
    foreach item $units {
        lassign $item role unit
        switch $role {
            A {
                foreach index {0 2 4} { lna_mirror::via1_at [lna_mirror::strip_x $unit $index] [dict get $tracks ap0] }
                foreach index {1 3} { lna_mirror::strip_to_gate $unit $index $side }
            }
            B {
                foreach index {0 2 4} { lna_mirror::via1_at [lna_mirror::strip_x $unit $index] [dict get $tracks ap1] }
                foreach index {1 3} { lna_mirror::via1_at [lna_mirror::strip_x $unit $index] [dict get $tracks vdr] }
            }
            D { lna_mirror::short_dummy $unit }
        }
    }

    # Dummies onto the ring
    set left [lindex $units 0 1]
    set right [lindex $units end 1]
    rect m1 [expr {$well_left + 0.2}] [expr {$center - 0.2}] [expr {[lna_mirror::strip_x $left 0] + 0.115}] [expr {$center + 0.2}]
    rect m1 [expr {[lna_mirror::strip_x $right 4] - 0.115}] [expr {$center - 0.2}] [expr {$well_right - 0.2}] [expr {$center + 0.2}]

    # Gate bars at xmp1c's contacts. xmp0c's sit 0.335 um nearer the row
    # centre, inside xmp1c's diffusion height, so each gets its own piece up
    # to the bar rather than a bar wide enough for both.
    foreach band {1 -1} {
        lassign [lna_mirror::gate_band [lindex $units 1 1] $band] low high
        rect m1 [lna_mirror::gate_left [lindex $units 1 1]] $low [lna_mirror::gate_right [lindex $units end-1 1]] $high
        set unit [lindex $units 4 1]
        lassign [lna_mirror::gate_band $unit $band] unit_low unit_high
        rect m1 [lna_mirror::gate_left $unit] [expr {min($low, $unit_low)}] \
            [lna_mirror::gate_right $unit] [expr {max($high, $unit_high)}]
    }

    # Well taps between the units, since the diffusion runs more than 15 um
    # from the ring. Their li runs on to the ring's outer side, so that they
    # hang on vdd's metal and not on the well alone.
    if {$side > 0} {
        set li_low [expr {$my + 1.5}]
        set li_high [expr {$center + 13.9}]
    } else {
        set li_low [expr {$center - 13.9}]
        set li_high [expr {$well_top - 0.5}]
    }
    foreach item [lrange $units 0 end-1] next [lrange $units 1 end] {
        set x [expr {([dict get [lindex $item 1] x2] + [dict get [lindex $next 1] x1]) / 2.0}]
        rect nsd [expr {$x - 0.21}] [expr {$center - 14.1}] [expr {$x + 0.21}] [expr {$center + 14.1}]
        rect nsc [expr {$x - 0.085}] [expr {$center - 13.8}] [expr {$x + 0.085}] [expr {$center + 13.8}]
        rect locali [expr {$x - 0.085}] $li_low [expr {$x + 0.085}] $li_high
    }
}

# vp: the two rows' facing gate bars joined, out over the ring to its riser
set vp_low [lindex [lna_mirror::gate_band [lindex $lower 1 1] 1] 0]
set vp_high [lindex [lna_mirror::gate_band [lindex $upper 1 1] -1] 1]
rect m1 [lna_mirror::gate_left [lindex $lower 1 1]] $vp_low [lna_mirror::gate_right [lindex $lower end-1 1]] $vp_high
set vp_y [expr {($vp_low + $vp_high) / 2.0}]
set vp_x [expr {[lna_mirror::gate_right [lindex $lower end-1 1]] - 0.3}]
lna_mirror::via1_at $vp_x $vp_y
rect m2 $vp_x [expr {$vp_y - 0.3}] [expr {[dict get $riser_x vp] + 0.3}] [expr {$vp_y + 0.3}]
riser_via vp $vp_y

# Risers down to the bias cell's pins, each pin on met3 across the vdd riser
set riser_top [dict create vp $vp_y]
foreach net {ap0 ap1} {
    dict set riser_top $net [expr {[dict get [lindex $upper 0 1] cy] + ($net eq "ap0" ? -4.0 : 4.0)}]
}
foreach net {vp ap0 ap1} {
    lassign [pin $net] xa ya xb yb
    set y [expr {($ya + $yb) / 2.0}]
    set x [dict get $riser_x $net]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {[dict get $riser_top $net] + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$xa + 0.45}] [expr {$y + 0.3}]
    up2 [expr {$xa + 0.25}] $y
}

# ---------------------------------------------------------------------------
# Follower group left of the spine: xmf and xmn3 in one tap ring, xcbyp above

# Row of short fingers whose gate contacts alternate bottom (even gates) and
# top (odd), joined by a met1 frame. Even stripes go to the upper met2 plate,
# odd ones to the lower plate.
proc short_row {model name cx cy w nf} {
    place $model $name $cx $cy w $w l 0.15 nf $nf guard 0
    set pitch 0.48
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$cx + $nf * $pitch / 2.0}]
    set padlo [expr {$w / 2.0 + 0.16}]
    set bandlo [expr {$w / 2.0 + 0.55}]
    set bandhi [expr {$bandlo + 0.55}]
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x0 + ($j + 0.5) * $pitch}]
        set side [expr {$j % 2 ? 1 : -1}]
        rect m1 [expr {$xg - 0.145}] [expr {$cy + $side * $padlo}] [expr {$xg + 0.145}] [expr {$cy + $side * $bandhi}]
    }
    gate_ring $x0 $xn $cy $bandlo $bandhi
    set top [expr {$w / 2.0 - 0.2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2} {
            via1 [expr {$x - 0.13}] [expr {$cy - $top}] [expr {$x + 0.13}] [expr {$cy - 0.3}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$cy + 0.3}] [expr {$x + 0.13}] [expr {$cy + $top}]
        }
    }
    rect m2 [expr {$x0 - 0.2}] [expr {$cy + 0.2}] [expr {$xn + 0.2}] [expr {$cy + $w / 2.0}]
    rect m2 [expr {$x0 - 0.2}] [expr {$cy - $w / 2.0}] [expr {$xn + 0.2}] [expr {$cy - 0.2}]
    return [list $x0 $xn $bandhi]
}

set follower_y 26.0
set follower_x -56.0
lassign [short_row sky130_fd_pr__nfet_01v8_lvt xmf $follower_x $follower_y 4 20] fx0 fxn fband
set frame_left [expr {$fx0 - 1.115}]

# xmn3 left of the follower, gate contact on top only
set bias [lna_mirror::place_device xmn3 nfet 2 2 1 [expr {$frame_left - 4.5}] $follower_y botc 0]
set bias [lna_mirror::centre_device xmn3 $bias $follower_y]
set ring_left [expr {[dict get $bias x1] - 1.3}]
set ring_right [expr {$fxn + 2.715}]
set ring_bottom [expr {$follower_y - $fband - 1.6}]
set ring_top [expr {$follower_y + $fband + 1.6}]
tap_ring p $ring_left $ring_bottom $ring_right $ring_top

# Bypass across the follower: top plate vdr, bottom plate vb1 (its met4
# strip on the right)
set cap_bottom [expr {$ring_top + 1.5}]
lassign [place sky130_fd_pr__cap_mim_m3_1 xcbyp 0 0 w 25 l 25] cap_w cap_h
set cap_right -49.0
select cell xcbyp
move to [um [expr {$cap_right - $cap_w}]] [um $cap_bottom]
select clear
set cap_y [expr {$cap_bottom + $cap_h / 2.0}]

# vss: ring across to group 2's ring
rect m1 $ring_right [expr {$follower_y - 0.2}] [expr {[lindex $group2n 1] + 0.2}] [expr {$follower_y + 0.2}]

# vdd: drain plate down to the vdd line below
rect m2 [expr {$follower_x + 2.0}] 18.8 [expr {$follower_x + 3.0}] [expr {$follower_y - 0.2}]

# xmn3: source onto the ring, drain onto the follower's source plate (vb1)
set source_x [lna_mirror::strip_x $bias 0]
set drain_x [lna_mirror::strip_x $bias 1]
rect m1 $ring_left [expr {$follower_y - 0.2}] [expr {$source_x + 0.115}] [expr {$follower_y + 0.2}]
rect m1 [expr {$drain_x - 0.13}] [expr {$follower_y + 0.2}] [expr {$drain_x + 0.13}] [expr {$follower_y + 0.9}]
cut1 [expr {$drain_x - 0.13}] [expr {$follower_y + 0.25}] [expr {$drain_x + 0.13}] [expr {$follower_y + 0.85}]
rect m2 [expr {$drain_x - 0.13}] [expr {$follower_y + 0.2}] [expr {$fx0 + 0.2}] [expr {$follower_y + 0.9}]

# vb1: source plate up into the bypass's bottom plate, which the spine
# reaches on the met4 strip
up2 $follower_x [expr {$follower_y + 1.1}]
rect m3 [expr {$follower_x - 0.3}] [expr {$follower_y + 0.8}] [expr {$follower_x + 0.3}] [expr {$cap_bottom + 1.0}]
tap vb1 $cap_y [expr {$cap_right - 0.6}]

# vdr: follower gate frame up into the top plate and across to the spine
set vdr_y [expr {$follower_y - 1.5}]
stack [expr {$frame_left + 0.25}] $vdr_y 4
rect m4 [expr {$frame_left - 0.15}] $vdr_y [expr {$frame_left + 0.65}] [expr {$cap_bottom + 1.5}]
tap vdr $vdr_y [expr {$frame_left + 0.25}]

# vdr: xmp1c's riser up to the top plate's left edge
set x [dict get $riser_x vdr]
set y [expr {[dict get [lindex $lower 0 1] cy] + 12.0}]
rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$cap_y + 0.3}]
lift $x $cap_y
rect m4 [expr {$x - 0.3}] [expr {$cap_y - 0.4}] [expr {$cap_right - $cap_w + 1.5}] [expr {$cap_y + 0.4}]

# iref_int: the bias cell's pin up the left side on met3 to xmn3's gate
lassign [lna_mirror::gate_band $bias 1] gate_low gate_high
set gate_x [dict get $bias cx]
rect m1 [expr {$gate_x - 0.2}] $gate_low [expr {$gate_x + 0.2}] [expr {$gate_low + 0.54}]
lna_mirror::via1_at $gate_x [expr {$gate_low + 0.29}]
set iref_y [expr {$ring_top - 1.2}]
rect m2 [expr {$gate_x - 0.2}] [expr {$gate_low + 0.1}] [expr {$gate_x + 0.2}] [expr {$iref_y + 0.3}]
up2 $gate_x $iref_y
lassign [pin iref_int] xa ya xb yb
set iref_x [expr {$xa + 0.6}]
up2 $iref_x [expr {$ya + 0.5}]
rect m3 [expr {$iref_x - 0.3}] [expr {$ya + 0.2}] [expr {$iref_x + 0.3}] [expr {$iref_y + 0.3}]
rect m3 [expr {$iref_x - 0.3}] [expr {$iref_y - 0.3}] [expr {$gate_x + 0.3}] [expr {$iref_y + 0.3}]

# Spine columns
foreach net [array names spine_y] {
    set ys [lsort -real $spine_y($net)]
    rect m3 [expr {$spine($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$spine($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# ---------------------------------------------------------------------------
# Supply decoupling: right of the bypass caps, twelve MIM sites with an
# undamped met3 cap under a damped met4 cap in each, and the damping resistor
# in the gap between them and the core

# The met4 caps as one 3 x 4 array; the met3 caps as single units under them,
# because their own array has a smaller pitch
set decap_x0 100.0
set decap_y0 -59.5
place sky130_fd_pr__cap_mim_m3_2 xcdamp 0 0 w 30 l 30 nx 3 ny 4
select cell xcdamp
move to [um $decap_x0] [um $decap_y0]
select clear
set pitch_x 35.49
set pitch_y 32.0

# capm2 of site (column, row) starts 0.4 um in from the array's corner, and
# each capm is drawn under it, 0.2 um to the left. The met3 units are
# mirrored, because their bottom-plate contact rises to met4 on one side, and
# there it must stay clear of the met4 bottom plates above and 1.34 um from
# their capm2.
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$decap_x0 + 0.4 + $column * $pitch_x}]
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$decap_y0 + 1.0 + $row * $pitch_y}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcdec_${column}_$row w 30 l 30 bconnect 0
        select cell xcdec_${column}_$row
        sideways
        move to [um [expr {$x - 1.86}]] [um [expr {$y - 0.2}]]
        select clear
    }
    # vss: met3 between this column's bottom plates and the next one's
    if {$column < 2} {
        rect m3 [expr {$x + 30.0}] [expr {$decap_y0 + 0.8}] [expr {$x + $pitch_x - 1.86}] [expr {$decap_y0 + 0.8 + 3 * $pitch_y + 30.4}]
    }
}

# On met5 the generator joins each column's top plates (plate), and beside
# them runs a full-height strip down onto the met4 bottom plates (vdd), but it
# leaves the columns apart. A bar above joins the top plates and one below
# joins the strips, each a met5 space (1.6 um) clear of the other net's ends.
set top_y [expr {$decap_y0 + 1.6 + 3 * $pitch_y + 30.4}]
set base_y $decap_y0
rect m5 [expr {$decap_x0 + 0.48}] [expr {$top_y + 1.6}] [expr {$decap_x0 + 2 * $pitch_x + 30.32}] [expr {$top_y + 3.2}]
rect m5 [expr {$decap_x0 + 32.0}] [expr {$base_y - 3.2}] [expr {$decap_x0 + 2 * $pitch_x + 33.6}] [expr {$base_y - 1.6}]
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$decap_x0 + $column * $pitch_x}]
    rect m5 [expr {$x + 0.48}] [expr {$top_y - 1.2}] [expr {$x + 30.32}] [expr {$top_y + 1.7}]
    rect m5 [expr {$x + 32.0}] [expr {$base_y - 1.7}] [expr {$x + 33.6}] [expr {$base_y + 0.1}]
}

# Met3 up to met5 on a 1.6 um pad
proc up5 {x y} {
    via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    at [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    sky130::via4_draw
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# vss: Ccas bottom plate across to the first column's bottom plates
rect m3 75.9 -1.0 [expr {$decap_x0 + 0.5}] 1.0

# vdd: Cb2 bottom plate out to a met4 riser beside the array, which drops to
# the met5 bar below it. The met4 bottom plates take no wire of their own.
set yv [expr {$decap_y0 + 2 * $pitch_y + 32.0}]
set yb [expr {$base_y - 2.4}]
rect m3 75.9 [expr {$yv - 1.0}] 91.1 [expr {$yv + 1.0}]
via3 90.2 [expr {$yv - 0.3}] 90.8 [expr {$yv + 0.3}]
rect m4 89.9 [expr {$yb - 0.8}] 91.1 [expr {$yv + 0.3}]
up5 90.5 $yb
rect m5 89.7 [expr {$yb - 0.8}] [expr {$decap_x0 + 33.6}] [expr {$yb + 0.8}]

# Damping resistor, turned so that its heads run up the gap
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_po xrdec w 24 l 4 guard 0
select cell xrdec
rotate 90
move to [um 80.0] [um -36.0]
set res_box [box values]
select clear
set res_left [expr {[lindex $res_box 0] * 0.005 + 1.07}]
set res_right [expr {[lindex $res_box 2] * 0.005 - 1.07}]

# vss: Cb1 bottom plate to the left head
rect m3 75.9 -25.0 [expr {$res_left + 0.45}] -23.0
foreach y {-24.5 -23.5} { stack $res_left $y 3 }
rect m2 [expr {$res_left - 0.45}] -25.0 [expr {$res_left + 0.45}] -23.0

# plate: right head up to met5 and across to the first column's top plate
foreach y {-24.5 -23.5} { stack $res_right $y 3 }
rect m2 [expr {$res_right - 0.45}] -25.0 [expr {$res_right + 0.45}] -23.0
rect m3 [expr {$res_right - 0.45}] -25.0 [expr {$res_right + 1.5}] -23.0
up5 [expr {$res_right + 1.0}] -24.0
rect m5 [expr {$res_right + 0.2}] -24.8 [expr {$decap_x0 + 1.5}] -23.2

gds write [file join $root build/layout/lna_core.gds]
quit -noprompt
