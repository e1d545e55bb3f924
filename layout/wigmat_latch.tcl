# ============================================================================
# wigmat_latch.tcl: StrongARM comparator and NOR SR latch
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Each matched device is drawn as units in parallel: W = finger w x nf x units.
set latch_in_w       7.5
set latch_in_l       0.5
set latch_in_nf      2
set latch_in_units   2
set latch_xn_w       4.875
set latch_xn_l       0.15
set latch_xp_w       4.875
set latch_xp_l       0.15
set latch_x_units    4
set latch_tail_w     1.0
set latch_tail_l     0.5
set latch_reset_w    1.0
set latch_l          0.15

# logic columns: pfet w, nfet w
set latch_inv_in     {0.42 1.0}
set latch_nor        {2.0 0.5}
set latch_drive      {2.0 1.0}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# strip k of a placed device to a metal2 bus at y
proc latch_tap {fet k y} {
    via metal1 metal2 [lindex [dict get $fet strips] $k] $y 0.32
}

# joins the gate pads of a multi-finger device on metal1
proc latch_pads {fet} {
    set gates [dict get $fet gates]
    set y [dict get $fet pad]
    rect metal1 [expr {[lindex $gates 0] - 0.15}] [expr {$y - 0.115}] \
        [expr {[lindex $gates end] + 0.15}] [expr {$y + 0.115}]
}

# shorts every terminal of a dummy and runs metal1 to the rail at y_rail
proc latch_dummy {fet y_rail} {
    fet_short $fet
    set strips [dict get $fet strips]
    foreach x $strips {
        wire metal1 0.23 $x [dict get $fet yb] $x $y_rail
    }
}

proc latch_bus {y x1 x2} {
    wire metal2 0.3 $x1 $y $x2 $y
}

# ----------------------------------------------------------------------------
# Logic column: pfet over nfet with a common gate
# ----------------------------------------------------------------------------
# side -1 is the left half; the inner strip of each device faces the core.
# Returns inner and outer strip x and the tap point of the gate.
proc latch_column {name_p name_n x side sizes} {
    global latch_y
    lassign $sizes wp wn
    set nfet [fet $name_n n $x [expr {$latch_y(n_top) - $wn}] $wn $::latch_l 1 top]
    set pfet [fet $name_p p $x $latch_y(p_bottom) $wp $::latch_l 1 bottom]
    wire metal1 0.26 $x [dict get $nfet pad] $x [dict get $pfet pad]
    set inner [expr {$x - 0.22 * $side}]
    set outer [expr {$x + 0.22 * $side}]
    return [dict create n $nfet p $pfet inner $inner outer $outer \
        tap [expr {$x - 0.8 * $side}]]
}

# gate tap of a column to metal3 at y
proc latch_gate {column y} {
    set x [dict get $column tap]
    set xc [expr {([dict get $column inner] + [dict get $column outer]) / 2.0}]
    wire metal1 0.26 $xc $y $x $y
    via metal1 metal3 $x $y
}

# source strip to its rail; which is inner or outer
proc latch_source {column kind which} {
    global latch_y
    set fet [dict get $column $kind]
    set x [dict get $column $which]
    if {$kind eq "n"} {
        wire metal1 0.23 $x [dict get $fet yb] $x $latch_y(vss)
    } else {
        wire metal1 0.23 $x [dict get $fet yt] $x $latch_y(vdda)
    }
}

# drain strips of one column joined in metal2 through the channel
proc latch_output {column} {
    global latch_y
    set x [dict get $column outer]
    set y1 [expr {$latch_y(n_top) - 0.17}]
    set y2 [expr {$latch_y(p_bottom) + 0.17}]
    via metal1 metal2 $x $y1 0.32
    via metal1 metal2 $x $y2 0.32
    wire metal2 0.3 $x $y1 $x $y2
}

