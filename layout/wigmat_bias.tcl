# ============================================================================
# wigmat_bias.tcl: constant-gm reference, bias outputs and READY
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# The pfet mirror is one row of equal units, W = unit w x units. The half row
# is listed from the outer end to the centre and mirrored, so every device is
# common-centroid about the row centre.
set bias_mirror_w      4.0
set bias_mirror_l      1.0
set bias_mirror_half   {MP7 MP5 MP8 MP7 MP5 MP3 MP4 MP1 MP4 MP3 MP2}
set bias_mirror_pitch  2.2

# reference nfets, one unit each: MN1 in the centre, MN2 around it
set bias_ref_w         5.0
set bias_ref_l         1.0
set bias_ref_row       {D MN2 MN2 MN1 MN2 MN2 D}
set bias_ref_pitch     2.2

# start-up and replica: w l
set bias_ms1           {0.42 20.0}
set bias_ms2           {2.0 0.5}
set bias_ms3           {1.0 0.5}
set bias_mn4           {2.4 0.3}

# READY inverters: pfet w, nfet w, l
set bias_inv_sense     {1.0 0.5 0.5}
set bias_inv_out       {1.0 0.5 0.15}

# Resistors in series units: unit length and count. RQL needs an odd count
# and RLD an even one, so VBQ lands at the bottom and vrep at the top. RR
# needs an odd count to end on VSS at the bottom. Every extra unit adds one
# head resistance that LVS does not see.
set bias_rs_l          24.0
set bias_rql           {25.0 3}
set bias_rld           {28.0 2}
set bias_rr            {16.0 5}
set bias_divider_unit  8.0
set bias_divider_row   {RCB RCT RCB RCT RCB RCB RCT RCB RCB RCT RCB RCT RCB}
set bias_res_pitch     2.4
set bias_narrow_pitch  1.2

set bias_cap_w         22.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A one-finger nfet (kind n) or pfet (kind p), as placed by fet (common.tcl)
proc bias_fet {name kind x yb w l pad} {
    return [fet $name $kind $x $yb $w $l 1 $pad]
}

proc bias_strip {fet k} {
    return [lindex [dict get $fet strips] $k]
}

# strip k of a device to a metal2 bus at y
proc bias_tap {fet k y} {
    via metal1 metal2 [bias_strip $fet $k] $y 0.32
}

# strip k joined to the gate pad, for diodes
proc bias_diode {fet k} {
    set x [bias_strip $fet $k]
    set xc [dict get $fet x]
    set pad [dict get $fet pad]
    if {$pad > [dict get $fet yb]} {
        set y1 [expr {[dict get $fet yt] - 0.3}]
        set y2 [expr {$pad + 0.115}]
    } else {
        set y1 [expr {$pad - 0.115}]
        set y2 [expr {[dict get $fet yb] + 0.3}]
    }
    set x1 [expr {$x < $xc ? $x - 0.115 : $xc}]
    set x2 [expr {$x < $xc ? $xc : $x + 0.115}]
    rect metal1 $x1 $y1 $x2 $y2
}

# every terminal of a dummy shorted, strips run on to the rail at y_rail
proc bias_dummy {fet y_rail} {
    fet_short $fet
    set strips [dict get $fet strips]
    foreach x $strips {
        bias_rail $fet $x $y_rail
    }
}

# a strip carried on in metal1 to a rail above or below the device
proc bias_rail {fet x y_rail} {
    if {$y_rail < [dict get $fet yb]} {
        wire metal1 0.23 $x [dict get $fet yb] $x $y_rail
    } else {
        wire metal1 0.23 $x [dict get $fet yt] $x $y_rail
    }
}

# gate pad up or down to y in metal1
proc bias_gate {fet y} {
    wire metal1 0.26 [dict get $fet x] [dict get $fet pad] [dict get $fet x] $y
}

# A vertical res_high_po of width class size (1p41 or 0p35) centred on x with
# its body starting at y. Returns x and the y of the outer edge of each head.
proc bias_res {name size x y l} {
    set half [expr {$size eq "1p41" ? 0.705 : 0.175}]
    set bb [device $name sky130_fd_pr__res_high_po_$size [expr {$x - $half}] $y l $l guard 0]
    return [dict create x $x bottom [expr {$y + 0.03}] top [expr {[lindex $bb 3] - 0.03}] \
        half [expr {$size eq "1p41" ? 0.655 : 0.125}]]
}

