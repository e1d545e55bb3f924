# ============================================================================
# wigmat_limiter.tcl: three-stage AC-coupled differential limiter
# ============================================================================

namespace eval limiter {

    # ------------------------------------------------------------------------
    # Device sizes, one entry per stage
    # ------------------------------------------------------------------------
    # W is the total over all fingers, as in the schematic. Every nf must be
    # even, because each device is drawn as two mirrored halves. The fourth
    # row entry is the output followers.
    variable pair_w       {10.0   12.0   16.0   24.0}
    variable pair_nf      {4      6      8      4}
    variable dummy_w      {9.0    10.5   14.0   21.0}
    variable dummy_nf     {4      6      8      4}
    variable pair_l       {0.18   0.18   0.15   0.15}
    variable load_l       {16.53  15.9   4.68}
    variable bias_l       {30.0   14.9   12.71}
    variable tail_w       {69.0   73.0   194.0}
    variable tail_nf      {14     16     40}
    variable follower_l   8.2
    variable tail_l       0.5
    variable mirror_w     5.0
    variable couple_side  10.0
    variable decap_side   15.0

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    variable height       51.0
    variable rail         2.4
    variable row_y        22.0
    variable tail_bottom  2.8
    variable ring_gap     0.3
    variable bus_w        0.3
    variable strip_via    0.26
    variable cap_gap      1.3
    variable cap_clear    1.45
    variable sd_step      0.6
    variable vcm_y        47.8
    variable column_gap   1.2
    variable follower_gap 4.2

    # ------------------------------------------------------------------------
    # Generator geometry, measured from Magic's bounding box
    # ------------------------------------------------------------------------
    # The box lies 0.18 um outside the guard ring. A MOS has its first strip
    # 0.835 um in, its diffusion 1.05 um in (0.74 um at a side without gate
    # contacts), and gate pads 0.16 to 0.39 um beyond the diffusion. A
    # resistor's box is l + 5.82 um tall and w + 1.66 um wide, with its
    # contact heads centred 1.9125 um in from either end.
    variable inset        0.18
    variable strip_inset  0.835
    variable diff_inset   1.05
    variable open_inset   0.74
    variable pad_near     0.16
    variable pad_far      0.39
    variable res_ends     5.82
    variable res_sides    1.66
    variable head_inset   1.9125
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc limiter::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Tap is painted across the gap between two guard rings, because their
# implants would otherwise leave a sliver below the implant spacing rule.
proc limiter::join_rings {left right} {
    variable inset
    lassign $left  lx0 ly0 lx1 ly1
    lassign $right rx0 ry0 rx1 ry1
    set bottom [expr {max($ly0, $ry0) + $inset}]
    set top    [expr {min($ly1, $ry1) - $inset}]
    rect psd [expr {$lx1 - $inset - 0.1}] $bottom [expr {$rx0 + $inset + 0.1}] $top
}

# source/drain strip and finger centres of a placed MOS
proc limiter::strips {bb nf} {
    variable strip_inset
    lassign $bb x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 2 * $strip_inset) / $nf}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend xs [expr {$x0 + $strip_inset + $j * $pitch}]
    }
    return $xs
}

proc limiter::fingers {bb nf} {
    set xs [strips $bb $nf]
    set out {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend out [expr {([lindex $xs $j] + [lindex $xs [expr {$j + 1}]]) / 2.0}]
    }
    return $out
}

# even strips are sources; a mirrored half counts from its right end
proc limiter::is_source {j nf mirrored} {
    if {$mirrored} { set j [expr {$nf - $j}] }
    return [expr {$j % 2 == 0}]
}

