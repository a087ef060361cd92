# ----------------------------------------------------------------------------
# cacfol_bootstrap.tcl    drawn bootstrap of the sampling switch
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

# Sizes and nets as in the schematic. NMOS bodies are on vss, and every PMOS
# has its source on its own well.

#   instance   model          w     l      ng   drain    gate     source
set mos_table {
    xmchg      sg13_lv_nmos   5     0.13   1    vdd      boost    top
    xmcas      sg13_lv_nmos   40    0.13   8    gate     vdd      mid
    xmdn       sg13_lv_nmos   28    0.13   6    mid      phi_h    vss
    xmfollow   sg13_lv_nmos   2     0.13   1    gtop     gate     bot
    xmkick     sg13_lv_nmos   6     0.13   2    gtop     phi_t    vclamp
    xmclt      sg13_lv_nmos   40    0.13   8    bot      phi_t    vclamp
    xmclb      sg13_lv_nmos   40    0.13   8    vclamp   tbd      vss
    xmbot      sg13_lv_nmos   20    0.13   4    bot      phi_h    vss
    xmkin      sg13_lv_nmos   12    0.13   3    vin_sw   enb      bot
    xmenna     sg13_lv_nmos   4     0.13   1    enable   phi_t    enmid
    xmennb     sg13_lv_nmos   4     0.13   1    enmid    tbn      vss
    xmenbn     sg13_lv_nmos   2     0.13   1    enb      enable   vss
    xmtd1n     sg13_lv_nmos   0.5   0.13   1    tbn      phi_tb   vss
    xmtd2n     sg13_lv_nmos   3     0.13   1    tbd      tbn      vss
    xmba       sg13_lv_nmos   1     0.13   1    vdd      boostb   boost
    xmbb       sg13_lv_nmos   1     0.13   1    vdd      boost    boostb
    xmtop      sg13_lv_pmos   20    0.13   4    gate     gtop     top
    xmpin      sg13_lv_pmos   16    0.13   4    bot      enable   vin_sw
    xmoff      sg13_lv_pmos   2     0.13   1    gtop     phi_hb   vdd
    xmup       sg13_lv_pmos   4     0.13   1    mid      enable   vdd
    xmenpa     sg13_lv_pmos   24    0.13   4    enable   phi_t    vdd
    xmenpb     sg13_lv_pmos   3     0.13   1    enable   tbn      vdd
    xmenbp     sg13_lv_pmos   4     0.13   1    enb      enable   vdd
    xmtd1p     sg13_lv_pmos   1     0.13   1    tbn      phi_tb   vdd
    xmtd2p     sg13_lv_pmos   6     0.13   1    tbd      tbn      vdd
}

#   instance   side   units   top      bottom
set cap_table {
    xcb        20.4   4       top      bot
    xcba       8      1       boost    phi_h
    xcbb       8      1       boostb   phi_t
    xcmid      7      1       mid      vss
    xcenmid    4      1       enmid    vss
    xcgtop     3.3    1       gtop     vss
}

# Finger widths are rounded to 10 nm, so that half a finger lies on the
# 5 nm grid.
foreach {name model width length fingers drain gate source} $mos_table {
    set mos_model($name)   $model
    set mos_finger($name)  [expr {round(100.0 * $width / $fingers) / 100.0}]
    set mos_length($name)  $length
    set mos_fingers($name) $fingers
    set mos_nets($name)    [list $drain $gate $source]
}
foreach {name side units top bottom} $cap_table {
    set cap_side($name)  $side
    set cap_units($name) $units
    set cap_nets($name)  [list $top $bottom]
}

proc piece {name x y args} {
    global mos_model mos_finger mos_length mos_fingers
    return [mos $name $mos_model($name) $mos_finger($name) $mos_length($name) $mos_fingers($name) $x $y {*}$args]
}

proc net_of {name terminal} {
    global mos_nets
    return [lindex $mos_nets($name) [lsearch {drain gate source} $terminal]]
}

# ----------------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------------

