# ============================================================================
# wigmat_gilbert.tcl: Gilbert phase detector with its RC filter
# ============================================================================

namespace eval gilbert {
    # device sizes, per finger or per body
    variable tail_w       3.0
    variable tail_l       0.5
    variable switch_w     5.0
    variable switch_l     0.3
    variable couple_cap   16
    variable bias_l       12.5
    variable bias_bodies  4
    variable load_l       13
    variable filter_l     35.8
    variable filter_cap   25.5
    variable out_cap      12

    # placement
    variable pitch        1.7
    variable half_width   77.2
    variable height       142.5
    variable tile_pitch   19.5

    # one unit per finger; D is a dummy with every terminal on VSS
    variable tail_units   {D M3 M2 M3 M2 M3 M2 M3 M2 M3 M2 M3 M2 M3 M2 M2
                           M1 D M1
                           M3 M2 M2 M3 M2 M3 M3 M3 M2 M3 M2 M3 M2 M3 M2 D}
    variable lower_units  {D M4 M10 M5 M11 M11 M5 M10 M4 D}
    variable quad_units   {D M6 M12 M7 M13 M8 M14 M9 M15 M15 M9 M14 M8 M13 M7 M12 M6 D}

    # drain gate source
    variable nets
    array set nets {
        M1  {IBIAS IBIAS VSS}
        M2  {TAILA IBIAS VSS}
        M3  {TAILB IBIAS VSS}
        M4  {SAP GBPL TAILA}
        M5  {SAN GBNL TAILA}
        M10 {SBP GAPL TAILB}
        M11 {SBN GANL TAILB}
        M6  {XN GAPQ SAP}
        M7  {XP GANQ SAP}
        M8  {XP GAPQ SAN}
        M9  {XN GANQ SAN}
        M12 {XN GBPQ SBP}
        M13 {XP GBNQ SBP}
        M14 {XP GBPQ SBN}
        M15 {XN GBNQ SBN}
    }

    # metal3 tracks between the rows
    variable track
    array set track {
        IBIAS  3.9   VBQ    4.8   VBL    5.7
        TAILA 11.0   TAILB 11.9
        GBPL  12.8   GBNL  13.7   GAPL  14.6   GANL  15.5
        SAP   23.1   SAN   24.0   SBP   24.9   SBN   25.8
        GAPQ  26.7   GANQ  27.6   GBPQ  28.5   GBNQ  29.4
        XP    37.0   XN    37.9
    }
    variable tail_bottom   7.0
    variable lower_bottom 17.14
    variable quad_bottom  31.04
    variable load_bottom  39.0
    variable filter_bottom 59.0
    variable out_bottom   100.5
    variable couple_bottom 3.5
    variable big_bottom   {81.5 110.5}