# via from a source/drain strip to a bus; the strip is narrower than the
# via, so m1 is widened to enclose it
proc limiter::strip_via {x y} {
    variable strip_via
    set half [expr {$strip_via / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    via metal1 metal2 $x $y $strip_via
}

# ties a dummy resistor or MOS ring to its m1 at (x, y) on the ring
proc limiter::ring_tie {x y} {
    via locali metal1 $x $y 0.3
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
proc limiter::rails {width} {
    variable height
    variable rail
    foreach {bottom top} [list 0 $rail [expr {$height - $rail}] $height] {
        rect metal1 0 $bottom $width $top
        rect metal2 0 $bottom $width $top
        rect via1 0.3 [expr {$bottom + 0.3}] [expr {$width - 0.3}] [expr {$top - 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Input pair row of one stage
# ----------------------------------------------------------------------------
# Order: dummy, inner dummy, pair P, pair N, inner dummy, then the mirror
# image. P devices take their gate from the top bus, N devices from the bottom
# one. The inner dummies are shorted to VSS: as drain-to-gate neutralisers
# their junctions loaded the stage nodes more than they relieved them. The
# drain buses run on to the next column. Returns a dict of the row's edges,
# bus heights and centre.
proc limiter::pair_row {stage x_start} {
    variable pair_w
    variable pair_nf
    variable dummy_w
    variable dummy_nf
    variable pair_l
    variable row_y
    variable ring_gap
    variable inset
    variable bus_w
    variable sd_step
    variable column_gap
    variable diff_inset
    variable pad_near
    variable pad_far

    set k [expr {$stage - 1}]
    set finger_pair    [snap [expr {[lindex $pair_w $k] / [lindex $pair_nf $k]}]]
    set finger_dummy   [snap [expr {[lindex $dummy_w $k] / [lindex $dummy_nf $k]}]]
    set half_pair      [expr {[lindex $pair_nf $k] / 2}]
    set half_dummy     [expr {[lindex $dummy_nf $k] / 2}]

    set half [list \
        [list dummy     $finger_dummy   $half_dummy] \
        [list dummy     $finger_dummy   $half_dummy] \
        [list pair_p    $finger_pair    $half_pair] \
        [list pair_n    $finger_pair    $half_pair] \
        [list dummy     $finger_dummy   $half_dummy]]
    set order [concat $half [lreverse $half]]

    # placement
    set x $x_start
    set placed {}
    set half_height 0
    set i 0
    foreach item $order {
        lassign $item role w nf
        set y [expr {$row_y - $w / 2.0 - $diff_inset}]
        set bb [device stage${stage}_m$i sky130_fd_pr__nfet_01v8_lvt $x $y \
            w $w l [lindex $pair_l $k] nf $nf guard 1]
        lappend placed [list $role $nf $bb [expr {$i >= 5}]]
        set half_height [expr {max($half_height, $w / 2.0 + $diff_inset - $inset)}]
        set x [expr {[lindex $bb 2] - 2 * $inset + $ring_gap}]
        incr i
    }
    for {set i 0} {$i < 9} {incr i} {
        join_rings [lindex $placed $i 2] [lindex $placed [expr {$i + 1}] 2]
    }

    set gate_top    [expr {$row_y + $half_height + 0.45}]
    set gate_bottom [expr {$row_y - $half_height - 0.45}]
    set drain_p     [expr {$row_y + $sd_step}]
    set drain_n     [expr {$row_y - $sd_step}]
    set row_x0      [lindex $placed 0 2 0]
    set row_x1      [lindex $placed 9 2 2]
    set inner_x0    [lindex $placed 1 2 0]
    set inner_x1    [lindex $placed 8 2 2]
    set x_exit      [expr {$row_x1 + $column_gap}]

    # wiring of each half device
    foreach item $placed {
        lassign $item role nf bb mirrored
        lassign $bb x0 y0 x1 y1
        set xs [strips $bb $nf]
        set xf [fingers $bb $nf]
        set diff_top    [expr {$y1 - $diff_inset}]
        set diff_bottom [expr {$y0 + $diff_inset}]

        if {$role eq "dummy"} {
            if {$mirrored} {
                rect metal1 [expr {[lindex $xs 0] - 0.115}] [expr {$diff_bottom - $pad_far}] \
                    [expr {$x1 - $inset}] [expr {$diff_top + $pad_far}]
                ring_tie [expr {$x1 - $inset - 0.085}] $row_y
            } else {
                rect metal1 [expr {$x0 + $inset}] [expr {$diff_bottom - $pad_far}] \
                    [expr {[lindex $xs end] + 0.115}] [expr {$diff_top + $pad_far}]
                ring_tie [expr {$x0 + $inset + 0.085}] $row_y
            }
            continue
        }

        # sources and drains
        for {set j 0} {$j <= $nf} {incr j} {
            set source [is_source $j $nf $mirrored]
            switch $role {
                pair_p    { set y [expr {$source ? $row_y : $drain_n}] }
                pair_n    { set y [expr {$source ? $row_y : $drain_p}] }
            }
            strip_via [lindex $xs $j] $y
        }

        # gate bars, joined on the outer side of the ring
        set joint [expr {$mirrored ? $x1 - $inset - 0.085 : $x0 + $inset + 0.085}]
        set bar_x0 [expr {min($joint, [lindex $xf 0] - 0.145)}]
        set bar_x1 [expr {max($joint, [lindex $xf end] + 0.145)}]
        set bar_top    [expr {$diff_top + ($pad_near + $pad_far) / 2.0}]
        set bar_bottom [expr {$diff_bottom - ($pad_near + $pad_far) / 2.0}]
        rect metal1 $bar_x0 [expr {$diff_top + $pad_near}] $bar_x1 [expr {$diff_top + $pad_far}]
        rect metal1 $bar_x0 [expr {$diff_bottom - $pad_far}] $bar_x1 [expr {$diff_bottom - $pad_near}]
        if {$role eq "pair_p"} {
            wire metal1 0.23 $joint $bar_bottom $joint $gate_top
            via metal1 metal2 $joint $gate_top
        } else {
            wire metal1 0.23 $joint $gate_bottom $joint $bar_top
            via metal1 metal2 $joint $gate_bottom
        }
    }

    # buses
    wire metal2 $bus_w [expr {$row_x0 - 0.8}] $gate_top    $inner_x1 $gate_top
    wire metal2 $bus_w [expr {$row_x0 - 0.8}] $gate_bottom $inner_x1 $gate_bottom
    wire metal2 $bus_w $inner_x0 $row_y   $inner_x1 $row_y
    wire metal2 $bus_w $inner_x0 $drain_p $x_exit $drain_p
    wire metal2 $bus_w $inner_x0 $drain_n $x_exit $drain_n
    via metal2 metal3 [expr {$row_x0 - 0.6}] $gate_top
    via metal2 metal3 [expr {$row_x0 - 0.6}] $gate_bottom

    set centre [expr {([lindex $placed 4 2 2] + [lindex $placed 5 2 0]) / 2.0}]
    return [dict create x0 $row_x0 x1 $row_x1 centre $centre \
        gate_top $gate_top gate_bottom $gate_bottom drain_p $drain_p drain_n $drain_n]
}

# ----------------------------------------------------------------------------
# Tail mirror row
# ----------------------------------------------------------------------------
# Order: dummy, M15, M10, M5 halves, the IBIAS diode in the middle, then the
# mirror image. Returns the TAIL bus heights and the IBIAS bus height.
proc limiter::tail_row {x_centre} {
    variable tail_w
    variable tail_nf
    variable tail_l
    variable mirror_w
    variable tail_bottom
    variable ring_gap
    variable inset
    variable rail
    variable diff_inset
    variable open_inset
    variable pad_near
    variable pad_far

    set half {}
    foreach stage {3 2 1} {
        set k [expr {$stage - 1}]
        set nf [lindex $tail_nf $k]
        lappend half [list $stage [snap [expr {[lindex $tail_w $k] / $nf}]] [expr {$nf / 2}]]
    }
    set outer [lindex $half 0 1]
    set order [concat [list [list dummy $outer 2]] $half [list [list diode $mirror_w 1]] \
        [lreverse $half] [list [list dummy $outer 2]]]

    # widths are known only after placing, so place at 0 and shift
    set x 0
    set placed {}
    set i 0
    foreach item $order {
        lassign $item role w nf
        set bb [device tail_m$i sky130_fd_pr__nfet_01v8 $x [expr {$tail_bottom - $inset}] \
            w $w l $tail_l nf $nf guard 1 botc 0]
        lappend placed [list $role $nf $bb [expr {$i > 4}] tail_m$i]
        set x [expr {[lindex $bb 2] - 2 * $inset + $ring_gap}]
        incr i
    }
    set shift [snap [expr {$x_centre - ([lindex $placed end 2 2] + [lindex $placed 0 2 0]) / 2.0}]]
    set moved {}
    foreach item $placed {
        lassign $item role nf bb mirrored name
        select cell $name
        move e ${shift}um
        select clear
        set bb [list [expr {[lindex $bb 0] + $shift}] [lindex $bb 1] \
            [expr {[lindex $bb 2] + $shift}] [lindex $bb 3]]
        lappend moved [list $role $nf $bb $mirrored]
    }
    set placed $moved
    for {set i 0} {$i < 8} {incr i} {
        join_rings [lindex $placed $i 2] [lindex $placed [expr {$i + 1}] 2]
    }

    set ring_top 0
    foreach item $placed {
        set ring_top [expr {max($ring_top, [lindex $item 2 3] - $inset)}]
    }
    set bias_y [expr {$ring_top + 0.5}]
    set diff_bottom [expr {$tail_bottom - $inset + $open_inset}]
    set tail_y [dict create 1 [expr {$diff_bottom + 1.0}] 2 [expr {$diff_bottom + 2.0}] \
        3 [expr {$diff_bottom + 3.0}]]

    foreach item $placed {
        lassign $item role nf bb mirrored
        lassign $bb x0 y0 x1 y1
        set xs [strips $bb $nf]
        set xf [fingers $bb $nf]
        set diff_top   [expr {$y1 - $diff_inset}]
        set pad_bottom [expr {$diff_top + $pad_near}]
        set pad_top    [expr {$diff_top + $pad_far}]

        if {$role eq "dummy"} {
            rect metal1 [expr {[lindex $xs 0] - 0.115}] [expr {$rail / 2}] \
                [expr {[lindex $xs end] + 0.115}] $pad_top
            foreach xstrip $xs { ring_tie $xstrip [expr {$y0 + $inset + 0.085}] }
            continue
        }

        for {set j 0} {$j <= $nf} {incr j} {
            set xstrip [lindex $xs $j]
            if {[is_source $j $nf $mirrored]} {
                wire metal1 0.23 $xstrip [expr {$rail / 2}] $xstrip $diff_bottom
                ring_tie $xstrip [expr {$y0 + $inset + 0.085}]
            } elseif {$role eq "diode"} {
                rect metal1 [expr {$xstrip - 0.115}] [expr {$diff_top - 0.2}] \
                    [expr {$xstrip + 0.115}] $pad_top
                rect metal1 [lindex $xf 0] $pad_bottom [expr {$xstrip + 0.115}] $pad_top
            } else {
                strip_via $xstrip [dict get $tail_y $role]
            }
        }

        rect metal1 [expr {[lindex $xf 0] - 0.23}] $pad_bottom [expr {[lindex $xf end] + 0.23}] $pad_top
        set xc [lindex $xf [expr {[llength $xf] / 2}]]
        wire metal1 0.3 $xc [expr {$pad_bottom + 0.15}] $xc $bias_y
        via metal1 metal2 $xc $bias_y
    }

    return [dict create x0 [lindex $placed 0 2 0] x1 [lindex $placed end 2 2] \
        bias_y $bias_y tail_y $tail_y]
}

# ----------------------------------------------------------------------------
# Resistor pairs
# ----------------------------------------------------------------------------
# dummy, P, N, dummy side by side with their rings joined. Returns the centre
# x of P and N and the centres of their bottom and top contact heads.
proc limiter::resistor_pair {prefix model l x_start y0} {
    variable ring_gap
    variable inset
    variable head_inset

    set x $x_start
    set placed {}
    foreach role {dummy p n dummy} i {0 1 2 3} {
        set bb [device ${prefix}_r$i sky130_fd_pr__$model $x $y0 l $l]
        lappend placed [list $role $bb]
        set x [expr {[lindex $bb 2] - 2 * $inset + $ring_gap}]
    }
    for {set i 0} {$i < 3} {incr i} {
        join_rings [lindex $placed $i 1] [lindex $placed [expr {$i + 1}] 1]
    }

    set result [dict create x1 [lindex $placed 3 1 2]]
    foreach item $placed i {0 1 2 3} {
        lassign $item role bb
        lassign $bb x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2.0}]
        set bottom [expr {$y0 + $head_inset}]
        set top    [expr {$y1 - $head_inset}]
        if {$role eq "dummy"} {
            wire metal1 0.25 $xc $bottom $xc $top
            set ring [expr {$i == 0 ? $x0 + $inset + 0.085 : $x1 - $inset - 0.085}]
            wire metal1 0.25 $ring $bottom $xc $bottom
            ring_tie $ring $bottom
        } else {
            dict set result $role $xc
            dict set result bottom $bottom
            dict set result top $top
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Places a MIM with the lower-left corner of its bottom plate at (x, y) and
# brings its top plate out on the left to a via stack at (x - cap_clear,
# stub_y). Other metal3 must keep 1.2 um from a bottom plate and 1.34 um from
# the MIM layer itself.
proc limiter::mim {name side x y stub_y} {
    variable cap_clear
    set bb [device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side]
    set via_x [expr {$x - $cap_clear}]
    rect metal4 [expr {$via_x - 0.2}] [expr {$stub_y - 0.2}] [expr {$x + 0.9}] [expr {$stub_y + 0.2}]
    via metal3 metal4 $via_x $stub_y
    rect metal3 [expr {$via_x - 0.3}] [expr {$stub_y - 0.3}] [expr {$via_x + 0.3}] [expr {$stub_y + 0.3}]
    return $bb
}

# ----------------------------------------------------------------------------
# Output followers
# ----------------------------------------------------------------------------
# A pair row whose common bus is VDDA, whose gates take stage 3's drains
# crossed over (D3N to the top bus, D3P to the bottom one), so that its own
# drain buses come out as OUT and OUTB at the heights of stage 3's. The load
# resistors hang below it from the VSS rail. Returns the row's dict.
proc limiter::followers {stage3 x_start} {
    variable follower_l
    variable height
    variable rail
    variable row_y
    variable bus_w
    variable inset
    variable res_sides

    set row [pair_row 4 $x_start]
    set x_up   [expr {$x_start - 2.6}]
    set x_down [expr {$x_start - 1.6}]
    set gate_x [expr {[dict get $row x0] - 0.6}]

    # stage 3's drains to the follower gates
    set d3n [dict get $stage3 drain_n]
    set d3p [dict get $stage3 drain_p]
    wire metal2 $bus_w [dict get $stage3 x1] $d3n $x_up $d3n
    wire metal2 $bus_w [dict get $stage3 x1] $d3p $x_down $d3p
    via metal2 metal3 $x_up $d3n
    via metal2 metal3 $x_down $d3p
    path metal3 $bus_w [list $x_up $d3n $x_up [dict get $row gate_top] $gate_x [dict get $row gate_top]]
    path metal3 $bus_w [list $x_down $d3p $x_down [dict get $row gate_bottom] $gate_x [dict get $row gate_bottom]]

    # common drains up to VDDA
    set xc [dict get $row centre]
    set top [expr {$height - $rail / 2.0}]
    via metal2 metal3 $xc $row_y
    via metal2 metal3 $xc $top
    wire metal3 $bus_w $xc $row_y $xc $top

    # loads from the VSS rail
    set group [expr {4 * (0.69 + $res_sides) - 3 * (2 * $inset - 0.3)}]
    set load [resistor_pair follower res_high_po_0p69 $follower_l \
        [snap [expr {$xc - $group / 2.0}]] [expr {$rail + 0.3 - $inset}]]
    foreach side {p n} {
        set xr [dict get $load $side]
        wire metal1 1.0 $xr [dict get $load bottom] $xr [expr {$rail / 2.0}]
        set out [dict get $row drain_$side]
        via metal1 metal3 $xr [dict get $load top]
        via metal2 metal3 $xr $out
        wire metal3 $bus_w $xr [dict get $load top] $xr $out
    }
    return $row
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
proc draw_wigmat_limiter {} {
    limiter::draw
}

proc limiter::draw {} {
    variable follower_gap
    variable bias_l
    variable load_l
    variable couple_side
    variable decap_side
    variable height
    variable rail
    variable row_y
    variable vcm_y
    variable column_gap
    variable inset
    variable bus_w
    variable cap_gap
    variable cap_clear
    variable res_ends
    variable res_sides
    variable head_inset

    set couple_h [expr {$couple_side + 0.4}]
    set decap_h  [expr {$decap_side + 0.4}]
    set res_top  [expr {$height - $rail - 0.3 + $inset}]
    set upper_y  [expr {$row_y + $cap_gap / 2.0}]
    set lower_y  [expr {$row_y - $cap_gap / 2.0 - $couple_h}]
    set in_y     [expr {$upper_y + $couple_h / 2.0}]
    set inb_y    [expr {$lower_y + $couple_h / 2.0}]

    # input coupling
    set cap_x [expr {$cap_clear + 0.5}]
    set c1 [mim c1 $couple_side $cap_x $upper_y $in_y]
    set c2 [mim c2 $couple_side $cap_x $lower_y $inb_y]
    wire metal3 0.4 0.2 $in_y  [expr {$cap_x - $cap_clear}] $in_y
    wire metal3 0.4 0.2 $inb_y [expr {$cap_x - $cap_clear}] $inb_y
    set gate_from [list [expr {[lindex $c1 2] - 0.5}]]

    set y0 [expr {$res_top - [lindex $bias_l 0] - $res_ends}]
    set bias [list [resistor_pair bias1 res_high_po_0p35 [lindex $bias_l 0] \
        [expr {[lindex $c1 2] + 1.0}] $y0]]
    set x [expr {[dict get [lindex $bias 0] x1] + $column_gap}]

    # stages, each followed by its coupling pair and the next bias pair
    set rows {}
    foreach stage {1 2 3} {
        set row [pair_row $stage $x]
        lappend rows $row
        set stub_x [expr {[dict get $row x1] + $column_gap}]
        if {$stage == 3} break

        set cap_x [expr {$stub_x + $cap_clear}]
        set cp [mim c[expr {2 * $stage + 1}] $couple_side $cap_x $upper_y $in_y]
        mim c[expr {2 * $stage + 2}] $couple_side $cap_x $lower_y $inb_y
        via metal2 metal3 $stub_x [dict get $row drain_p]
        via metal2 metal3 $stub_x [dict get $row drain_n]
        wire metal3 $bus_w $stub_x [dict get $row drain_p] $stub_x $in_y
        wire metal3 $bus_w $stub_x [dict get $row drain_n] $stub_x $inb_y
        lappend gate_from [expr {[lindex $cp 2] - 0.5}]

        lappend bias [resistor_pair bias[expr {$stage + 1}] res_high_po_0p35 \
            [lindex $bias_l $stage] [expr {[lindex $cp 2] + 1.0}] [expr {$row_y - $head_inset}]]
        set x [expr {[dict get [lindex $bias end] x1] + $column_gap}]
    }

    # tail mirror under the middle stage
    set tail [tail_row [dict get [lindex $rows 1] centre]]
    set bias_y [dict get $tail bias_y]

    # decoupling column: IBIAS below the outputs, VCM above
    set cap_x [expr {$stub_x + $cap_clear}]
    set c7 [mim c7 $decap_side $cap_x [expr {$row_y - 1.0 - $decap_h}] $bias_y]
    set c8 [mim c8 $decap_side $cap_x [expr {$row_y + 1.0}] [expr {$row_y + 1.0 + $decap_h / 2.0}]]
    set width [expr {[lindex $c7 2] + 1.0}]
    via metal2 metal3 $stub_x $bias_y
    wire metal3 $bus_w $stub_x [expr {$row_y + 1.0 + $decap_h / 2.0}] $stub_x $vcm_y
    rect metal3 [expr {[lindex $c7 0] + 1.0}] 0.3 [expr {[lindex $c7 2] - 1.0}] [lindex $c7 1]
    rect via2 [expr {[lindex $c7 0] + 1.2}] 0.5 [expr {[lindex $c7 2] - 1.2}] [expr {$rail - 0.5}]
    rect metal3 [expr {[lindex $c7 2] - 3.0}] [expr {[lindex $c7 3] - 0.5}] \
        [lindex $c7 2] [expr {[lindex $c8 1] + 0.5}]

    # tails
    foreach stage {1 2 3} row $rows {
        set xc [dict get $row centre]
        set y [dict get $tail tail_y $stage]
        wire metal2 $bus_w [expr {min($xc, [dict get $tail x0] + 1.0)}] $y \
            [expr {max($xc, [dict get $tail x1] - 1.0)}] $y
        via metal2 metal3 $xc $row_y
        via metal2 metal3 $xc $y
        wire metal3 $bus_w $xc $row_y $xc $y
    }

    # loads, hanging from VDDA
    foreach stage {1 2 3} row $rows {
        set l [lindex $load_l [expr {$stage - 1}]]
        set group [expr {4 * (1.41 + $res_sides) - 3 * (2 * $inset - 0.3)}]
        set load [resistor_pair load$stage res_high_po_1p41 $l \
            [snap [expr {[dict get $row centre] - $group / 2.0}]] [expr {$res_top - $l - $res_ends}]]
        foreach side {p n} {
            set xr [dict get $load $side]
            wire metal1 1.0 $xr [dict get $load top] $xr [expr {$height - $rail / 2.0}]
            set bottom [dict get $load bottom]
            set drain [dict get $row drain_$side]
            via metal1 metal3 $xr $bottom
            via metal2 metal3 $xr $drain
            wire metal3 $bus_w $xr $bottom $xr $drain
        }
    }

    # bias pairs: gates below, VCM above
    foreach pair $bias row $rows from $gate_from {
        foreach side {p n} gate {gate_top gate_bottom} {
            set xr [dict get $pair $side]
            set bottom [dict get $pair bottom]
            set y [dict get $row $gate]
            via metal1 metal2 $xr $bottom
            wire metal2 $bus_w $xr $bottom $xr $y
            via metal2 metal3 $xr $y
            via metal1 metal3 $xr [dict get $pair top]
            wire metal3 $bus_w $xr [dict get $pair top] $xr $vcm_y
        }
        foreach gate {gate_top gate_bottom} {
            wire metal3 $bus_w $from [dict get $row $gate] \
                [expr {[dict get $row x0] - 0.6}] [dict get $row $gate]
        }
    }

    # global nets
    set half [expr {$bus_w / 2.0}]
    set edge [expr {$width - $half}]
    wire metal3 $bus_w $half $vcm_y $stub_x $vcm_y
    wire metal2 $bus_w $half $bias_y $stub_x $bias_y
    set last [followers [lindex $rows end] [expr {$width + $follower_gap}]]
    set width [expr {[dict get $last x1] + $column_gap + 0.5}]
    set edge [expr {$width - $half}]
    wire metal2 $bus_w [dict get $last x1] [dict get $last drain_p] $edge [dict get $last drain_p]
    wire metal2 $bus_w [dict get $last x1] [dict get $last drain_n] $edge [dict get $last drain_n]
    rails $width

    # ports
    set edge [expr {$width - 0.1}]
    pin IN    metal3 0.1   $in_y                    1
    pin INB   metal3 0.1   $inb_y                   2
    pin OUT   metal2 $edge [dict get $last drain_p] 3
    pin OUTB  metal2 $edge [dict get $last drain_n] 4
    pin VCM   metal3 0.1   $vcm_y                   5
    pin IBIAS metal2 0.1   $bias_y                  6
    pin VDDA  metal2 0.15  [expr {$height - $rail / 2.0}] 7
    pin VSS   metal2 0.15  [expr {$rail / 2.0}]     8
}