# Every net runs on one Metal4 track of the channel between the NMOS band
# below and the PMOS band and boost capacitor above. Terminals reach their
# track by Metal3 risers, and no two risers share an x where their spans meet.

set riser_pitch 0.9
set track_pitch 0.9
set track_nets {phi_t phi_tb phi_h phi_hb vss vin_sw vdd tbn tbd vclamp enmid enb
                enable boost boostb mid gtop bot gate top}
set risers {}

proc claimed {x y1 y2} {
    global risers riser_pitch
    set low  [expr {min($y1, $y2) - 0.5}]
    set high [expr {max($y1, $y2) + 0.5}]
    foreach riser $risers {
        lassign $riser rx ry1 ry2
        if {abs($x - $rx) < $riser_pitch - 0.01 && $low < $ry2 && $high > $ry1} {return 1}
    }
    return 0
}

proc claim {x y1 y2} {
    global risers
    if {[claimed $x $y1 $y2]} {error "riser at x = $x from $y1 to $y2 crosses another"}
    lappend risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc reach {net x} {
    global track_low track_high
    if {![info exists track_low($net)]} {
        set track_low($net) $x
        set track_high($net) $x
    }
    set track_low($net)  [expr {min($track_low($net), $x)}]
    set track_high($net) [expr {max($track_high($net), $x)}]
}

# Metal3 riser from a terminal on metal `from` at (x, y) to the net's track
proc drop {net x y from} {
    global track
    claim $x $y $track($net)
    riser $net $x $y $from
}

# the same for a riser claimed already
proc riser {net x y from} {
    global track
    set ty $track($net)
    if {$from < 3} {
        stack $x $y $from 3 [expr {$from == 1 ? 0.3 : 0.4}]
    } elseif {$from == 4} {
        stack $x $y 3 4
    }
    wire m3 0.4 $x $y $x $ty
    stack $x $ty 3 4
    reach $net $x
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

drc off
load cacfol_bootstrap -silent
box values 0 0 0 0

set ring      1.0
set comb      1.0
set clear     0.35
set cap_gap   2.0

set sources_up   {viasrc -40 viadrn +40}
set sources_down {viasrc +40 viadrn -40}

set nmos_row {xmchg xmcas xmdn xmfollow xmkick xmclt xmclb xmbot phases
              xmkin xmenna xmennb xmenbn xmtd1n xmtd2n xmba xmbb}
set small_caps {xcba xcbb xcmid xcenmid xcgtop}
set phase_pins {phi_t phi_tb phi_h phi_hb}

set nmos_x1 2.0
set nmos_y1 2.0
set nmos_y  [expr {$nmos_y1 + $ring + 0.9}]
set source_y [expr {$nmos_y1 + 0.5}]

# ----------------------------------------------------------------------------
# NMOS band
# ----------------------------------------------------------------------------

# One p-tap ring holds the NMOS devices and the small capacitors. Sources lie
# on combs over the ring's lower edge, with vias into it where they are vss.
# Each device keeps its gate riser on its left and its drain and source
# risers on its right.

set x [expr {$nmos_x1 + $ring + 2.0}]
foreach name $nmos_row {
    if {$name eq "phases"} {
        # room for the phase risers
        set phase_x [expr {$x - 1.0}]
        set x [expr {$x + [llength $phase_pins] * $riser_pitch + 1.0}]
        continue
    }
    piece $name $x $nmos_y {*}$sources_down
    set gate_x($name)  [expr {[dev $name left] - 0.5}]
    set drain_x($name) [expr {[dev $name right] + 0.6}]
    set drain_y($name) [expr {[dev $name y2] + $clear + $comb / 2.0}]
    gate_bar $name left
    comb $name drain up [expr {$drain_y($name) - $comb / 2.0}] [expr {$drain_y($name) + $comb / 2.0}] \
        [expr {[dev $name left] + 0.05}] [expr {$drain_x($name) + 0.4}]
    if {[net_of $name source] eq "vss"} {
        set xa [expr {[dev $name left] + 0.05}]
        set xb [expr {[dev $name right] - 0.05}]
        comb $name source down [expr {$source_y - 0.3}] [expr {$source_y + 0.3}] $xa $xb
        via 1 [expr {$xa + 0.1}] [expr {$source_y - 0.2}] [expr {$xb - 0.1}] [expr {$source_y + 0.2}]
    } else {
        set source_x($name) [expr {$drain_x($name) + $riser_pitch}]
        comb $name source down [expr {$source_y - 0.3}] [expr {$source_y + 0.3}] \
            [expr {[dev $name left] + 0.05}] [expr {$source_x($name) + 0.3}]
    }
    set x [expr {[dev $name right] + 3.2}]
}

# small capacitors beside the devices, inside the same ring
set cap_y [expr {$nmos_y1 + $ring + 0.9}]
set x [expr {$x - 0.5}]
foreach name $small_caps {
    set cap_box($name) [capacitor $name $cap_side($name) $x $cap_y]
    set x [expr {[lindex $cap_box($name) 2] + $cap_gap}]
}
set nmos_x2 [expr {$x - $cap_gap + 1.5 + $ring}]

set nmos_y2 0
foreach name $nmos_row {
    if {$name ne "phases"} {
        set nmos_y2 [expr {max($nmos_y2, $drain_y($name) + $comb / 2.0 + 0.8 + $ring)}]
    }
}
foreach name $small_caps {
    set nmos_y2 [expr {max($nmos_y2, [lindex $cap_box($name) 3] + 1.1)}]
}
tap_ring p $nmos_x1 $nmos_y1 $nmos_x2 $nmos_y2

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# The tracks start above the top-plate tabs of the small capacitors.
set tab_top 0
foreach name $small_caps {
    set tab_top [expr {max($tab_top, [lindex $cap_box($name) 3] + 1.9 + 0.56)}]
}
set channel_y1 [expr {$tab_top + 0.5}]
set k 0
foreach net $track_nets {
    set track($net) [expr {$channel_y1 + $k * $track_pitch}]
    incr k
}
set channel_y2 [expr {$channel_y1 + ($k - 1) * $track_pitch}]

# ----------------------------------------------------------------------------
# NMOS and small capacitor risers
# ----------------------------------------------------------------------------

# phase pins in order along the bottom edge
set k 0
foreach net $phase_pins {
    set pin_x($net) [expr {$phase_x + $k * $riser_pitch}]
    drop $net $pin_x($net) 0.2 3
    incr k
}

# the gate of xmdn is drawn on its own below
foreach name $nmos_row {
    if {$name eq "phases"} continue
    if {$name ne "xmdn"} {
        drop [net_of $name gate] $gate_x($name) [dev $name cy] 1
    }
    drop [net_of $name drain] $drain_x($name) $drain_y($name) 2
    if {[info exists source_x($name)]} {
        drop [net_of $name source] $source_x($name) $source_y 2
    }
}

# xmdn gate to phi_h
set x $gate_x(xmdn)
set y [dev xmdn cy]
claim $x $y $track(phi_h)
stack $x $y 1 3 0.3
wire m3 0.4 $x $y $x $track(phi_h)
stack $x $track(phi_h) 3 4
reach phi_h $x

# top plates up; bottom plates up to a phase or down into the ring
foreach name $small_caps {
    lassign $cap_box($name) x1 y1 x2 y2
    lassign $cap_nets($name) top_net bottom_net
    set point [top_tab $cap_box($name) [expr {$x1 + 2.0}] up]
    drop $top_net {*}$point 4
    if {$bottom_net eq "vss"} {
        set point [bottom_tab $cap_box($name) [expr {$x2 - 2.0}] down]
        lassign $point px py
        claim $px 0 $py
        stack $px $py 1 4
    } else {
        set point [bottom_tab $cap_box($name) [expr {$x2 - 2.0}] up]
        drop $bottom_net {*}$point 4
    }
}

# ----------------------------------------------------------------------------
# Boost capacitor
# ----------------------------------------------------------------------------

# The boost capacitor is a 2 x 2 array at the left edge, next to the switch's
# gate in the core. One Metal5 plate joins the bottom plates and one
# TopMetal1 plate the top plates, and both tabs come down into the channel.

# shift of a group of risers, each from its own y to its track, to a free place
proc free_shift {risers_wanted {direction 1}} {
    for {set step 0} {$step < 200} {incr step} {
        set shift [expr {$direction * $step * 0.1}]
        set clear 1
        foreach {x y1 y2} $risers_wanted {
            if {[claimed [expr {$x + $shift}] $y1 $y2]} {
                set clear 0
                break
            }
        }
        if {$clear} {return $shift}
    }
    error "no free place for risers $risers_wanted"
}

set array_x1 $nmos_x1
set array_y1 [expr {$channel_y2 + 3.0}]
set pitch [expr {$cap_side(xcb) + 1.2 + 1.0}]
for {set k 0} {$k < $cap_units(xcb)} {incr k} {
    set box_k [capacitor xcb$k $cap_side(xcb) [expr {$array_x1 + ($k % 2) * $pitch}] [expr {$array_y1 + ($k / 2) * $pitch}]]
}
lassign $box_k - - array_x2 array_y2
rect m5 $array_x1 $array_y1 $array_x2 $array_y2
rect m6 [expr {$array_x1 + 0.8}] [expr {$array_y1 + 0.8}] [expr {$array_x2 - 0.8}] [expr {$array_y2 - 0.8}]
set array_box [list $array_x1 $array_y1 $array_x2 $array_y2]

set x [expr {$array_x2 - 3.0}]
set x [expr {$x + [free_shift [list $x $track(top) $array_y1] -1]}]
set point [top_tab $array_box $x down]
drop top {*}$point 4
set x [expr {$x - 5.0}]
set x [expr {$x + [free_shift [list $x $track(bot) $array_y1] -1]}]
set point [bottom_tab $array_box $x down]
drop bot {*}$point 4

# ----------------------------------------------------------------------------
# PMOS band
# ----------------------------------------------------------------------------

# Three wells side by side: xmtop on the top plate, xmpin on vin_sw and the
# rest on vdd. Each device moves right until its gate and drain risers find
# room among the risers from below.

set wells {top {xmtop} vin_sw {xmpin} vdd {xmoff xmup xmenpa xmenpb xmenbp xmtd1p xmtd2p}}

set pmos_y1 [expr {$channel_y2 + 1.0}]
set pmos_y  [expr {$pmos_y1 + $ring + 1.7}]
set pmos_y2 0
set x [expr {$array_x2 + 2.5}]
foreach {well names} $wells {
    set x [expr {$x + [free_shift [list [expr {$x + 0.5}] $track($well) $pmos_y1]]}]
    set well_x1($well) $x
    set x [expr {$x + $ring + 1.4}]
    foreach name $names {
        set span [expr {$mos_fingers($name) * ($mos_length($name) + 0.38) + 0.30}]
        set x [expr {$x + [free_shift [list [expr {$x - 0.5}] $track([net_of $name gate]) $pmos_y1 \
                                            [expr {$x + $span + 0.6}] $track([net_of $name drain]) $pmos_y1]]}]
        piece $name [expr {$x - 0.31}] $pmos_y {*}$sources_up
        set gate_x($name)  [expr {[dev $name left] - 0.5}]
        set drain_x($name) [expr {[dev $name right] + 0.6}]
        set drain_y($name) [expr {$pmos_y1 + 0.5}]
        claim $gate_x($name) $track([net_of $name gate]) [dev $name cy]
        claim $drain_x($name) $track([net_of $name drain]) $drain_y($name)
        set pmos_y2 [expr {max($pmos_y2, [dev $name y2] + 1.0 + $ring)}]
        set x [expr {[dev $name right] + 2.6}]
    }
    set well_x2($well) [expr {$x - 2.6 + 2.0 + $ring}]
    set x [expr {$well_x2($well) + 3.0}]
}

foreach {well names} $wells {
    well $well_x1($well) $pmos_y1 $well_x2($well) $pmos_y2
    foreach name $names {
        gate_bar $name left
        comb $name drain down [expr {$drain_y($name) - 0.3}] [expr {$drain_y($name) + 0.3}] \
            [expr {[dev $name left] + 0.05}] [expr {$drain_x($name) + 0.4}]
        set xa [expr {[dev $name left] + 0.05}]
        set xb [expr {[dev $name right] - 0.05}]
        comb $name source up [expr {$pmos_y2 - 0.8}] [expr {$pmos_y2 - 0.2}] $xa $xb
        via 1 [expr {$xa + 0.1}] [expr {$pmos_y2 - 0.7}] [expr {$xb - 0.1}] [expr {$pmos_y2 - 0.3}]
        riser [net_of $name gate] $gate_x($name) [dev $name cy] 1
        riser [net_of $name drain] $drain_x($name) $drain_y($name) 2
    }
    drop $well [expr {$well_x1($well) + 0.5}] [expr {$pmos_y1 + 0.5}] 1
}

# ----------------------------------------------------------------------------
# Tracks, supplies and pins
# ----------------------------------------------------------------------------

# gate and vin_sw leave at the left edge on Metal2
set pin_end 1.0
foreach net {gate vin_sw} {
    stack $pin_end $track($net) 2 4
    rect m2 0 [expr {$track($net) - 0.3}] $pin_end [expr {$track($net) + 0.3}]
    reach $net $pin_end
}

# vss shields vin_sw from the phases
drop vss [expr {$nmos_x1 + 0.5}] [expr {$nmos_y2 - 0.5}] 1
reach vss $track_high(vin_sw)

foreach net $track_nets {
    wire m4 0.4 $track_low($net) $track($net) $track_high($net) $track($net)
}

# vss: Metal3 strap from the ring's left side to the edge
set vss_y [expr {($nmos_y1 + $nmos_y2) / 2.0}]
rect m3 0 [expr {$vss_y - 1.0}] [expr {$nmos_x1 + $ring}] [expr {$vss_y + 1.0}]
stack [expr {$nmos_x1 + 0.5}] $vss_y 1 3

# vdd: Metal3 strap over the tops of the wells, under the boost capacitor
set vdd_y [expr {$pmos_y2 - 0.5}]
rect m3 0 [expr {$vdd_y - 1.0}] $well_x2(vdd) [expr {$vdd_y + 1.0}]
foreach x [list [expr {$well_x1(vdd) + 0.5}] [expr {$well_x2(vdd) - 0.5}]] {
    stack $x $vdd_y 1 3
}
foreach name [dict get $wells vdd] {
    via 2 [expr {[dev $name left] + 0.15}] [expr {$vdd_y - 0.2}] [expr {[dev $name right] - 0.15}] [expr {$vdd_y + 0.2}]
}

set port_boxes [list \
    vdd    m3 0 [expr {$vdd_y - 0.8}] 0.6 [expr {$vdd_y + 0.8}] \
    vss    m3 0 [expr {$vss_y - 0.8}] 0.6 [expr {$vss_y + 0.8}] \
    vin_sw m2 0 [expr {$track(vin_sw) - 0.2}] 0.5 [expr {$track(vin_sw) + 0.2}] \
    gate   m2 0 [expr {$track(gate) - 0.2}] 0.5 [expr {$track(gate) + 0.2}]]
foreach net $phase_pins {
    lappend port_boxes $net m3 [expr {$pin_x($net) - 0.15}] 0 [expr {$pin_x($net) + 0.15}] 0.5
}
foreach {name layer x1 y1 x2 y2} $port_boxes {
    label_on $name $layer $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# written to the working directory, build/layout under make
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cacfol_bootstrap: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
foreach {name layer px1 py1 px2 py2} $port_boxes {
    puts [format "  pin %-6s %s x %.3f y %.3f" $name $layer [expr {($px1 + $px2) / 2.0 - $x1}] [expr {($py1 + $py2) / 2.0 - $y1}]]
}
gds write cacfol_bootstrap.gds
quit -noprompt
