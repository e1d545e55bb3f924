# ============================================================================
# wigmat_split.tcl: terminations and RC-CR quadrature split
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set split_term_l     2.4
set split_series_l   25.2
# RR is shorter than RI by the length that balances the largest positive
# and negative zc_corners errors on the extracted core (design notes)
set split_shunt_l    23.0
set split_cap_w      13.2
set split_res_w      5.73
set split_res_gap    1.0
set split_wide       1.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Each half is drawn in distances from the centre line, d, so the right half
# is the mirror image of the left.
proc split_x {side d} {
    return [expr {$::split_centre + $side * $d}]
}

# lower-left x of a device that spans d_near to d_near + width
proc split_left {side d_near width} {
    if {$side < 0} {
        return [expr {$::split_centre - $d_near - $width}]
    }
    return [expr {$::split_centre + $d_near}]
}

proc split_round {values} {
    return [lmap v $values {expr {round($v * 1000) / 1000.0}}]
}

# centres of the two metal1 heads of a vertical res_high_po
proc split_heads {bb} {
    lassign $bb x1 y1 x2 y2
    set reach [expr {0.06 + 2.045 / 2.0}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + $reach}] [expr {$y2 - $reach}]]
}

proc split_resistor {name side d_near y l} {
    set x [split_left $side $d_near $::split_res_w]
    return [device $name sky130_fd_pr__res_high_po_5p73 $x $y l $l guard 0]
}

# The MIM generator puts the cap off centre with a bottom-plate strip on one
# side, so the right-hand cap is flipped to keep the halves mirror images.
proc split_cap {name side d_near y} {
    set width [expr {$::split_cap_w + 1.86}]
    set x [split_left $side $d_near $width]
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $::split_cap_w l $::split_cap_w
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    return [split_round [bbox $name]]
}

