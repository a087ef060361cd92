# ----------------------------------------------------------------------------
# draw.tcl    drawing helpers for the core's layout script
# ----------------------------------------------------------------------------

# Every length is in um, and every corner is put on the 5 nm grid.

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
               [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# straight wire between two points, ends squared off by half its width
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# Magic fills a via area with cuts when it writes GDS. Level n joins metal n
# to metal n+1, and level 5 is TopVia1 up to TopMetal1.
proc via {level x1 y1 x2 y2} {
    set below m$level
    set above m[expr {$level + 1}]
    if {$level == 5} {
        rect $below [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect $above [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    } else {
        rect $below [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect $above [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

# vias from metal `from` up to metal `to`, centred on a point
proc stack {x y from to {size 0.4}} {
    set half [expr {$size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        set edge [expr {$level == 5 ? max($half, 0.5) : $half}]
        via $level [expr {$x - $edge}] [expr {$y - $edge}] [expr {$x + $edge}] [expr {$y + $edge}]
    }
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# A tap strip is 1 um of diffusion, contacted along its length.
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# Metal1 ring of the given width, by its outer edge
proc metal1_ring {x1 y1 x2 y2 {width 1.0}} {
    rect m1 $x1 $y1 $x2 [expr {$y1 + $width}]
    rect m1 $x1 [expr {$y2 - $width}] $x2 $y2
    rect m1 $x1 $y1 [expr {$x1 + $width}] $y2
    rect m1 [expr {$x2 - $width}] $y1 $x2 $y2
}

# Contacts stop short of the corners, so that no two contact areas abut and
# Magic never cuts them at less than the contact spacing.
proc tap_ring {kind x1 y1 x2 y2 {width 1.0}} {
    metal1_ring $x1 $y1 $x2 $y2 $width
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    foreach {left right} [list $x1 [expr {$x1 + $width}] [expr {$x2 - $width}] $x2] {
        rect ${kind}sd $left [expr {$y1 + $width}] $right [expr {$y2 - $width}]
        rect ${kind}sc [expr {$left + 0.07}] [expr {$y1 + $width + 0.4}] \
                       [expr {$right - 0.07}] [expr {$y2 - $width - 0.4}]
    }
}

# n-well with its tap ring, the ring given by its outer edge
proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    tap_ring n $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------

# place a generated cell with its lower left corner at (x, y); returns its box
proc generate {id device x y args} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sg13g2::$device $id {*}$args
    select cell $id
    set bbox [box values]
    select clear
    return $bbox
}

# Turn a placed cell by 90 degrees and put its lower left corner at (x, y).
proc turn {id x y} {
    select cell $id
    rotate 90
    move to [on_grid $x]um [on_grid $y]um
    set bbox [box values]
    select clear
    return $bbox
}

# MOS device: the generator's w is one finger. Gates are joined by Metal1
# rails above and below the fingers, and every source and drain contact
# carries a Metal2 strip that the combs below pick up.
proc mos {id model width length fingers x y args} {
    global device
    set bbox [generate $id $model $x $y w $width l $length nf $fingers m 1 \
                  guard 0 doports 0 conn_gates 1 viagate 0 topc 1 botc 1 {*}$args]
    lassign $bbox x1 y1 x2 y2
    set pitch [expr {$length + 0.38}]
    set span  [expr {$fingers * $pitch + 0.30}]
    set cx    [expr {($x1 + $x2) / 2.0}]
    set cy    [expr {($y1 + $y2) / 2.0}]
    set device($id) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 cy $cy w $width l $length \
        nf $fingers pitch $pitch left [expr {$cx - $span / 2.0}] right [expr {$cx + $span / 2.0}] \
        top [expr {$cy + $width / 2.0 + 0.22}] bottom [expr {$cy - $width / 2.0 - 0.22}]]
    return $bbox
}

proc dev {id key} {
    global device
    return [dict get $device($id) $key]
}

# x of source/drain column k, counted from the left; even columns are drains
proc column {id k} {
    return [expr {[dev $id left] + 0.15 + $k * [dev $id pitch]}]
}

# Metal2 comb joining the drains (or sources) of a device above or below it
proc comb {id terminal side y1 y2 {xa {}} {xb {}}} {
    set first [expr {$terminal eq "drain" ? 0 : 1}]
    set reach [expr {[dev $id w] / 2.0 - 0.3}]
    set cy [expr {[dev $id cy] + ($side eq "up" ? $reach : -$reach)}]
    set edge [expr {$side eq "up" ? $y1 : $y2}]
    set low {}
    set high {}
    for {set k $first} {$k <= [dev $id nf]} {incr k 2} {
        set x [column $id $k]
        rect m2 [expr {$x - 0.1}] $cy [expr {$x + 0.1}] $edge
        if {$low eq {}} {set low $x}
        set high $x
    }
    if {$xa eq {}} {set xa [expr {$low - 0.1}]}
    if {$xb eq {}} {set xb [expr {$high + 0.1}]}
    rect m2 $xa $y1 $xb $y2
}

# Metal1 gate rails carried on from xa to xb
proc rails {id xa xb} {
    foreach y [list [dev $id top] [dev $id bottom]] {
        rect m1 $xa [expr {$y - 0.08}] $xb [expr {$y + 0.08}]
    }
}

# Metal1 bar joining both gate rails, beside the device
proc gate_bar {id side {width 0.4}} {
    if {$side eq "left"} {
        set x2 [expr {[dev $id left] - 0.3}]
        set x1 [expr {$x2 - $width}]
        rails $id $x1 [expr {[dev $id left] + 0.3}]
    } else {
        set x1 [expr {[dev $id right] + 0.3}]
        set x2 [expr {$x1 + $width}]
        rails $id [expr {[dev $id right] - 0.3}] $x2
    }
    rect m1 $x1 [expr {[dev $id bottom] - 0.08}] $x2 [expr {[dev $id top] + 0.08}]
    return [list $x1 $x2]
}

# Resistor: the generator draws it upright, its ends contacted up to Metal2.
proc resistor {id width length x y} {
    return [generate $id rppd $x $y w $width l $length m 1 nx 1 bar 0 guard 0 doports 0]
}

# Magic leaves the rppd's EXTBlock out of its GDS, so it is added as a mask
# hint over each resistor.
proc extblock {boxes} {
    set hints {}
    foreach bbox $boxes {
        lassign $bbox x1 y1 x2 y2
        lappend hints [on_grid [expr {$x1 - 0.2}]] [on_grid [expr {$y1 - 0.2}]] \
                      [on_grid [expr {$x2 + 0.2}]] [on_grid [expr {$y2 + 0.2}]]
    }
    property MASKHINTS_EXTBLOCK $hints
}

# The generator clamps a cap_cmim to 30 um sides unless its limits are
# raised, and the schematic has units up to 44 um.
proc capacitor {id side x y} {
    return [generate $id cap_cmim $x $y w $side l $side doports 0 lmax 100 wmax 100]
}

# port label on the given metal, in the order of the calls
proc label_on {name layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Capacitor terminals
# ----------------------------------------------------------------------------

# Both plates are brought out past the bottom plate's edge, above (side up)
# or below (down) the capacitor, and end on Metal4 at (x, y), the point
# returned. A tab stays 2 um inside the plate's width and reaches x by a
# Metal4 jog. The top plate's tab is TopMetal1 onto a TopVia1 pad 1.3 um clear
# of the bottom plate.
proc tab_place {bbox x} {
    lassign $bbox x1 y1 x2 y2
    return [expr {min(max($x, $x1 + 2.0), $x2 - 2.0)}]
}

# pad on layer beside the plate, offset from its edge, stacked down to a
# Metal4 run back to x
proc plate_tab {bbox x side layer level offset half inset reach via} {
    lassign $bbox x1 y1 x2 y2
    set tx [tab_place $bbox $x]
    if {$side eq "up"} {
        set y [expr {$y2 + $offset}]
        rect $layer [expr {$tx - $half}] [expr {$y2 - $inset}] [expr {$tx + $half}] [expr {$y + $reach}]
    } else {
        set y [expr {$y1 - $offset}]
        rect $layer [expr {$tx - $half}] [expr {$y - $reach}] [expr {$tx + $half}] [expr {$y1 + $inset}]
    }
    stack $tx $y 4 $level $via
    wire m4 0.6 $tx $y $x $y
    return [list $x $y]
}

proc top_tab {bbox x side} {
    return [plate_tab $bbox $x $side m6 6 1.9 1.0 2.0 0.7 1.0]
}

proc bottom_tab {bbox x side} {
    return [plate_tab $bbox $x $side m5 5 1.4 0.8 0.5 0.6 0.6]
}

# the x in [x1, x2] nearest to want that keeps 2.5 um from every x in taken
proc free_x {x1 x2 want taken} {
    for {set step 0} {$step < 1000} {incr step} {
        foreach x [list [expr {$want + $step * 0.1}] [expr {$want - $step * 0.1}]] {
            if {$x < $x1 || $x > $x2} continue
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < 2.5} {set clear 0}
            }
            if {$clear} {return [on_grid $x]}
        }
    }
    error "no free place between $x1 and $x2"
}