    # metal2 verticals in the side channels, as distance from the centre
    variable channel
    array set channel {
        -1,XN 38.8  -1,XP 39.8  -1,GANQ 40.8 -1,GAPQ 41.8 -1,GANL 42.8 -1,GAPL 43.8
         1,XP 38.8   1,XN 39.8   1,GBNQ 40.8  1,GBPQ 41.8  1,GBNL 42.8  1,GBPL 43.8
        -1,VBQ 44.8 -1,VBL 45.8  1,VBQ 44.8   1,VBL 45.8
    }
    variable strap        31.5
    variable extent
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc gilbert::x {side distance} {
    variable half_width
    return [expr {$half_width + $side * $distance}]
}

# a metal2 drop from (x, y) onto a metal3 track, extending that track
proc gilbert::drop {net x y} {
    variable track
    variable extent
    set ty $track($net)
    wire metal2 0.3 $x $y $x $ty
    via metal2 metal3 $x $ty
    gilbert::reach $net $x
}

proc gilbert::reach {net x} {
    variable extent
    if {[info exists extent($net)]} {
        lassign $extent($net) low high
        set extent($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($net) [list $x $x]
    }
}

proc gilbert::tracks {} {
    variable track
    variable extent
    foreach net [array names extent] {
        lassign $extent($net) low high
        wire metal3 0.4 $low $track($net) $high $track($net)
    }
}

# substrate tap: p+ stripe with its contacts up to metal1
proc gilbert::tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] \
        [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] \
        [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] \
        [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# Every unit is one finger with its gate contact below. flip 1 puts the source
# on the left; the switch rows use -1 so their drops miss the row below.
proc gilbert::row {prefix units bottom w l flip} {
    variable pitch
    variable half_width
    variable nets
    variable strap
    set n [llength $units]
    set s [expr {$l / 2.0 + 0.145}]
    set pad [expr {min($l / 2.0 - 0.005, 0.23)}]
    set join [expr {$bottom - 0.74}]

    for {set i 0} {$i < $n} {incr i} {
        set kind [lindex $units $i]
        set u [expr {$half_width + ($i - ($n - 1) / 2.0) * $pitch}]
        set bb [device ${prefix}$i sky130_fd_pr__nfet_01v8 \
            [expr {$u - ($l + 0.58) / 2.0}] [expr {$bottom - 0.44}] \
            w $w l $l nf 1 guard 0 topc 0 botc 1]
        if {abs(([lindex $bb 0] + [lindex $bb 2]) / 2.0 - $u) > 0.002} {
            error "unit ${prefix}$i is off its pitch: $bb"
        }
        set xs [expr {$u - $flip * $s}]
        set xd [expr {$u + $flip * $s}]
        set xg [expr {$u + $flip * ($s + 0.3)}]

        # dummy: one metal1 sheet over source, drain and gate
        if {$kind eq "D"} {
            rect metal1 [expr {$u - $s - 0.115}] [expr {$bottom - 0.39}] \
                [expr {$u + $s + 0.115}] [expr {$bottom + $w}]
            if {$prefix eq "tail"} {
                via metal1 metal2 $xs [expr {$bottom + 0.35}]
                wire metal2 0.3 $xs [expr {$bottom + 0.35}] $xs 1.5
            }
            continue
        }
        lassign $nets($kind) drain gate source

        # gate contact down to a jog and a via
        rect metal1 [expr {$u - $pad}] [expr {$join - 0.15}] \
            [expr {$u + $pad}] [expr {$bottom - 0.39}]
        rect metal1 [expr {min($u - $flip * $pad, $xg + $flip * 0.2)}] [expr {$join - 0.15}] \
            [expr {max($u - $flip * $pad, $xg + $flip * 0.2)}] [expr {$join + 0.15}]
        via metal1 metal2 $xg $join
        gilbert::drop $gate $xg $join

        # source
        via metal1 metal2 $xs [expr {$bottom + 0.35}]
        if {$source eq "VSS"} {
            wire metal2 0.3 $xs [expr {$bottom + 0.35}] $xs 1.5
        } else {
            gilbert::drop $source $xs [expr {$bottom + 0.35}]
        }

        # drain; the diode joins its drain to the gate via instead
        if {$drain eq $gate} {
            via metal1 metal2 $xd [expr {$bottom + 0.35}]
            rect metal2 [expr {min($xd, $xg) - 0.2}] [expr {$join - 0.2}] \
                [expr {max($xd, $xg) + 0.2}] [expr {$bottom + 0.55}]
        } else {
            via metal1 metal2 $xd [expr {$bottom + $w - 0.35}]
            gilbert::drop $drain $xd [expr {$bottom + $w - 0.35}]
        }
    }

    # taps at both ends, tied to the VSS straps
    set end [expr {($n - 1) / 2.0 * $pitch + ($l + 0.58) / 2.0}]
    foreach side {-1 1} {
        set inner [gilbert::x $side [expr {$end + 0.6}]]
        set outer [gilbert::x $side [expr {$end + 1.4}]]
        gilbert::tap [expr {min($inner, $outer)}] [expr {$bottom - 0.2}] \
            [expr {max($inner, $outer)}] [expr {$bottom + $w}]
        set mid [expr {$bottom + $w / 2.0}]
        set last [gilbert::x $side [expr {$end - ($l + 0.58) / 2.0 + $s + 0.1}]]
        set there [gilbert::x $side $strap]
        wire metal1 0.5 $last $mid $there $mid
        via metal1 metal2 $there $mid
    }
}

# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------
# body centre x and contact centre y of body i in an array placed at bb
proc gilbert::body {bb nx w i} {
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    return [expr {$cx + ($i - ($nx - 1) / 2.0) * ($w + 0.48)}]
}

proc gilbert::heads {bb} {
    return [list [expr {[lindex $bb 1] + 1.08}] [expr {[lindex $bb 3] - 1.08}]]
}

# metal1 between the heads of two neighbouring bodies
proc gilbert::bridge {bb nx w i j y} {
    set half [expr {$w / 2.0 - 0.05}]
    set xi [gilbert::body $bb $nx $w $i]
    set xj [gilbert::body $bb $nx $w $j]
    rect metal1 [expr {min($xi, $xj) - $half}] [expr {$y - 0.5}] \
        [expr {max($xi, $xj) + $half}] [expr {$y + 0.5}]
}

# metal2 between the heads of two bodies further apart
proc gilbert::link {bb nx w i j y} {
    set xi [gilbert::body $bb $nx $w $i]
    set xj [gilbert::body $bb $nx $w $j]
    via metal1 metal2 $xi $y
    via metal1 metal2 $xj $y
    wire metal2 0.4 $xi $y $xj $y
}

# a row of nx 5.73 um res_high_po bodies centred on xc; returns its box
proc gilbert::resistors {name bottom l nx xc} {
    set bb [device $name sky130_fd_pr__res_high_po_5p73 0 $bottom l $l nx $nx guard 0]
    set shift [expr {$xc - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    select cell $name
    move e ${shift}um
    select clear
    return [bbox $name]
}

# a dummy body shorted end to end and tied to the VSS strap on its side at
# mid-height, so that it neither floats nor couples a free node to XP/XN
proc gilbert::short {bb nx w i} {
    variable strap
    lassign [gilbert::heads $bb] low high
    set x [gilbert::body $bb $nx $w $i]
    rect metal1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
    set mid [expr {($low + $high) / 2.0}]
    set xs [gilbert::x [expr {$x < $gilbert::half_width ? -1 : 1}] $strap]
    via metal1 metal2 $x $mid
    wire metal2 0.4 $x $mid $xs $mid
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Places a MIM cap and brings its top plate out above it on metal3; returns
# the plate centre and the height of that metal3 line. The line sits 1.5 um
# over the plate because other metal3 must keep 1.2 um from a bottom plate
# and 1.34 um from the cap itself.
proc gilbert::cap {name size x y} {
    set bb [device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set top [lindex $bb 3]
    set line [expr {$top + 1.5}]
    rect metal4 [expr {$cx - 0.5}] [expr {$top - 1.2}] [expr {$cx + 0.5}] [expr {$line + 0.2}]
    via metal3 metal4 $cx $line
    return [list $cx $cy $line $bb]
}

# ----------------------------------------------------------------------------
# Side columns: coupling networks and the first filter caps
# ----------------------------------------------------------------------------
proc gilbert::side {side} {
    variable couple_cap
    variable bias_l
    variable bias_bodies
    variable filter_cap
    variable couple_bottom
    variable tile_pitch
    variable big_bottom
    variable channel
    variable half_width
    variable track

    if {$side < 0} {
        set tiles {{AP GAPL VBL} {AP GAPQ VBQ} {AN GANQ VBQ} {AN GANL VBL}}
        set bigs  {{C3 XN} {C1 XP}}
        set tag   A
    } else {
        set tiles {{BP GBPL VBL} {BP GBPQ VBQ} {BN GBNQ VBQ} {BN GBNL VBL}}
        set bigs  {{C2 XP} {C4 XN}}
        set tag   B
    }
    set outer 74.66
    set bodies $bias_bodies
    set gate_low  $couple_bottom
    set gate_high 0

    # coupling tiles
    set k 0
    set inputs {}
    foreach tile $tiles {
        lassign $tile input gate bias
        set y [expr {$couple_bottom + $k * $tile_pitch}]
        set width [expr {$couple_cap + 1.86}]
        set x [expr {$side < 0 ? [gilbert::x -1 $outer] : [gilbert::x 1 $outer] - $width}]
        lassign [gilbert::cap couple$tag$k $couple_cap $x $y] cx cy line

        set x [gilbert::x $side 52.5]
        set x [expr {$side < 0 ? $x - 2.84 : $x}]
        set rb [device bias$tag$k sky130_fd_pr__res_high_po_0p35 $x $y \
            l $bias_l nx $bodies guard 0]
        lassign [gilbert::heads $rb] low high
        set first [expr {$side < 0 ? 0 : $bodies - 1}]
        set last  [expr {$side < 0 ? $bodies - 1 : 0}]
        for {set b 0} {$b < $bodies - 1} {incr b} {
            gilbert::bridge $rb $bodies 0.35 $b [expr {$b + 1}] [expr {$b % 2 ? $high : $low}]
        }
        set xo [gilbert::body $rb $bodies 0.35 $first]
        set xi [gilbert::body $rb $bodies 0.35 $last]

        # gate node: resistor head, plate line and channel
        via metal1 metal3 $xo $high
        wire metal3 0.4 $xo $high $xo $line
        set xc [gilbert::x $side $channel($side,$gate)]
        wire metal3 0.4 $cx $line $xc $line
        via metal2 metal3 $xc $line
        set gate_high [expr {max($gate_high, $line)}]

        # bias end
        via metal1 metal3 $xi $high
        set xv [gilbert::x $side $channel($side,$bias)]
        wire metal3 0.4 $xi $high $xv $high
        via metal2 metal3 $xv $high

        # input on the bottom plate
        set xe [gilbert::x $side [expr {$half_width - 0.4}]]
        wire metal3 1.0 $xe $cy [gilbert::x $side 74.0] $cy
        lappend inputs $input $cy
        incr k
    }

    # equal channel verticals for every gate and bias net
    foreach net [list G${tag}PL G${tag}NL G${tag}PQ G${tag}NQ VBQ VBL] {
        set xc [gilbert::x $side $channel($side,$net)]
        wire metal2 0.3 $xc $gate_low $xc $gate_high
        if {[info exists track($net)]} {
            via metal2 metal3 $xc $track($net)
            gilbert::reach $net $xc
        }
    }

    # input pins on the edge
    foreach {net} [list ${tag}P ${tag}N] {
        set ys {}
        foreach {name y} $inputs { if {$name eq $net} { lappend ys $y } }
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        rect metal3 [expr {$xe - 0.4}] [expr {$y1 - 0.5}] [expr {$xe + 0.4}] [expr {$y2 + 0.5}]
    }

    # first filter caps, cross-coupled between the sides
    set k 0
    foreach big $bigs {
        lassign $big name net
        set width [expr {$filter_cap + 1.86}]
        set x [expr {$side < 0 ? [gilbert::x -1 $outer] : [gilbert::x 1 $outer] - $width}]
        lassign [gilbert::cap $name $filter_cap $x [lindex $big_bottom $k]] cx cy line
        set xc [gilbert::x $side $channel($side,$net)]
        wire metal3 0.4 $cx $line $xc $line
        via metal2 metal3 $xc $line
        wire metal2 0.3 $xc $track($net) $xc $line
        via metal2 metal3 $xc $track($net)
        gilbert::reach $net $xc

        # plate to the edge strap
        set xs [gilbert::x $side 76.2]
        wire metal3 1.0 $xs $cy [gilbert::x $side 74.0] $cy
        via metal2 metal3 $xs $cy
        incr k
    }
    return $inputs
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
proc draw_wigmat_gilbert {} {
    namespace upvar gilbert \
        tail_w tail_w tail_l tail_l switch_w switch_w switch_l switch_l \
        load_l load_l filter_l filter_l out_cap out_cap \
        tail_units tail_units lower_units lower_units quad_units quad_units \
        tail_bottom tail_bottom lower_bottom lower_bottom quad_bottom quad_bottom \
        load_bottom load_bottom filter_bottom filter_bottom out_bottom out_bottom \
        half_width half_width height height strap strap track track extent extent \
        channel channel
    array unset extent
    set xc $half_width
    set width [expr {2 * $half_width}]

    # rails, with no via1 under the port labels at the centre
    foreach y [list 0 [expr {$height - 3}]] {
        rect metal1 0 $y $width [expr {$y + 3}]
        rect metal2 0 $y $width [expr {$y + 3}]
        rect via1 0.2 [expr {$y + 0.2}] [expr {$xc - 2}] [expr {$y + 2.8}]
        rect via1 [expr {$xc + 2}] [expr {$y + 0.2}] [expr {$width - 0.2}] [expr {$y + 2.8}]
    }
    foreach side {-1 1} {
        set x [gilbert::x $side 76.2]
        wire metal2 2.0 $x 1.0 $x [expr {$height - 5.5}]
        set x [gilbert::x $side $strap]
        wire metal2 1.0 $x 1.5 $x [expr {$out_bottom - 0.6}]
    }

    # transistor rows
    gilbert::row tail  $tail_units  $tail_bottom  $tail_w   $tail_l   1
    gilbert::row lower $lower_units $lower_bottom $switch_w $switch_l -1
    gilbert::row quad  $quad_units  $quad_bottom  $switch_w $switch_l -1

    # loads R1/R2, R1 R2 R2 R1 between dummies
    set nx 6
    set w 5.73
    set rl [gilbert::resistors load $load_bottom $load_l $nx $xc]
    lassign [gilbert::heads $rl] low high
    gilbert::short $rl $nx $w 0
    gilbert::short $rl $nx $w 5
    gilbert::link $rl $nx $w 1 4 $high
    gilbert::bridge $rl $nx $w 2 3 $high
    gilbert::bridge $rl $nx $w 3 4 $low
    set x [expr {$xc - 8.795}]
    via metal1 metal2 $x $low
    gilbert::drop XP $x $low
    set x [expr {$xc - 3.695}]
    via metal1 metal2 $x $low
    gilbert::drop XN $x $low
    set supply [expr {$xc + 6.21}]
    via metal1 metal3 $supply $low
    wire metal3 0.6 $supply $low $supply [expr {$height - 1.5}]
    via metal2 metal3 $supply [expr {$height - 1.5}]

    # second section R3/R4, interleaved with R3 on the odd bodies
    set nx 12
    set rf [gilbert::resistors filter $filter_bottom $filter_l $nx $xc]
    lassign [gilbert::heads $rf] low high
    set upper [expr {$high + 0.55}]
    set lower [expr {$high - 0.55}]
    set up    [expr {$low + 0.55}]
    set down  [expr {$low - 0.55}]
    gilbert::short $rf $nx $w 0
    gilbert::short $rf $nx $w 11
    foreach {i j} {9 7 5 3} { gilbert::link $rf $nx $w $i $j $upper }
    foreach {i j} {2 4 6 8} { gilbert::link $rf $nx $w $i $j $lower }
    foreach {i j} {7 5 3 1} { gilbert::link $rf $nx $w $i $j $up }
    foreach {i j} {4 6 8 10} { gilbert::link $rf $nx $w $i $j $down }

    # XP enters at body 9 and must hop over the XN track on metal2
    set x [gilbert::body $rf $nx $w 9]
    via metal1 metal3 $x $up
    wire metal3 0.4 $x $up $x 38.6
    via metal2 metal3 $x 38.6
    gilbert::drop XP $x 38.6
    set x [gilbert::body $rf $nx $w 2]
    via metal1 metal3 $x $down
    wire metal3 0.4 $x $down $x $track(XN)
    gilbert::reach XN $x

    # outputs with C5/C6 over the straps
    foreach {side body level net name} [list -1 1 $upper OUTP C5 1 10 $lower OUTN C6] {
        set x [gilbert::body $rf $nx $w $body]
        set turn [gilbert::x $side 20.0]
        via metal1 metal2 $x $level
        wire metal2 0.4 $x $level $turn $level
        via metal2 metal3 $turn $level
        wire metal3 0.4 $turn $level $turn $height
        set size [expr {$out_cap + 1.86}]
        set left [expr {$side < 0 ? [gilbert::x -1 37.26] : [gilbert::x 1 37.26] - $size}]
        lassign [gilbert::cap $name $out_cap $left $out_bottom] cx cy line
        wire metal3 0.4 $cx $line $turn $line

        # ground tab below the plate, since via2 may not sit under the cap
        set x [gilbert::x $side $strap]
        rect metal3 [expr {$x - 0.5}] [expr {$out_bottom - 1.0}] [expr {$x + 0.5}] [expr {$out_bottom + 0.5}]
        via metal2 metal3 $x [expr {$out_bottom - 0.6}]
    }

    # coupling networks and first filter caps
    set inputs(-1) [gilbert::side -1]
    set inputs(1)  [gilbert::side 1]

    # XP/XN, gate and bias tracks
    gilbert::tracks

    # bias pins through the VSS rail on metal3
    foreach {net x} [list IBIAS $xc VBQ [gilbert::x -1 44.8] VBL [gilbert::x -1 45.8]] {
        wire metal3 0.4 $x 0.2 $x $track($net)
    }

    # ports
    foreach {side p n} {-1 AP AN 1 BP BN} {
        set x [gilbert::x $side [expr {$half_width - 0.4}]]
        array set at $inputs($side)
        pin $p metal3 $x $at($p) [expr {$side < 0 ? 1 : 3}]
        pin $n metal3 $x $at($n) [expr {$side < 0 ? 2 : 4}]
        array unset at
    }
    pin OUTP  metal3 [gilbert::x -1 20.0] [expr {$height - 0.3}] 5
    pin OUTN  metal3 [gilbert::x 1 20.0]  [expr {$height - 0.3}] 6
    pin VBQ   metal3 [gilbert::x -1 44.8] 0.3 7
    pin VBL   metal3 [gilbert::x -1 45.8] 0.3 8
    pin IBIAS metal3 $xc 0.3 9
    pin VDDA  metal2 $xc [expr {$height - 1.5}] 10
    pin VSS   metal2 $xc 1.5 11
}