# ----------------------------------------------------------------------------
# One half: terminations, series resistor with dummy, cap
# ----------------------------------------------------------------------------
# side -1 draws the incident half (RI series, CI shunt), side 1 the reflected
# half (CR series, RR shunt).
proc split_half {side} {
    set w     $::split_res_w
    set gap   $::split_res_gap
    set wide  $::split_wide
    set pitch [expr {$w + $gap}]
    if {$side < 0} {
        set units {RT1 RT2 RT3 RT4}
        set series RI
        set dummy  RDI
        set cap    CI
    } else {
        set units {RT5 RT6 RT7 RT8}
        set series RR
        set dummy  RDR
        set cap    CR
    }

    # termination units
    set y_term 1.0
    set d 0.5
    foreach unit $units {
        set bb [split_resistor $unit $side $d $y_term $::split_term_l]
        set d [expr {$d + $pitch}]
    }
    lassign [split_heads $bb] - term_low term_high
    set term_end [expr {$d - $gap}]
    set term_top [lindex $bb 3]

    # sample bar on the top heads, return bar on the bottom heads
    rect metal1 [split_x $side 0.5] [expr {$term_high - 1.0225}] \
        [split_x $side $term_end] [expr {$term_high + 1.0225}]
    rect metal1 [split_x $side 0.5] [expr {$term_low - 1.0225}] \
        [split_x $side 28.6] [expr {$term_low + 1.0225}]

    # series resistor and its dummy above the first two units
    # RR is drawn shorter with its top head level with RI's, so that the
    # output runs stay mirror images
    set y_series [expr {$term_top + $gap}]
    set l_res [expr {$side < 0 ? $::split_series_l : $::split_shunt_l}]
    set y_res [expr {$y_series + $::split_series_l - $l_res}]
    set bb_series [split_resistor $series $side 0.5 $y_res $l_res]
    set bb_dummy  [split_resistor $dummy $side [expr {0.5 + $pitch}] $y_res $l_res]
    lassign [split_heads $bb_series] x_series series_low series_high
    lassign [split_heads $bb_dummy] x_dummy dummy_low dummy_high

    # dummy tied to the sample at both ends
    rect metal1 [split_x $side [expr {0.5 + $pitch}]] [expr {$term_high + 1.0}] \
        [split_x $side [expr {0.5 + $pitch + $w}]] [expr {$dummy_low}]
    rect metal1 [split_x $side [expr {0.5 + $pitch + $w - 0.45}]] $term_high \
        [split_x $side [expr {0.5 + $pitch + $w - 0.05}]] $dummy_high

    # cap above the last two units
    set d_cap [expr {0.5 + 2 * $pitch + 0.2}]
    set bb_cap [split_cap $cap $side $d_cap [expr {$y_series + 1.4}]]
    lassign $bb_cap cx1 cy1 cx2 cy2
    set x_plate [expr {$side < 0 ? $cx1 + 0.2 + $::split_cap_w / 2.0 \
                                 : $cx2 - 0.2 - $::split_cap_w / 2.0}]

    # output: series head to the cap in metal3, the same path on both sides
    set y_top [expr {[lindex $bb_series 3] + 2.0}]
    set y_run [expr {$y_top - $wide / 2.0}]
    via metal1 metal3 $x_series $series_high $wide
    path metal3 $wide [list $x_series $series_high $x_series $y_run $x_plate $y_run \
        $x_plate [expr {$cy2 + 2.0}]]

    # pin wires at the bottom edge
    set x_sample [split_x $side 24.0]
    set x_return [split_x $side 28.0]
    via metal1 metal2 $x_sample $term_high $wide
    wire metal2 $wide $x_sample 0 $x_sample $term_high
    via metal1 metal2 $x_return $term_low $wide
    wire metal2 $wide $x_return 0 $x_return $term_low

    if {$side < 0} {
        # series resistor fed from the sample bar
        rect metal1 [split_x $side 0.5] $term_high [split_x $side [expr {0.5 + $w}]] $series_low

        # top plate: metal4 stub up to the output, bottom plate to the return
        via metal3 metal4 $x_plate [expr {$cy2 + 2.0}] $wide
        wire metal4 $wide $x_plate [expr {$cy2 - 1.0}] $x_plate [expr {$cy2 + 2.0}]
        via metal2 metal3 $x_return $term_low $wide
        wire metal3 $wide $x_return $term_low $x_return [expr {$cy1 + 1.0}]
    } else {
        # shunt resistor returned under the sample bar in metal2
        via metal1 metal2 $x_series $series_low $wide
        wire metal2 $wide $x_series $term_low $x_series $series_low
        via metal1 metal2 $x_series $term_low $wide

        # output on the top plate as in the incident half, so that the bottom
        # plate's substrate capacitance sits on the low-impedance sample bar
        # and not on SREF
        via metal3 metal4 $x_plate [expr {$cy2 + 2.0}] $wide
        wire metal4 $wide $x_plate [expr {$cy2 - 1.0}] $x_plate [expr {$cy2 + 2.0}]
        via metal1 metal3 $x_plate $term_high $wide
        wire metal3 $wide $x_plate $term_high $x_plate [expr {$cy1 + 1.0}]
    }
    return [list $y_top $x_sample $x_return $x_plate]
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
proc draw_wigmat_split {} {
    set ::split_centre 30.5

    set left  [split_half -1]
    set right [split_half 1]
    lassign $left y_top x_inc x_inc_rtn x_sinc
    lassign $right - x_ref x_ref_rtn x_sref
    set y_pin [expr {$y_top - 0.2}]

    # ports
    pin INC     metal2 $x_inc     0.2 1
    pin INC_RTN metal2 $x_inc_rtn 0.2 2
    pin REF     metal2 $x_ref     0.2 3
    pin REF_RTN metal2 $x_ref_rtn 0.2 4
    pin SINC    metal3 $x_sinc    $y_pin 5
    pin SREF    metal3 $x_sref    $y_pin 6
}
