# ============================================================================
# common.tcl: placement and wiring procedures for the core layout
# ============================================================================

# All coordinates are in um. Magic keeps a box in internal units, so every
# procedure sets its own box and leaves no state behind that another relies on.

set ::routing_layers {locali metal1 metal2 metal3 metal4 metal5}
set ::contact_between {
    locali,metal1 mcon
    metal1,metal2 via1
    metal2,metal3 via2
    metal3,metal4 via3
    metal4,metal5 via4
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# a straight wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set half [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire $layer ($x1,$y1)-($x2,$y2) is not straight"
    }
}

# a path through a list of points, x y x y ...; each leg must be straight
proc path {layer w points} {
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        wire $layer $w $x1 $y1 $x2 $y2
    }
}

# ----------------------------------------------------------------------------
# Contacts: a stack from one routing layer to another, centred on (x, y)
# ----------------------------------------------------------------------------
# The square of side s is painted on every layer of the stack with its cut
# type between; Magic generates the cut arrays when it writes GDS.
proc via {from to x y {s 0.4}} {
    set layers $::routing_layers
    set i [lsearch $layers $from]
    set j [lsearch $layers $to]
    if {$i < 0 || $j < 0} { error "via: unknown layer $from or $to" }
    if {$i > $j} { lassign [list $i $j] j i }
    set half [expr {$s / 2.0}]
    array set cut $::contact_between
    for {set k $i} {$k < $j} {incr k} {
        set lower [lindex $layers $k]
        set upper [lindex $layers [expr {$k + 1}]]
        rect $cut($lower,$upper) [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------
# Places DEVICE (for example sky130_fd_pr__nfet_01v8) as instance NAME with its
# lower-left corner at (x, y) and returns that bounding box in um.
proc device {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bb [box values]
    set scale [cif scale out]
    set dx [expr {round(($x - [lindex $bb 0] * $scale) * 1000) / 1000.0}]
    set dy [expr {round(($y - [lindex $bb 1] * $scale) * 1000) / 1000.0}]
    move e ${dx}um
    move n ${dy}um
    select cell $name
    set bb [box values]
    select clear
    return [lmap v $bb {expr {round($v * $scale * 1000) / 1000.0}}]
}

# bounding box of a placed instance in um
proc bbox {name} {
    select cell $name
    set bb [box values]
    select clear
    set scale [cif scale out]
    return [lmap v $bb {expr {$v * $scale}}]
}

# ----------------------------------------------------------------------------
# Ports: a label on metal in the top cell, made a port in the given order
# ----------------------------------------------------------------------------
proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Places an nfet (kind n) or pfet (kind p) centred on x with its diffusion
# starting at yb; pad is top or bottom, the only side with gate contacts.
# Returns a dict of strip x positions, diffusion span, gate x, pad y and L.
proc fet {name kind x yb w l nf pad} {
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    if {$kind eq "n"} {
        set device sky130_fd_pr__nfet_01v8
        set margin [expr {$pad eq "top" ? 0.13 : 0.44}]
        set reach  0.275
    } else {
        set device sky130_fd_pr__pfet_01v8
        set margin [expr {$pad eq "top" ? 0.31 : 0.5}]
        set width  [expr {$width + 0.36}]
        set reach  0.32
    }
    set topc [expr {$pad eq "top"}]
    set botc [expr {$pad ne "top"}]
    device $name $device [expr {$x - $width / 2.0}] [expr {$yb - $margin}] \
        w $w l $l nf $nf guard 0 topc $topc botc $botc
    set yt [expr {$yb + $w}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set pad_y [expr {$pad eq "top" ? $yt + $reach : $yb - $reach}]
    return [dict create x $x strips $strips gates $gates yb $yb yt $yt pad $pad_y l $l]
}

# a dummy's gate pad, strips and diffusion shorted in metal1
proc fet_short {fet} {
    set strips [dict get $fet strips]
    set x1 [expr {[lindex $strips 0] - 0.115}]
    set x2 [expr {[lindex $strips end] + 0.115}]
    set pad [dict get $fet pad]
    if {$pad < [dict get $fet yb]} {
        rect metal1 $x1 [expr {$pad - 0.115}] $x2 [expr {[dict get $fet yb] + 0.3}]
    } else {
        rect metal1 $x1 [expr {[dict get $fet yt] - 0.3}] $x2 [expr {$pad + 0.115}]
    }
}