# centre y of via level k (0 is outermost) inside the head on one side
proc bias_level {res side k} {
    set d [expr {0.35 + 0.65 * $k}]
    if {$side eq "top"} {
        return [expr {[dict get $res top] - $d}]
    }
    return [expr {[dict get $res bottom] + $d}]
}

# y span of a head
proc bias_head {res side} {
    if {$side eq "top"} {
        return [list [expr {[dict get $res top] - 2.105}] [dict get $res top]]
    }
    return [list [dict get $res bottom] [expr {[dict get $res bottom] + 2.105}]]
}

# heads of neighbouring units joined in metal1
proc bias_bridge {a b side} {
    lassign [bias_head $a $side] y1 y2
    lassign [bias_head $b $side] y3 y4
    rect metal1 [expr {[dict get $a x] - [dict get $a half]}] [expr {max($y1, $y3)}] \
        [expr {[dict get $b x] + [dict get $b half]}] [expr {min($y2, $y4)}]
}

# a head carried on in metal1 to a rail below
proc bias_res_rail {res y_rail} {
    wire metal1 0.5 [dict get $res x] [dict get $res bottom] [dict get $res x] $y_rail
}

# dummy resistor: both heads to the rail below, over the body
proc bias_res_dummy {res y_rail} {
    set w [expr {min(0.5, 2 * [dict get $res half])}]
    wire metal1 $w [dict get $res x] [dict get $res top] [dict get $res x] $y_rail
}

# A chain of units in series, entering the first unit on side start. Returns
# the joints as {side i j}, one for each pair of units, and the exit side.
proc bias_chain {units start} {
    set side $start
    set joints {}
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        lappend joints [list $side [lindex $units $k] [lindex $units [expr {$k + 1}]]]
    }
    return [list $joints [expr {$side eq "top" ? "bottom" : "top"}]]
}

# Metal2 tracks for the joints on one side of the divider: each joint takes
# the first level, from 1 up, that is free over its span. Level 0 is kept
# for the ports, whose wires leave the heads outwards.
proc bias_tracks {joints units side} {
    set spans {}
    foreach joint $joints {
        lassign $joint s i j
        if {$s ne $side} { continue }
        lappend spans [list [expr {min($i, $j)}] [expr {max($i, $j)}]]
    }
    set spans [lsort -integer -index 0 $spans]
    array set last {}
    foreach span $spans {
        lassign $span i j
        set k 1
        while {[info exists last($k)] && $last($k) >= $i} { incr k }
        if {$k > 2} { error "divider: no free track for $side $i-$j" }
        set last($k) $j
        set a [lindex $units $i]
        set b [lindex $units $j]
        set y [bias_level $a $side $k]
        via metal1 metal2 [dict get $a x] $y 0.32
        via metal1 metal2 [dict get $b x] $y 0.32
        wire metal2 0.3 [dict get $a x] $y [dict get $b x] $y
    }
}