# One half of the SR latch: input inverter, NOR and output inverter. The
# right half mirrors the left with LN, RST, KQ and Q in place of LP, SET, KQB
# and QB, and its output inverter is the dummy load on Q.
proc latch_logic {side x_start x_input} {
    global latch_y
    set pitch 2.4
    if {$side < 0} {
        lassign {M12 M13 M16 M18 M17 M19 M24 M25} p1 n1 p2 n2 p3 n3 p4 n4
    } else {
        lassign {M14 M15 M20 M22 M21 M23 M26 M27} p1 n1 p2 n2 p3 n3 p4 n4
    }
    set x1 $x_start
    set x2 [expr {$x1 + $side * $pitch}]
    set x3 [expr {$x2 + $side * $pitch}]
    set x4 [expr {$x3 + $side * $pitch}]
    set c1 [latch_column $p1 $n1 $x1 $side $::latch_inv_in]
    set c2 [latch_column $p2 $n2 $x2 $side $::latch_nor]
    set c3 [latch_column $p3 $n3 $x3 $side $::latch_nor]
    set c4 [latch_column $p4 $n4 $x4 $side $::latch_drive]
    set low  $latch_y(track_low)
    set high $latch_y(track_high)

    # input inverter, gate from the core vertical
    latch_source $c1 n inner
    latch_source $c1 p inner
    latch_output $c1
    latch_gate $c1 $low
    wire metal3 0.4 $x_input $low [dict get $c1 tap] $low

    # inverter output to the NOR gate
    latch_gate $c2 $high
    via metal2 metal3 [dict get $c1 outer] $high
    wire metal3 0.4 [dict get $c1 outer] $high [dict get $c2 tap] $high

    # NOR: pfets in series, nfets in parallel
    latch_source $c2 n inner
    latch_source $c2 p inner
    latch_source $c3 n outer
    set n2 [dict get $c2 n]
    set p2 [dict get $c2 p]
    set y_low [expr {[dict get $n2 yb] - 0.3}]
    path metal1 0.23 [list [dict get $c2 outer] [dict get $n2 yb] [dict get $c2 outer] $y_low \
        [dict get $c3 inner] $y_low [dict get $c3 inner] [dict get $n2 yb]]
    set y_high [expr {[dict get $p2 yt] + 0.3}]
    path metal1 0.23 [list [dict get $c2 outer] [dict get $p2 yt] [dict get $c2 outer] $y_high \
        [dict get $c3 inner] $y_high [dict get $c3 inner] [dict get $p2 yt]]

    # NOR output: nfet drain inner, pfet drain outer, jogged in metal2
    set y_n [expr {$latch_y(n_top) - 0.17}]
    set y_p [expr {$latch_y(p_bottom) + 0.17}]
    set y_jog $latch_y(track_mid)
    via metal1 metal2 [dict get $c3 inner] $y_n 0.32
    via metal1 metal2 [dict get $c3 outer] $y_p 0.32
    path metal2 0.3 [list [dict get $c3 inner] $y_n [dict get $c3 inner] $y_jog \
        [dict get $c3 outer] $y_jog [dict get $c3 outer] $y_p]
    set y_via [expr {$high + 0.3}]
    via metal2 metal3 [dict get $c3 outer] $y_via
    path metal3 0.4 [list [dict get $c3 outer] $y_via [dict get $c3 outer] $low [dict get $c4 tap] $low]
    latch_gate $c4 $low
    latch_gate $c3 $high

    # NOR output up to its cross track, other NOR output down to this gate
    set x_out [dict get $c3 outer]
    set y_own  [expr {$side < 0 ? $latch_y(cross_high) : $latch_y(cross_low)}]
    set y_other [expr {$side < 0 ? $latch_y(cross_low) : $latch_y(cross_high)}]
    wire metal1 0.23 $x_out [dict get [dict get $c3 p] yt] $x_out $y_own
    via metal1 metal2 $x_out $y_own 0.32
    set x_in [dict get $c3 tap]
    via metal2 metal3 $x_in $y_other
    wire metal3 0.4 $x_in $y_other $x_in $high

    # output inverter, its output to the block edge
    latch_source $c4 n inner
    latch_source $c4 p inner
    latch_output $c4
    set x_edge [expr {$x4 + $side * 1.2}]
    wire metal2 0.3 [dict get $c4 outer] $high $x_edge $high
    return [list $x_out $x_in $x_edge]
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
proc draw_wigmat_latch {} {
    global latch_y
    set xc 20.0
    set gap 0.3
    set unit [expr {0.73 + $gap}]

    # rows and channels, bottom to top
    set y_rail 2.0
    set yb1 4.2
    set yt1 [expr {$yb1 + $::latch_in_w}]
    set y_en [expr {$yt1 + 0.6}]
    set y_tap [expr {$y_en + 0.7}]
    set yb2 [expr {$y_tap + 0.65}]
    set yt2 [expr {$yb2 + $::latch_xn_w}]
    set pad2 [expr {$yt2 + 0.275}]
    set pad3 [expr {$pad2 + 1.8}]
    set yb3 [expr {$pad3 + 0.32}]
    set yt3 [expr {$yb3 + $::latch_xp_w}]
    set y_cross [expr {$yt3 + 0.6}]
    set y_vdda [expr {$y_cross + 1.2}]
    set top [expr {$y_vdda + 2.0}]
    array set latch_y [list vss $y_rail vdda $y_vdda n_top $yt2 p_bottom $yb3 \
        track_low [expr {$pad2 + 0.425}] track_mid [expr {$pad2 + 0.825}] \
        track_high [expr {$pad2 + 1.225}] cross_low $y_cross \
        cross_high [expr {$y_cross + 0.6}]]

    # verticals beside the core: LP/LN, DP/DN, EN
    set x_lp [expr {$xc - 9.5 * $unit}]
    set x_dp [expr {$xc - 7.5 * $unit}]
    set x_en [expr {$xc - 6.5 * $unit}]
    set x_ln [expr {2 * $xc - $x_lp}]
    set x_dn [expr {2 * $xc - $x_dp}]
    set x_en_r [expr {2 * $xc - $x_en}]

    # --------------------------------------------------------------------
    # Row 1: tail halves and input pair, ABBA with dummies
    # --------------------------------------------------------------------
    set in_width [expr {$::latch_in_nf * $::latch_in_l + ($::latch_in_nf + 1) * 0.29}]
    set tail_width [expr {$::latch_tail_l + 0.58}]
    set order {D T A B B A T D}
    set widths {}
    foreach kind $order {
        lappend widths [expr {$kind eq "T" ? $tail_width : $in_width}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $order] - 1)}]
    set x [expr {$xc - $total / 2.0}]
    set step   [expr {min(1.5, ($::latch_in_w - 1.3) / 2.0)}]
    set y_tail [expr {$yb1 + 1.0}]
    set y_dp   [expr {$y_tail + $step}]
    set y_dn   [expr {$y_tail + 2 * $step}]
    set y_inp  [expr {$yb1 - 0.275 - 0.6}]
    set y_inn  [expr {$yb1 - 0.275 - 1.2}]
    set count(A) 0; set count(B) 0; set count(T) 0; set count(D) 0
    set row1 {}
    foreach kind $order width $widths {
        set centre [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
        incr count($kind)
        switch $kind {
            A - B {
                set name [expr {$kind eq "A" ? "M2_$count(A)" : "M3_$count(B)"}]
                set fet [fet $name n $centre $yb1 $::latch_in_w $::latch_in_l \
                    $::latch_in_nf bottom]
                latch_pads $fet
                set y_drain [expr {$kind eq "A" ? $y_dp : $y_dn}]
                set y_gate  [expr {$kind eq "A" ? $y_inp : $y_inn}]
                set k 0
                foreach s [dict get $fet strips] {
                    latch_tap $fet $k [expr {$k % 2 ? $y_drain : $y_tail}]
                    incr k
                }
                wire metal1 0.3 $centre [expr {[dict get $fet pad] - 0.05}] $centre $y_gate
                via metal1 metal2 $centre $y_gate 0.32
                lappend row1 $centre
            }
            T {
                set fet [fet M1_$count(T) n $centre [expr {$yb1 + 0.5}] \
                    $::latch_tail_w $::latch_tail_l 1 top]
                set inner [expr {$centre < $xc ? 1 : 0}]
                latch_tap $fet $inner $y_tail
                set outer_x [lindex [dict get $fet strips] [expr {1 - $inner}]]
                wire metal1 0.23 $outer_x [dict get $fet yb] $outer_x $y_rail
                wire metal1 0.3 $centre [dict get $fet pad] $centre $y_en
                via metal1 metal2 $centre $y_en 0.32
                lappend tails $centre
            }
            D {
                set fet [fet MD1_$count(D) n $centre $yb1 $::latch_in_w $::latch_in_l \
                    $::latch_in_nf bottom]
                latch_dummy $fet $y_rail
                lappend dummies1 $centre
            }
        }
    }
    set first1 [lindex $row1 0]
    set last1  [lindex $row1 end]
    latch_bus $y_tail [lindex $tails 0] [lindex $tails 1]
    latch_bus $y_dp $x_dp $last1
    latch_bus $y_dn $first1 $x_dn
    latch_bus $y_inp [expr {$first1 - 0.5}] [expr {$last1 + 0.5}]
    latch_bus $y_inn [expr {$first1 - 0.5}] [expr {$last1 + 0.5}]

    # --------------------------------------------------------------------
    # Rows 2 and 3: cross-coupled pairs in aligned columns, ABBA ABBA
    # --------------------------------------------------------------------
    set pattern {}
    for {set u 0} {$u < $::latch_x_units / 2} {incr u} {
        lappend pattern A B B A
    }
    set columns [concat D $pattern D]
    set n_col [llength $columns]
    set y2(A_s) [expr {$yb2 + 0.4}]
    set y2(B_s) [expr {$yb2 + 1.1}]
    set y2(A_d) [expr {$yb2 + 1.8}]
    set y2(B_d) [expr {$yb2 + 2.5}]
    set y3(A_d) [expr {$yb3 + 0.25}]
    set y3(B_d) [expr {$yb3 + 0.75}]
    set y_gp [expr {$pad2 + 0.6}]
    set y_gn [expr {$pad2 + 1.2}]
    set count(A) 0; set count(B) 0; set count(D) 0
    set i 0
    foreach kind $columns {
        set centre [expr {$xc + ($i - ($n_col - 1) / 2.0) * $unit}]
        incr i
        incr count($kind)
        if {$kind eq "D"} {
            set fet [fet MD2_$count(D) n $centre $yb2 $::latch_xn_w $::latch_xn_l 1 top]
            latch_dummy $fet $yb2
            set dummy_x [lindex $dummies1 [expr {$count(D) - 1}]]
            set y_tie [expr {$yb2 + 0.3}]
            path metal1 0.3 [list $centre $y_tie $dummy_x $y_tie $dummy_x [expr {$yt1 - 0.2}]]
            set fet [fet MD3_$count(D) p $centre $yb3 $::latch_xp_w $::latch_xp_l 1 bottom]
            latch_dummy $fet $y_vdda
            continue
        }
        set n_name [expr {$kind eq "A" ? "M4_$count(A)" : "M5_$count(B)"}]
        set p_name [expr {$kind eq "A" ? "M6_$count(A)" : "M7_$count(B)"}]
        set nfet [fet $n_name n $centre $yb2 $::latch_xn_w $::latch_xn_l 1 top]
        set pfet [fet $p_name p $centre $yb3 $::latch_xp_w $::latch_xp_l 1 bottom]
        latch_tap $nfet 0 $y2(${kind}_s)
        latch_tap $nfet 1 $y2(${kind}_d)
        latch_tap $pfet 1 $y3(${kind}_d)
        set s [lindex [dict get $pfet strips] 0]
        wire metal1 0.23 $s $yt3 $s $y_vdda

        # both gates of the column on one line, A gates on LN, B gates on LP
        wire metal1 0.26 $centre $pad2 $centre $pad3
        via metal1 metal2 $centre [expr {$kind eq "A" ? $y_gn : $y_gp}] 0.32
        lappend row2 $centre
    }
    set first2 [lindex $row2 0]
    set last2  [lindex $row2 end]
    latch_bus $y2(A_s) $x_dp $last2
    latch_bus $y2(B_s) $first2 $x_dn
    latch_bus $y2(A_d) $x_lp $last2
    latch_bus $y2(B_d) $first2 $x_ln
    latch_bus $y_gp $x_lp $last2
    latch_bus $y_gn $first2 $x_ln

    # reset pfets: LP and LN beside the dummies, DP and DN outside the LP/LN verticals
    set x_m8  [expr {$xc - (($n_col + 1) / 2.0) * $unit}]
    set x_m9  [expr {2 * $xc - $x_m8}]
    set x_m10 [expr {$xc - (($n_col + 7) / 2.0) * $unit}]
    set x_m11 [expr {2 * $xc - $x_m10}]
    set m8  [fet M8 p $x_m8 $yb3 $::latch_reset_w $::latch_l 1 bottom]
    set m9  [fet M9 p $x_m9 $yb3 $::latch_reset_w $::latch_l 1 bottom]
    set m10 [fet M10 p $x_m10 $yb3 $::latch_reset_w $::latch_l 1 bottom]
    set m11 [fet M11 p $x_m11 $yb3 $::latch_reset_w $::latch_l 1 bottom]
    foreach {fet drain source y_bus} [list $m8 1 0 $y3(A_d) $m9 0 1 $y3(B_d)] {
        latch_tap $fet $drain $y_bus
        set s [lindex [dict get $fet strips] $source]
        wire metal1 0.23 $s [dict get $fet yt] $s $y_vdda
    }
    foreach {fet drain source y_stub x_vertical} [list $m10 1 0 $y3(B_d) $x_dp \
                                                     $m11 0 1 $y3(A_d) $x_dn] {
        set d [lindex [dict get $fet strips] $drain]
        latch_tap $fet $drain $y_stub
        wire metal2 0.3 $d $y_stub $x_vertical $y_stub
        via metal2 metal3 $x_vertical $y_stub
        set s [lindex [dict get $fet strips] $source]
        wire metal1 0.23 $s [dict get $fet yt] $s $y_vdda
    }
    latch_bus $y3(A_d) $x_lp $last2
    latch_bus $y3(B_d) $first2 $x_ln

    # reset gates to EN
    foreach {a b x_vertical} [list $m10 $m8 $x_en $m11 $m9 $x_en_r] {
        set y [dict get $a pad]
        wire metal1 0.23 [dict get $a x] $y [dict get $b x] $y
        via metal1 metal3 $x_vertical $y
        wire metal3 0.4 $x_vertical $y_en $x_vertical $y
        via metal2 metal3 $x_vertical $y_en
    }

    # --------------------------------------------------------------------
    # Verticals joining the rows
    # --------------------------------------------------------------------
    foreach {x ys} [list $x_lp [list $y2(A_d) $y_gp $y3(A_d)] \
                         $x_ln [list $y2(B_d) $y_gn $y3(B_d)] \
                         $x_dp [list $y_dp $y2(A_s)] \
                         $x_dn [list $y_dn $y2(B_s)]] {
        foreach y $ys {
            via metal2 metal3 $x $y
        }
    }
    wire metal3 0.4 $x_lp $y2(A_d) $x_lp $y3(A_d)
    wire metal3 0.4 $x_ln $y2(B_d) $x_ln $y3(B_d)
    wire metal3 0.4 $x_dp $y_dp $x_dp $y3(B_d)
    wire metal3 0.4 $x_dn $y_dn $x_dn $y3(A_d)

    # --------------------------------------------------------------------
    # SR latch halves
    # --------------------------------------------------------------------
    set left  [latch_logic -1 [expr {$x_lp - 1.6}] $x_lp]
    set right [latch_logic 1 [expr {$x_ln + 1.6}] $x_ln]
    lassign $left  x_qb_out x_q_in x_left
    lassign $right x_q_out x_qb_in x_right
    wire metal2 0.3 $x_qb_out $latch_y(cross_high) $x_qb_in $latch_y(cross_high)
    wire metal2 0.3 $x_q_in $latch_y(cross_low) $x_q_out $latch_y(cross_low)

    # EN from the left edge to both tails and reset verticals
    wire metal2 0.3 $x_left $y_en $x_en_r $y_en

    # --------------------------------------------------------------------
    # Rails, taps and well
    # --------------------------------------------------------------------
    rect metal1 $x_left 0 $x_right $y_rail
    rect psubdiff [expr {$x_left + 0.3}] 0.5 [expr {$x_right - 0.3}] 1.5
    rect psubdiffcont [expr {$x_left + 0.5}] 0.7 [expr {$x_right - 0.5}] 1.3
    rect mcon [expr {$x_left + 0.5}] 0.7 [expr {$x_right - 0.5}] 1.3

    # A second substrate tap is placed below the cross-coupled nfets, because
    # the input row puts them more than 15 um from the bottom tap (LU.2).
    rect psubdiff [expr {$x_left + 0.3}] [expr {$y_tap - 0.35}] [expr {$x_right - 0.3}] [expr {$y_tap + 0.35}]
    rect psubdiffcont [expr {$x_left + 0.5}] [expr {$y_tap - 0.2}] [expr {$x_right - 0.5}] [expr {$y_tap + 0.2}]
    rect mcon [expr {$x_left + 0.5}] [expr {$y_tap - 0.2}] [expr {$x_right - 0.5}] [expr {$y_tap + 0.2}]
    rect metal1 [expr {$x_left + 0.3}] [expr {$y_tap - 0.25}] [expr {$x_right - 0.3}] [expr {$y_tap + 0.25}]
    rect metal1 $x_left $y_vdda $x_right $top
    rect nwell $x_left [expr {$pad2 + 0.9}] $x_right [expr {$top + 0.3}]
    rect nsubdiff [expr {$x_left + 0.3}] [expr {$y_vdda + 0.5}] [expr {$x_right - 0.3}] [expr {$top - 0.5}]
    rect nsubdiffcont [expr {$x_left + 0.5}] [expr {$y_vdda + 0.7}] [expr {$x_right - 0.5}] [expr {$top - 0.7}]
    rect mcon [expr {$x_left + 0.5}] [expr {$y_vdda + 0.7}] [expr {$x_right - 0.5}] [expr {$top - 0.7}]

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------
    set x_inp [expr {$xc - 2.17}]
    set x_inn [expr {$xc + 2.17}]
    via metal2 metal3 $x_inp $y_inp
    wire metal3 0.4 $x_inp 0 $x_inp $y_inp
    via metal2 metal3 $x_inn $y_inn
    wire metal3 0.4 $x_inn 0 $x_inn $y_inn
    pin INP  metal3 $x_inp 0.2 1
    pin INN  metal3 $x_inn 0.2 2
    pin EN   metal2 [expr {$x_left + 0.2}] $y_en 3
    pin DEC  metal2 [expr {$x_left + 0.2}] $latch_y(track_high) 4
    pin VDDA metal1 $xc [expr {$top - 0.2}] 5
    pin VSS  metal1 $xc 0.2 6
}
