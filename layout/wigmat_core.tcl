# ============================================================================
# wigmat_core.tcl: detector core, blocks placed and wired
# ============================================================================

set here [file dirname [info script]]
source $here/common.tcl
foreach block {wigmat_split wigmat_limiter wigmat_gilbert wigmat_latch wigmat_bias} {
    source $here/$block.tcl
}

namespace eval core {

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # Distances are from the core's vertical axis unless named y.
    variable inner_gap    4.5
    variable outer_width  15.0
    variable split_gap    12.1
    variable latch_gap    3.0
    variable bias_gap     4.0
    variable top_margin   1.0
    variable signal_w     0.4
    variable stub_w       0.3

    # output channel: limiter OUT and OUTB turn at these distances in from
    # the limiter's inner edge
    variable out_turn     1.6
    variable outb_turn    2.6

    # input channel, measured out from the limiter's outer edge
    variable ib_via       1.2
    variable vcm_track    2.4
    variable in_track     3.6
    variable rtn_track    4.8
    variable ib_track     6.0
    variable vdda_strap   {7.5 10.5}
    variable vss_strap    {11.5 14.5}

    # lower channel, above the split's top edge; the Gilbert bias fans out
    # well clear of the sample track, which it runs beside on one side only
    variable sample_y     1.6
    variable vbl_y        7.6
    variable vbq_y        9.1
    variable ib3_y        10.6

    # bias channel, below the bias cell's bottom edge
    variable drop_y       0.6
    variable ib_y         1.6
    variable vcm_y        2.8

    # control pins beside the bias cell
    variable control_gap  5.0
    variable control_step 1.0

    # ------------------------------------------------------------------------
    # Decoupling: XCDEC in nine units, RD1 to RD8 in one row
    # ------------------------------------------------------------------------
    variable cap_side     23.33
    variable cap_grid     3
    variable res_count    8
    variable res_l        0.51
    variable res_w        5.73
    variable decap_inset  5.0

    # MIM array geometry, measured from the generator: top-plate column and
    # capm row centres of the first unit, unit pitches, bottom-plate start
    variable plate_centre 11.865
    variable row_centre   12.465
    variable unit_pitch_x 26.39
    variable unit_pitch_y 24.93
    variable plate_reach  0.6

    # ------------------------------------------------------------------------
    # Supply
    # ------------------------------------------------------------------------
    variable stack_step   4.0
    variable stack_keep   1.3
    variable capm_keep    2.5
    variable drop_keep    2.0
    variable end_reach    3.0