# The MIM generator puts the top-plate contact left of centre and a
# bottom-plate strip on the right; the top plate is tapped at x + 21.
proc bias_cap {name x y} {
    return [device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $::bias_cap_w l $::bias_cap_w]
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
proc draw_wigmat_bias {} {
    set p $::bias_res_pitch

    # rows, bottom to top
    set y_vss    2.0
    set y_cap    2.2
    set y_link   26.2
    set y_strap2 27.4
    set y_res    28.3
    set y_strap  61.6
    set yt_n     67.6
    set y_st     68.6
    set y_nb     69.3
    set y_sense  68.9
    set y_ready  69.5
    set yb_p     70.9
    set y_vdda   75.9
    set top      [expr {$y_vdda + 2.0}]

    # pfet buses, inside the mirror units
    set buses {nb IB1 IB2 IB3 VBQ sense}
    set k 0
    foreach net $buses {
        set bus($net) [expr {$yb_p + 0.35 + 0.55 * $k}]
        incr k
    }

    # Caps along the bottom, the port wires in the gaps. Metal3 must keep
    # 1.2 um from a bottom plate and 1.34 um from capm.
    set cap_width [expr {$::bias_cap_w + 1.86}]
    set x_ib1 1.5
    set x_cbl 3.0
    set x_vbl [expr {$x_cbl + $cap_width + 1.54}]
    set x_cbq [expr {$x_vbl + 1.6}]
    set x_vbq [expr {$x_cbq + $cap_width + 1.44}]
    set x_ib3 [expr {$x_vbq + 1.0}]
    set x_ccm [expr {$x_ib3 + 1.5}]
    set x_vcm [expr {$x_ccm + $cap_width + 1.44}]
    set x_ib2 [expr {$x_vcm + 1.0}]
    set right [expr {$x_ib2 + 0.9}]

    # --------------------------------------------------------------------
    # Pfet mirror row
    # --------------------------------------------------------------------
    set half $::bias_mirror_half
    set order [concat D $half [lreverse $half] D]
    set n_units [llength $order]
    set x0 7.0
    set pitch $::bias_mirror_pitch
    set y_pb [expr {$yb_p - 0.32}]
    array set span {}
    set i 0
    foreach name $order {
        set x [expr {$x0 + $pitch / 2.0 + $i * $pitch}]
        incr count($name)
        set fet [bias_fet ${name}_$count($name) p $x $yb_p $::bias_mirror_w $::bias_mirror_l bottom]
        if {$name eq "D"} {
            bias_dummy $fet $y_vdda
            incr i
            continue
        }

        # drain faces the row centre
        set drain [expr {$i < $n_units / 2 ? 1 : 0}]
        set source [expr {1 - $drain}]
        bias_rail $fet [bias_strip $fet $source] $y_vdda
        lappend gates $x
        set xd [bias_strip $fet $drain]
        switch $name {
            MP1 { set net nb }
            MP2 { set net pb }
            MP3 { set net IB1 }
            MP4 { set net IB2 }
            MP5 { set net IB3 }
            MP7 { set net VBQ }
            MP8 { set net sense }
        }
        if {$net eq "pb"} {
            bias_diode $fet $drain
        } else {
            bias_tap $fet $drain $bus($net)
            lappend span($net) $xd
        }
        incr i
    }
    set x_mirror_end [expr {$x0 + $n_units * $pitch}]

    # gate bar, pb
    wire metal1 0.23 [expr {[lindex $gates 0] - 0.48}] $y_pb [expr {[lindex $gates end] + 0.48}] $y_pb

    # --------------------------------------------------------------------
    # Reference nfets, common centroid about MN1
    # --------------------------------------------------------------------
    set x_ref 15.2
    set row $::bias_ref_row
    set n_ref [llength $row]
    set yb_ref [expr {$yt_n - $::bias_ref_w}]
    set y_rs [expr {$yb_ref + 0.5}]
    set y_pb_n [expr {$yt_n - 0.7}]
    set y_gate_n [expr {$yt_n + 0.275}]
    set i 0
    set ref_gates {}
    foreach name $row {
        set x [expr {$x_ref + ($i - ($n_ref - 1) / 2.0) * $::bias_ref_pitch}]
        incr count($name)
        set fet [bias_fet ${name}_$count($name) n $x $yb_ref $::bias_ref_w $::bias_ref_l top]
        set drain [expr {$i < $n_ref / 2 ? 1 : 0}]
        set source [expr {1 - $drain}]
        switch $name {
            D {
                bias_dummy $fet $y_strap
            }
            MN1 {
                bias_diode $fet $drain
                bias_rail $fet [bias_strip $fet $source] $y_strap
                lappend ref_gates $x
            }
            MN2 {
                bias_tap $fet $drain $y_pb_n
                bias_tap $fet $source $y_rs
                lappend ref_xs [bias_strip $fet $drain] [bias_strip $fet $source]
                lappend ref_gates $x
            }
        }
        incr i
    }
    set ref_gates [lsort -real $ref_gates]
    wire metal1 0.23 [expr {[lindex $ref_gates 0] - 0.48}] $y_gate_n \
        [expr {[lindex $ref_gates end] + 0.48}] $y_gate_n
    set ref_xs [lsort -real $ref_xs]
    wire metal2 0.3 [lindex $ref_xs 0] $y_rs [lindex $ref_xs end] $y_rs

    # --------------------------------------------------------------------
    # Start-up: MS1 in the well, MS2 and MS3 below it
    # --------------------------------------------------------------------
    lassign $::bias_ms1 w l
    set x_ms1 [expr {$x_mirror_end + 1.0 + ($l + 0.94) / 2.0}]
    set ms1 [bias_fet MS1 p $x_ms1 $yb_p $w $l bottom]
    bias_rail $ms1 [bias_strip $ms1 1] $y_vdda
    set x_ms1_gate [expr {$x_ms1 + 4.0}]
    wire metal1 0.26 $x_ms1_gate [dict get $ms1 pad] $x_ms1_gate $y_strap
    set x_st [bias_strip $ms1 0]
    via metal1 metal2 $x_st [expr {$yb_p + 0.21}] 0.32
    wire metal2 0.3 $x_st [expr {$yb_p + 0.21}] $x_st $y_st

    lassign $::bias_ms2 w l
    set ms2 [bias_fet MS2 n 58.3 [expr {$yt_n - $w}] $w $l top]
    bias_rail $ms2 [bias_strip $ms2 0] $y_strap
    set x_ms2_drain [bias_strip $ms2 1]
    via metal1 metal2 $x_ms2_drain [expr {$yt_n - 0.2}] 0.32
    wire metal2 0.3 $x_ms2_drain [expr {$yt_n - 0.2}] $x_ms2_drain $y_st
    bias_gate $ms2 $y_nb
    via metal1 metal2 58.3 $y_nb 0.32

    lassign $::bias_ms3 w l
    set x_ms3 [expr {$x_st + 2.0}]
    set ms3 [bias_fet MS3 n $x_ms3 [expr {$yt_n - $w}] $w $l top]
    bias_rail $ms3 [bias_strip $ms3 1] $y_strap
    bias_tap $ms3 0 $y_pb_n
    bias_gate $ms3 $y_st
    via metal1 metal2 $x_ms3 $y_st 0.32
    wire metal2 0.3 $x_ms2_drain $y_st $x_ms3 $y_st

    # pb: gate bar down to the nfet drains, along to MS3
    set x_pb [lindex $gates 3]
    via metal1 metal3 $x_pb $y_pb
    wire metal3 0.4 $x_pb $y_pb $x_pb $y_pb_n
    via metal2 metal3 $x_pb $y_pb_n
    wire metal2 0.3 [lindex $ref_xs 0] $y_pb_n [bias_strip $ms3 0] $y_pb_n

    # nb: MP1 drains down to the reference gates and along to MS2
    set x_nb 13.0
    lappend span(nb) $x_nb
    wire metal2 0.3 $x_nb $bus(nb) $x_nb $y_gate_n
    via metal1 metal2 $x_nb $y_gate_n 0.32
    wire metal2 0.3 $x_nb $y_nb 58.3 $y_nb

    # --------------------------------------------------------------------
    # READY: sense inverter and output inverter, pfet over nfet
    # --------------------------------------------------------------------
    set columns {}
    foreach {x p_name n_name sizes} [list 5.0 MP9 MN5 $::bias_inv_sense 2.6 MP10 MN6 $::bias_inv_out] {
        lassign $sizes wp wn l
        set nfet [bias_fet $n_name n $x [expr {$yt_n - $wn}] $wn $l top]
        set pfet [bias_fet $p_name p $x $yb_p $wp $l bottom]
        wire metal1 0.26 $x [dict get $nfet pad] $x [dict get $pfet pad]
        bias_rail $nfet [bias_strip $nfet 1] $y_strap
        bias_rail $pfet [bias_strip $pfet 1] $y_vdda
        set x_out [bias_strip $nfet 0]
        via metal1 metal2 $x_out [expr {$yt_n - 0.17}] 0.32
        via metal1 metal2 $x_out [expr {$yb_p + 0.17}] 0.32
        wire metal2 0.3 $x_out [expr {$yt_n - 0.17}] $x_out [expr {$yb_p + 0.17}]
        lappend columns $x $x_out
    }
    lassign $columns x_inv1 x_ready_n x_inv2 x_ready

    # ready_n to the output inverter gate
    wire metal1 0.23 $x_inv2 $y_ready [expr {$x_inv2 + 1.2}] $y_ready
    via metal1 metal2 [expr {$x_inv2 + 1.2}] $y_ready 0.32
    wire metal2 0.3 [expr {$x_inv2 + 1.2}] $y_ready $x_ready_n $y_ready

    # READY to the left edge
    wire metal2 0.3 0.15 $y_ready $x_ready $y_ready

    # --------------------------------------------------------------------
    # Resistors, bottoms aligned above the second VSS strap
    # --------------------------------------------------------------------
    # RR: sense at the right-hand unit, VSS at the left
    lassign $::bias_rr l n
    set rr {}
    set x 3.0
    set dummy [bias_res RDR_1 0p35 $x $y_res $l]
    bias_res_dummy $dummy $y_strap2
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$x + $::bias_narrow_pitch}]
        lappend rr [bias_res RR_[expr {$n - $k}] 0p35 $x $y_res $l]
    }
    set x [expr {$x + $::bias_narrow_pitch}]
    set dummy [bias_res RDR_2 0p35 $x $y_res $l]
    bias_res_dummy $dummy $y_strap2
    set rr [lreverse $rr]
    set side top
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        bias_bridge [lindex $rr [expr {$k + 1}]] [lindex $rr $k] $side
    }
    bias_res_rail [lindex $rr end] $y_strap2
    set x_sense [dict get [lindex $rr 0] x]

    # RS between dummies, under MN1
    foreach {name dx} {RDS_1 -1 RS 0 RDS_2 1} {
        set res [bias_res $name 1p41 [expr {$x_ref + $dx * $p}] $y_res $::bias_rs_l]
        if {$name eq "RS"} {
            set rs $res
        } else {
            bias_res_dummy $res $y_strap2
        }
    }
    bias_res_rail $rs $y_strap2
    set y_rs_head [bias_level $rs top 0]
    via metal1 metal2 $x_ref $y_rs_head 0.32
    wire metal2 0.3 $x_ref $y_rs_head $x_ref $y_rs

    # RQL and RLD: VBQ at the bottom of the first unit, VBL between them,
    # vrep at the top of the last
    lassign $::bias_rql l_q n_q
    lassign $::bias_rld l_l n_l
    set n_ql [expr {$n_q + $n_l}]
    set x_first [expr {$x_vbl - ($n_q - 0.5) * $p}]
    set dummy [bias_res RDQ_1 1p41 [expr {$x_first - $p}] $y_res $l_l]
    bias_res_dummy $dummy $y_strap2
    set ql {}
    for {set k 0} {$k < $n_ql} {incr k} {
        set x [expr {$x_first + $k * $p}]
        if {$k < $n_q} {
            lappend ql [bias_res RQL_[expr {$k + 1}] 1p41 $x $y_res $l_q]
        } else {
            lappend ql [bias_res RLD_[expr {$k - $n_q + 1}] 1p41 $x $y_res $l_l]
        }
    }
    set dummy [bias_res RDQ_2 1p41 [expr {$x_first + $n_ql * $p}] $y_res $l_l]
    bias_res_dummy $dummy $y_strap2
    set side bottom
    for {set k 0} {$k < $n_q - 1} {incr k} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        bias_bridge [lindex $ql $k] [lindex $ql [expr {$k + 1}]] $side
    }
    set side top
    for {set k $n_q} {$k < $n_ql - 1} {incr k} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        bias_bridge [lindex $ql $k] [lindex $ql [expr {$k + 1}]] $side
    }

    # VBL joint: the two heads are at different heights
    set q_last [lindex $ql [expr {$n_q - 1}]]
    set l_first [lindex $ql $n_q]
    set y_low  [expr {min([dict get $q_last top], [dict get $l_first top]) - 2.105}]
    set y_high [expr {max([dict get $q_last top], [dict get $l_first top]) - 2.105}]
    rect metal1 [expr {[dict get $q_last x] - 0.655}] [expr {$y_low + 0.5}] \
        [expr {[dict get $l_first x] + 0.655}] [expr {$y_high + 1.1}]
    set y_vbl [expr {$y_low + 0.8}]
    via metal1 metal3 $x_vbl $y_vbl
    wire metal3 0.4 $x_vbl $y_vbl $x_vbl 0.2

    # VBQ exit under the first unit
    set q_first [lindex $ql 0]
    set y_vbq_head [bias_level $q_first bottom 0]
    via metal1 metal2 [dict get $q_first x] $y_vbq_head 0.32
    wire metal2 0.3 [dict get $q_first x] $y_vbq_head [dict get $q_first x] $y_link
    wire metal2 0.3 [dict get $q_first x] $y_link $x_vbq $y_link
    via metal2 metal3 $x_vbq $y_link

    # vrep up to the replica MN4
    set l_last [lindex $ql end]
    set x_mn4 [dict get $l_last x]
    lassign $::bias_mn4 w l
    set mn4 [bias_fet MN4 n $x_mn4 [expr {$yt_n - $w}] $w $l top]
    bias_diode $mn4 1
    bias_rail $mn4 [bias_strip $mn4 0] $y_strap
    set y_vrep [expr {$yt_n - $w + 0.4}]
    set x_vrep [bias_strip $mn4 1]
    bias_tap $mn4 1 $y_vrep
    set y_vrep_head [bias_level $l_last top 0]
    via metal1 metal2 $x_vrep $y_vrep_head 0.32
    wire metal2 0.3 $x_vrep $y_vrep_head $x_vrep $y_vrep

    # --------------------------------------------------------------------
    # VCM divider: RCT and RCB interdigitated, dummies at both ends
    # --------------------------------------------------------------------
    set l $::bias_divider_unit
    set x_div [expr {$x_first + ($n_ql + 1) * $p}]
    set dummy [bias_res RDD_1 1p41 $x_div $y_res $l]
    bias_res_dummy $dummy $y_strap2
    set units {}
    set t_index {}
    set b_index {}
    set i 0
    foreach name $::bias_divider_row {
        incr count($name)
        lappend units [bias_res ${name}_$count($name) 1p41 [expr {$x_div + ($i + 1) * $p}] $y_res $l]
        if {$name eq "RCT"} { lappend t_index $i } else { lappend b_index $i }
        incr i
    }
    set dummy [bias_res RDD_2 1p41 [expr {$x_div + ($i + 1) * $p}] $y_res $l]
    bias_res_dummy $dummy $y_strap2

    # RCT from VDDA at the top, RCB from VCM down to VSS; the two meet at
    # the neighbouring ends of the last RCT and the first RCB unit.
    set b_index [lreverse $b_index]
    lassign [bias_chain $t_index top] t_joints t_exit
    lassign [bias_chain $b_index $t_exit] b_joints b_exit
    set joints [concat $t_joints $b_joints [list [list $t_exit [lindex $t_index end] [lindex $b_index 0]]]]
    bias_tracks $joints $units top
    bias_tracks $joints $units bottom
    bias_res_rail [lindex $units [lindex $b_index end]] $y_strap2

    set t_first [lindex $units [lindex $t_index 0]]
    set y_vdda_head [bias_level $t_first top 0]
    via metal1 metal3 [dict get $t_first x] $y_vdda_head
    wire metal3 0.4 [dict get $t_first x] $y_vdda_head [dict get $t_first x] [expr {$y_vdda + 1.0}]
    via metal1 metal3 [dict get $t_first x] [expr {$y_vdda + 1.0}]

    set t_last [lindex $units [lindex $t_index end]]
    set x_vcm_head [dict get $t_last x]
    set y_vcm_head [bias_level $t_last bottom 0]
    via metal1 metal2 $x_vcm_head $y_vcm_head 0.32
    path metal2 0.3 [list $x_vcm_head $y_vcm_head $x_vcm_head $y_link $x_vcm $y_link]
    via metal2 metal3 $x_vcm $y_link
    wire metal3 0.4 $x_vcm $y_link $x_vcm 0.2

    # --------------------------------------------------------------------
    # Decoupling caps: CBL, CBQ, CCM, bottom plates on the VSS rail
    # --------------------------------------------------------------------
    foreach {name x0 x_line} [list CBL $x_cbl $x_vbl CBQ $x_cbq $x_vbq CCM $x_ccm $x_vcm] {
        bias_cap $name $x0 $y_cap
        set x_plate [expr {$x0 + 21.0}]
        wire metal4 0.6 $x_plate [expr {$y_cap + 20.0}] $x_plate [expr {$y_link + 0.3}]
        via metal3 metal4 $x_plate $y_link
        wire metal3 0.4 $x_plate $y_link $x_line $y_link
        rect metal3 [expr {$x0 + 1.0}] 0.3 [expr {$x0 + 22.0}] [expr {$y_cap + 1.0}]
        foreach dx {2.0 7.0 12.0 17.0} {
            via metal1 metal3 [expr {$x0 + $dx}] 1.0 1.0
        }
    }

    # --------------------------------------------------------------------
    # Bias outputs to the bottom edge
    # --------------------------------------------------------------------
    lappend span(IB1) $x_ib1
    lappend span(IB2) $x_ib2
    lappend span(IB3) $x_ib3
    lappend span(VBQ) $x_vbq
    lappend span(sense) $x_sense
    foreach net $buses {
        set xs [lsort -real $span($net)]
        wire metal2 0.3 [lindex $xs 0] $bus($net) [lindex $xs end] $bus($net)
    }
    foreach {net x} [list IB1 $x_ib1 IB2 $x_ib2 IB3 $x_ib3 VBQ $x_vbq] {
        via metal2 metal3 $x $bus($net)
        wire metal3 0.4 $x $bus($net) $x 0.2
    }

    # sense: down to RR, tapped for the sense inverter gate
    via metal2 metal3 $x_sense $bus(sense)
    set y_rr [bias_level [lindex $rr 0] top 0]
    wire metal3 0.4 $x_sense $bus(sense) $x_sense $y_rr
    via metal1 metal3 $x_sense $y_rr
    wire metal1 0.23 $x_inv1 $y_sense $x_sense $y_sense
    via metal1 metal3 $x_sense $y_sense

    # --------------------------------------------------------------------
    # Rails, straps, taps and well
    # --------------------------------------------------------------------
    rect metal1 0 0 $right $y_vss
    rect psubdiff 0.3 0.5 [expr {$right - 0.3}] 1.5
    rect psubdiffcont 0.5 0.7 [expr {$right - 0.5}] 1.3
    rect mcon 0.5 0.7 [expr {$right - 0.5}] 1.3

    rect metal1 0 [expr {$y_strap2 - 0.4}] [expr {$x_vcm - 1.0}] [expr {$y_strap2 + 0.4}]
    rect metal1 0 [expr {$y_strap - 0.5}] $right [expr {$y_strap + 0.5}]
    rect psubdiff 1.5 [expr {$y_strap - 0.35}] [expr {$right - 0.5}] [expr {$y_strap + 0.35}]
    rect psubdiffcont 1.7 [expr {$y_strap - 0.17}] [expr {$right - 0.7}] [expr {$y_strap + 0.17}]
    rect mcon 1.7 [expr {$y_strap - 0.17}] [expr {$right - 0.7}] [expr {$y_strap + 0.17}]
    rect metal1 0 0 1.0 [expr {$y_strap + 0.5}]

    rect metal1 0 $y_vdda $right $top
    rect nwell 0 [expr {$yb_p - 0.7}] $right $top
    rect nsubdiff 0.3 [expr {$y_vdda + 0.5}] [expr {$right - 0.3}] [expr {$top - 0.5}]
    rect nsubdiffcont 0.5 [expr {$y_vdda + 0.7}] [expr {$right - 0.5}] [expr {$top - 0.7}]
    rect mcon 0.5 [expr {$y_vdda + 0.7}] [expr {$right - 0.5}] [expr {$top - 0.7}]

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------
    pin IB1   metal3 $x_ib1 0.2 1
    pin IB2   metal3 $x_ib2 0.2 2
    pin IB3   metal3 $x_ib3 0.2 3
    pin VCM   metal3 $x_vcm 0.2 4
    pin VBQ   metal3 $x_vbq 0.2 5
    pin VBL   metal3 $x_vbl 0.2 6
    pin READY metal2 0.2 $y_ready 7
    pin VDDA  metal1 [expr {$right / 2.0}] [expr {$top - 0.2}] 8
    pin VSS   metal1 [expr {$right / 2.0}] 0.2 9
}