    variable size
    variable label
    variable placed
    variable spots
    variable control
    variable X0
    array set size {}
    array set label {}
    array set placed {}
    array set spots {}
    array set control {}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc core::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc core::x {side distance} {
    variable X0
    return [snap [expr {$X0 + $side * $distance}]]
}

# bounding box and port labels of the cell being edited, in its own um
proc core::measure {cell ports} {
    variable size
    variable label
    set scale [cif scale out]
    select top cell
    set size($cell) [lmap v [box values] {snap [expr {$v * $scale}]}]
    foreach port $ports {
        findlabel $port
        lassign [box values] x y
        set label($cell,$port) [list [snap [expr {$x * $scale}]] [snap [expr {$y * $scale}]]]
    }
    select clear
}

# places CELL as instance INST with its bounding box's lower-left at (x, y),
# after mirroring it by the listed flips (sideways, upsidedown)
proc core::place {cell inst x y {flips {}}} {
    variable placed
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    foreach flip $flips {
        select cell $inst
        $flip
    }
    lassign [bbox $inst] bx by
    select cell $inst
    move e [snap [expr {$x - $bx}]]um
    move n [snap [expr {$y - $by}]]um
    select clear
    set placed($inst) [list $cell $x $y $flips]
}

# a point of a cell, given in the cell's own um, in core um
proc core::map {inst x y} {
    variable placed
    variable size
    lassign $placed($inst) cell px py flips
    lassign $size($cell) x0 y0 x1 y1
    if {"sideways" in $flips} {
        set X [expr {$px + $x1 - $x}]
    } else {
        set X [expr {$px + $x - $x0}]
    }
    if {"upsidedown" in $flips} {
        set Y [expr {$py + $y1 - $y}]
    } else {
        set Y [expr {$py + $y - $y0}]
    }
    return [list [snap $X] [snap $Y]]
}

proc core::port {inst name} {
    variable placed
    variable label
    set cell [lindex $placed($inst) 0]
    return [map $inst {*}$label($cell,$name)]
}

proc core::extent {inst} {
    variable placed
    variable size
    lassign $placed($inst) cell px py
    lassign $size($cell) x0 y0 x1 y1
    return [list $px $py [snap [expr {$px + $x1 - $x0}]] [snap [expr {$py + $y1 - $y0}]]]
}

# ----------------------------------------------------------------------------
# Supply stacks on block rails
# ----------------------------------------------------------------------------
# A flat copy of each block is searched for room for a rail-to-metal5 stack,
# because the blocks' MIM plates and cross wires sit near some rails.
proc core::rail_spots {cell rails} {
    variable size
    variable spots
    variable stack_step
    variable stack_keep
    variable capm_keep
    lassign $size($cell) x0 y0 x1 y1
    load ${cell}_flat
    foreach rail $rails {
        lassign $rail net y height metal
        set upper {metal3 via2 via3 metal4 via4 metal5 mimcap mimcapcontact}
        if {$metal eq "metal1"} {
            set upper [concat $upper {metal2 via1}]
        }
        set found {}
        for {set x [expr {$x0 + 2.0}]} {$x <= $x1 - 2.0} {set x [expr {$x + $stack_step}]} {
            if {[empty $x $y $stack_keep $upper] && [empty $x $y $capm_keep {mimcap}]} {
                lappend found [snap $x]
            }
        }
        set spots($cell,$net) [list $y $height $metal $found]
    }
}

proc core::empty {x y reach layers} {
    box [expr {$x - $reach}]um [expr {$y - $reach}]um [expr {$x + $reach}]um [expr {$y + $reach}]um
    select clear
    select area [join $layers ,]
    set found [lindex [what -list] 0]
    select clear
    return [expr {[llength $found] == 0}]
}

# metal5 strap over a rail with stacks at the free spots; keep lists x
# spans in core um that the core's own metal4 crosses. With ends set, the
# rail is also carried out past both sides of the block to a stack each.
proc core::rail_strap {inst net x_left x_right keep {ends 0}} {
    variable spots
    variable placed
    variable end_reach
    set cell [lindex $placed($inst) 0]
    lassign $spots($cell,$net) y height metal found
    set yc [lindex [map $inst 0 $y] 1]
    set half [expr {$height / 2.0}]
    rect metal5 $x_left [expr {$yc - $half}] $x_right [expr {$yc + $half}]
    if {$ends} {
        lassign [extent $inst] bx0 - bx1
        foreach edge [list $bx0 $bx1] side {-1 1} {
            set xc [expr {$edge + $side * ($end_reach - 1.2)}]
            rect $metal $edge [expr {$yc - $half}] [expr {$edge + $side * $end_reach}] [expr {$yc + $half}]
            via $metal metal4 $xc $yc 1.0
            via metal4 metal5 $xc $yc 1.6
        }
    }
    foreach x $found {
        set xc [lindex [map $inst $x $y] 0]
        set clear 1
        foreach span $keep {
            lassign $span a b
            if {$xc > $a && $xc < $b} { set clear 0 }
        }
        if {!$clear} continue
        via $metal metal4 $xc $yc 1.0
        via metal4 metal5 $xc $yc 1.6
    }
    return [list $net $yc $height $x_left $x_right]
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
proc core::draw_blocks {} {
    set ports {
        wigmat_split   {INC INC_RTN REF REF_RTN SINC SREF}
        wigmat_limiter {IN INB OUT OUTB VCM IBIAS VDDA VSS}
        wigmat_gilbert {AP AN BP BN OUTP OUTN VBQ VBL IBIAS VDDA VSS}
        wigmat_latch   {INP INN EN DEC VDDA VSS}
        wigmat_bias    {IB1 IB2 IB3 VCM VBQ VBL READY VDDA VSS}
    }
    foreach {cell names} $ports {
        load $cell
        draw_$cell
        measure $cell $names
        flatten ${cell}_flat
    }
}

# rails in each block's own um: net, centre y, height, metal
proc core::find_rails {} {
    variable label
    set height $::limiter::height
    set rail $::limiter::rail
    rail_spots wigmat_limiter [list \
        [list VSS [expr {$rail / 2.0}] $rail metal2] \
        [list VDDA [expr {$height - $rail / 2.0}] $rail metal2]]
    set height $::gilbert::height
    rail_spots wigmat_gilbert [list [list VSS 1.5 3.0 metal2] \
        [list VDDA [expr {$height - 1.5}] 3.0 metal2]]

    # latch and bias: 2 um metal1 rails, VDDA label 0.2 um below the top
    foreach cell {wigmat_latch wigmat_bias} {
        set top [expr {[lindex $label($cell,VDDA) 1] + 0.2}]
        rail_spots $cell [list [list VSS 1.0 2.0 metal1] \
            [list VDDA [expr {$top - 1.0}] 2.0 metal1]]
    }
}

proc core::place_blocks {} {
    variable size
    variable label
    variable X0
    variable inner_gap
    variable outer_width
    variable split_gap
    variable latch_gap
    variable bias_gap
    variable d_gilbert
    variable d_inner
    variable d_outer
    variable width

    lassign $size(wigmat_gilbert) gx0 gy0 gx1 gy1
    lassign $size(wigmat_limiter) lx0 ly0 lx1 ly1
    set d_gilbert [snap [expr {($gx1 - $gx0) / 2.0}]]
    set d_inner   [snap [expr {$d_gilbert + $inner_gap}]]
    set d_outer   [snap [expr {$d_inner + $lx1 - $lx0}]]
    set X0        [snap [expr {$d_outer + $outer_width}]]
    set width     [expr {2 * $X0}]

    # split on the axis at the bottom edge
    lassign $size(wigmat_split) sx0 sy0 sx1 sy1
    place wigmat_split xsplit [expr {$X0 - ($sx1 - $sx0) / 2.0}] 0

    # Gilbert cell above it
    set y_gilbert [expr {$sy1 - $sy0 + $split_gap}]
    place wigmat_gilbert xgil [expr {$X0 - $d_gilbert}] $y_gilbert

    # Limiters upside down, so OUT lies below OUTB as AP lies below AN. The
    # AP label sits on the upper AP tile and the lower AN tile is one tile
    # pitch above it; OUT and OUTB are centred between the two.
    set y_ap [lindex [port xgil AP] 1]
    set y_an [expr {$y_ap + $::gilbert::tile_pitch}]
    set out  [lindex $label(wigmat_limiter,OUT) 1]
    set outb [lindex $label(wigmat_limiter,OUTB) 1]
    set mid [expr {$ly1 - ($out + $outb) / 2.0}]
    set y_limiter [expr {($y_ap + $y_an) / 2.0 - $mid}]
    place wigmat_limiter xlimi [expr {$X0 - $d_outer}] $y_limiter {upsidedown}
    place wigmat_limiter xlimr [expr {$X0 + $d_inner}] $y_limiter {upsidedown sideways}

    # latch mirrored, so INN (filt_p) sits on the OUTP side
    lassign [extent xgil] - - - y_top
    lassign $size(wigmat_latch) tx0 ty0 tx1 ty1
    place wigmat_latch xlatch [expr {$X0 - ($tx1 - $tx0) / 2.0}] \
        [expr {$y_top + $latch_gap + $ty0}] {sideways}

    # bias cell above the latch, IB1 and IB2 equally far from the axis
    set top [expr {[lindex $label(wigmat_latch,VDDA) 1] + 0.2}]
    set y_latch_top [lindex [map xlatch 0 $top] 1]
    lassign $size(wigmat_bias) bx0 by0 bx1 by1
    set centre [expr {([lindex $label(wigmat_bias,IB1) 0] + [lindex $label(wigmat_bias,IB2) 0]) / 2.0}]
    place wigmat_bias xbias [expr {$X0 - ($centre - $bx0)}] \
        [expr {$y_latch_top + $bias_gap + $by0}]
}

# ----------------------------------------------------------------------------
# Limiter outputs to the Gilbert inputs
# ----------------------------------------------------------------------------
# Both sides are drawn by the same code mirrored about the axis, so ainc and
# aref see the same wire and ainc_b and aref_b likewise. OUT turns down to
# the AP (BP) strap and OUTB up to the AN (BN) strap by the same length.
proc core::outputs {side} {
    namespace upvar [namespace current] d_inner d_inner out_turn out_turn \
        outb_turn outb_turn signal_w signal_w stub_w stub_w
    set limiter [expr {$side < 0 ? "xlimi" : "xlimr"}]
    set strap   [expr {$side < 0 ? "AP" : "BP"}]
    lassign [port xgil $strap] x_gilbert y_p
    set y_n [expr {$y_p + $::gilbert::tile_pitch}]

    foreach pin {OUT OUTB} turn [list $out_turn $outb_turn] y_strap [list $y_p $y_n] {
        lassign [port $limiter $pin] x y
        set x_turn [x $side [expr {$d_inner - $turn}]]
        wire metal2 $stub_w $x $y $x_turn $y
        via metal2 metal3 $x_turn $y
        path metal3 $signal_w [list $x_turn $y $x_turn $y_strap $x_gilbert $y_strap]
    }
}

# ----------------------------------------------------------------------------
# Limiter inputs and bias in the outer channel
# ----------------------------------------------------------------------------
# Tracks from the limiter outwards: VCM, the sample, its return, the bias
# current. Verticals are metal2 and every entry into the limiter is metal3.
proc core::inputs {side} {
    namespace upvar [namespace current] d_outer d_outer ib_via ib_via \
        vcm_track vcm_track in_track in_track rtn_track rtn_track \
        ib_track ib_track sample_y sample_y signal_w signal_w stub_w stub_w \
        y_vcm y_vcm y_ib y_ib
    set limiter [expr {$side < 0 ? "xlimi" : "xlimr"}]
    set sample  [expr {$side < 0 ? "SINC" : "SREF"}]
    set return  [expr {$side < 0 ? "INC_RTN" : "REF_RTN"}]
    lassign [extent xsplit] - - - y_split

    # sample: up from the split, out under the limiter, up to IN
    lassign [port xsplit $sample] xs ys
    lassign [port $limiter IN] xi yi
    set x_track [x $side [expr {$d_outer + $in_track}]]
    set y_track [expr {$y_split + $sample_y}]
    path metal3 $signal_w [list $xs $ys $xs $y_track $x_track $y_track]
    via metal2 metal3 $x_track $y_track
    wire metal2 $signal_w $x_track $y_track $x_track $yi
    via metal2 metal3 $x_track $yi
    wire metal3 $signal_w $x_track $yi $xi $yi

    # return: out along the bottom edge, up to INB
    lassign [port xsplit $return] xr yr
    lassign [port $limiter INB] xb yb
    set x_track [x $side [expr {$d_outer + $rtn_track}]]
    path metal2 $signal_w [list $xr $yr $x_track $yr $x_track $yb]
    via metal2 metal3 $x_track $yb
    wire metal3 $signal_w $x_track $yb $xb $yb

    # VCM down from the bias channel
    lassign [port $limiter VCM] xv yv
    set x_track [x $side [expr {$d_outer + $vcm_track}]]
    via metal2 metal3 $x_track $y_vcm
    wire metal2 $signal_w $x_track $y_vcm $x_track $yv
    via metal2 metal3 $x_track $yv
    wire metal3 $signal_w $x_track $yv $xv $yv

    # bias current, back to metal2 beside the limiter's edge
    lassign [port $limiter IBIAS] xc yc
    set x_track [x $side [expr {$d_outer + $ib_track}]]
    set x_via   [x $side [expr {$d_outer + $ib_via}]]
    via metal2 metal3 $x_track $y_ib
    wire metal2 $signal_w $x_track $y_ib $x_track $yc
    via metal2 metal3 $x_track $yc
    wire metal3 $signal_w $x_track $yc $x_via $yc
    via metal2 metal3 $x_via $yc
    wire metal2 $stub_w $x_via $yc $xc $yc
}

# ----------------------------------------------------------------------------
# Bias distribution
# ----------------------------------------------------------------------------
# IB1, IB2 and VCM run out along the bias channel in metal3. IB3, VBQ and VBL
# drop in metal4 over the latch and the Gilbert cell's centre column, which
# holds no MIM, and fan out in metal3 under the Gilbert cell.
proc core::bias {} {
    namespace upvar [namespace current] d_outer d_outer vcm_track vcm_track \
        ib_track ib_track drop_y drop_y ib_y ib_y vcm_y vcm_y \
        vbl_y vbl_y vbq_y vbq_y ib3_y ib3_y signal_w signal_w \
        y_vcm y_vcm y_ib y_ib drops drops
    set y_bias [lindex [map xbias 0 0] 1]
    set y_ib  [expr {$y_bias - $ib_y}]
    set y_vcm [expr {$y_bias - $vcm_y}]
    lassign [extent xsplit] - - - y_split

    # limiter bias
    foreach side {-1 1} pin {IB1 IB2} {
        lassign [port xbias $pin] x y
        path metal3 $signal_w [list $x $y $x $y_ib [x $side [expr {$d_outer + $ib_track}]] $y_ib]
    }
    lassign [port xbias VCM] x y
    wire metal3 $signal_w $x $y $x $y_vcm
    wire metal3 $signal_w [x -1 [expr {$d_outer + $vcm_track}]] $y_vcm \
        [x 1 [expr {$d_outer + $vcm_track}]] $y_vcm

    # Gilbert bias
    set drops {}
    foreach pin {IB3 VBQ VBL} target {IBIAS VBQ VBL} level [list $ib3_y $vbq_y $vbl_y] {
        lassign [port xbias $pin] x y
        lassign [port xgil $target] xg yg
        set y_drop [expr {$y_bias - $drop_y}]
        set y_fan  [expr {$y_split + $level}]
        wire metal3 $signal_w $x $y $x $y_drop
        via metal3 metal4 $x $y_drop
        wire metal4 $signal_w $x $y_drop $x $y_fan
        via metal3 metal4 $x $y_fan
        path metal3 $signal_w [list $x $y_fan $xg $y_fan $xg $yg]
        lappend drops $x
    }
}

# ----------------------------------------------------------------------------
# Filter outputs to the latch, control pins
# ----------------------------------------------------------------------------
proc core::latch {} {
    namespace upvar [namespace current] latch_gap latch_gap signal_w signal_w \
        stub_w stub_w control_gap control_gap control_step control_step \
        top_margin top_margin y_top y_top X0 X0 control control
    lassign [extent xgil] - - - y_gilbert
    set y_turn [expr {$y_gilbert + $latch_gap / 2.0}]
    foreach from {OUTP OUTN} to {INN INP} {
        lassign [port xgil $from] xg yg
        lassign [port xlatch $to] xl yl
        path metal3 $signal_w [list $xg $yg $xg $y_turn $xl $y_turn $xl $yl]
    }

    # EN and DEC up the right of the bias cell, READY up its left
    lassign [extent xbias] bx0 - bx1 by1
    set y_top [expr {$by1 + $top_margin}]
    set d_control [expr {max($bx1 - $X0, $X0 - $bx0) + $control_gap}]
    foreach inst {xlatch xlatch xbias} pin {DEC EN READY} \
            x_up [list [x 1 $d_control] [x 1 [expr {$d_control + $control_step}]] [x -1 $d_control]] {
        lassign [port $inst $pin] x y
        path metal2 $stub_w [list $x $y $x_up $y $x_up $y_top]
        set control($pin) $x_up
    }
}

# ----------------------------------------------------------------------------
# Decoupling above the incident limiter
# ----------------------------------------------------------------------------
# RD1 to RD8 sit on the limiter's VSS rail with their dec_mid heads tied by a
# metal3 sheet to the bottom plates of the first MIM row. The generator joins
# the plates of each column; the sheet joins the columns below and metal5
# straps join the top plates over each row.
proc core::decap {} {
    namespace upvar [namespace current] cap_side cap_side cap_grid cap_grid \
        res_count res_count res_l res_l res_w res_w decap_inset decap_inset \
        plate_centre plate_centre row_centre row_centre plate_reach plate_reach \
        unit_pitch_x unit_pitch_x unit_pitch_y unit_pitch_y straps straps
    lassign [extent xlimi] lx0 - - ly1
    set x [expr {$lx0 + $decap_inset}]

    # damping resistors
    lassign [device rdec sky130_fd_pr__res_high_po_5p73 $x [expr {$ly1 + 0.5}] \
        l $res_l nx $res_count guard 0] rx0 ry0 rx1 ry1
    rect metal1 [expr {$rx0 + 0.02}] [expr {$ly1 - 1.0}] [expr {$rx1 - 0.02}] [expr {$ry0 + 2.105}]
    rect metal1 [expr {$rx0 + 0.02}] [expr {$ry1 - 2.105}] [expr {$rx1 - 0.02}] [expr {$ry1 - 0.06}]
    set y_head [expr {$ry1 - 1.0825}]
    for {set i 0} {$i < $res_count} {incr i} {
        via metal1 metal3 [expr {$rx0 + $res_w / 2.0 + $i * ($res_w + 0.48)}] $y_head 1.0
    }

    # MIM array and its bottom-plate sheet
    lassign [device cdec sky130_fd_pr__cap_mim_m3_1 $x [expr {$ry1 + 1.5}] \
        w $cap_side l $cap_side nx $cap_grid ny $cap_grid] cx0 cy0 cx1 cy1
    rect metal3 $cx0 [expr {$y_head - 0.5}] $cx1 [expr {$cy0 + $plate_reach + 1.0}]

    # top plates to VDDA
    for {set row 0} {$row < $cap_grid} {incr row} {
        set yc [expr {$cy0 + $row_centre + $row * $unit_pitch_y}]
        rect metal5 0 [expr {$yc - 1.2}] $cx1 [expr {$yc + 1.2}]
        for {set column 0} {$column < $cap_grid} {incr column} {
            via metal4 metal5 [expr {$cx0 + $plate_centre + $column * $unit_pitch_x}] $yc 1.6
        }
        lappend straps [list VDDA $yc 2.4 0 $cx1]
    }
}

# ----------------------------------------------------------------------------
# Supply grid
# ----------------------------------------------------------------------------
# Every block rail gets a metal5 strap across the core with stacks down to
# it. Metal4 straps at both outer edges join the straps of each net.
proc core::supply {} {
    namespace upvar [namespace current] width width d_outer d_outer \
        vdda_strap vdda_strap vss_strap vss_strap drops drops drop_keep drop_keep \
        straps straps
    set keep {}
    foreach x $drops {
        lappend keep [list [expr {$x - $drop_keep}] [expr {$x + $drop_keep}]]
    }
    # limiter straps stop at the output channels, clear of the Gilbert
    # cell's input tiles
    lassign [extent xlimi] - - left
    lassign [extent xlimr] right
    foreach inst {xlimi xlimr xgil xlatch xbias} \
            x_left [list 0 $right 0 0 0] x_right [list $left $width $width $width $width] {
        set spans [expr {$inst in {xgil xlatch} ? $keep : {}}]
        set ends  [expr {$inst in {xlatch xbias}}]
        foreach net {VSS VDDA} {
            lappend straps [rail_strap $inst $net $x_left $x_right $spans $ends]
        }
    }

    set low  1e9
    set high -1e9
    foreach strap $straps {
        lassign $strap net yc height
        set low  [expr {min($low, $yc - $height / 2.0)}]
        set high [expr {max($high, $yc + $height / 2.0)}]
    }
    foreach side {-1 1} {
        foreach net {VDDA VSS} span [list $vdda_strap $vss_strap] {
            lassign $span near far
            set xa [x $side [expr {$d_outer + $near}]]
            set xb [x $side [expr {$d_outer + $far}]]
            set xc [expr {($xa + $xb) / 2.0}]
            rect metal4 $xa $low $xb $high
            foreach strap $straps {
                lassign $strap strap_net yc - x_left x_right
                if {$strap_net eq $net && $xc > $x_left && $xc < $x_right} {
                    via metal4 metal5 $xc $yc 1.6
                }
            }
        }
    }
    return [list $low $high]
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
proc core::draw {} {
    variable straps {}
    variable y_top
    variable d_outer
    variable vdda_strap
    variable vss_strap
    variable control
    draw_blocks
    find_rails
    load wigmat_core
    place_blocks
    bias
    foreach side {-1 1} {
        outputs $side
        inputs $side
    }
    latch
    decap
    lassign [supply] low high

    # ports: pin pairs on the split's wires at the bottom edge
    set index 1
    foreach name {INC INC_RTN REF REF_RTN} {
        lassign [port xsplit $name] x y
        rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.6
        pin $name metal2 $x 0.2 $index
        incr index
    }
    foreach name {EN DEC READY} {
        pin $name metal2 $control($name) [expr {$y_top - 0.2}] $index
        incr index
    }

    # supplies on the left-hand metal4 straps
    set y [expr {($low + $high) / 2.0}]
    foreach name {VDDA VSS} span [list $vdda_strap $vss_strap] {
        set x [x -1 [expr {$d_outer + ([lindex $span 0] + [lindex $span 1]) / 2.0}]]
        pin $name metal4 $x $y $index
        incr index
    }
}

core::draw
gds write wigmat_core.gds
quit -noprompt
