# ----------------------------------------------------------------------------
# cacfol_clockgen.tcl    drawn clock generator of the track-and-hold
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

#   instance    model           w       l       ng
set mos_table {
    xmin1n      sg13_lv_nmos    0.5     0.13    1
    xmin1p      sg13_lv_pmos    1       0.13    1
    xmin2n      sg13_lv_nmos    0.5     0.13    1
    xmin2p      sg13_lv_pmos    1       0.13    1
    xmnta       sg13_lv_nmos    1       0.13    1
    xmntb       sg13_lv_nmos    1       0.13    1
    xmpta       sg13_lv_pmos    4       0.13    1
    xmptb       sg13_lv_pmos    4       0.13    1
    xmnha       sg13_lv_nmos    1       0.13    1
    xmnhb       sg13_lv_nmos    1       0.13    1
    xmpha       sg13_lv_pmos    4       0.13    1
    xmphb       sg13_lv_pmos    4       0.13    1
    xmtl1n      sg13_lv_nmos    1       0.13    1
    xmtl1p      sg13_lv_pmos    2       0.13    1
    xmtl2n      sg13_lv_nmos    1       0.13    1
    xmtl2p      sg13_lv_pmos    2       0.13    1
    xmt1n       sg13_lv_nmos    2       0.13    1
    xmt1p       sg13_lv_pmos    4       0.13    1
    xmt2n       sg13_lv_nmos    8       0.13    2
    xmt2p       sg13_lv_pmos    16      0.13    4
    xmt3n       sg13_lv_nmos    2       0.13    1
    xmt3p       sg13_lv_pmos    4       0.13    1
    xmh1n       sg13_lv_nmos    3       0.13    1
    xmh1p       sg13_lv_pmos    6       0.13    1
    xmh2n       sg13_lv_nmos    10      0.13    2
    xmh2p       sg13_lv_pmos    20      0.13    4
    xmh3n       sg13_lv_nmos    3       0.13    1
    xmh3p       sg13_lv_pmos    6       0.13    2
}

foreach {name model width length fingers} $mos_table {
    set mos_model($name)   $model
    set mos_finger($name)  [expr {round(100.0 * $width / $fingers) / 100.0}]
    set mos_length($name)  $length
    set mos_fingers($name) $fingers
}

proc span {name} {
    global mos_length mos_fingers
    return [expr {$mos_fingers($name) * ($mos_length($name) + 0.38) + 0.30}]
}

proc height {name} {
    global mos_finger
    return [expr {$mos_finger($name) + 0.74}]
}

# ----------------------------------------------------------------------------
# Stage table
# ----------------------------------------------------------------------------

# A column is one NMOS over one PMOS with a shared gate bar. The even and odd
# source/drain columns carry out, supply or mid (between the series PMOS).
# The track buffers stand in the order of the phase pins rather than mirrored,
# so that phi_t and phi_tb reach the top edge without crossing.

#   stage   output  drop   riser   columns: gate  side   nmos  even   odd     pmos  even    odd
set stage_table {
    t2      phi_t   right  1       { t1     left   xmt2n  out    supply  xmt2p  out     supply }
    t3      phi_tb  right  1       { phi_t  left   xmt3n  out    supply  xmt3p  out     supply }
    t1      t1      left   0       { nt     right  xmt1n  out    supply  xmt1p  out     supply }
    nor_t   nt      left   0       { phi_h  left   xmntb  out    supply  xmptb  out     mid
                                     clkb   right  xmnta  out    supply  xmpta  mid     supply }
    in1     clkb    left   0       { clk    right  xmin1n out    supply  xmin1p out     supply }
    tl1     tlateb  right  0       { phi_t  left   xmtl1n out    supply  xmtl1p out     supply }
    tl2     tlate   right  0       { tlateb left   xmtl2n out    supply  xmtl2p out     supply }
    in2     clkd    right  0       { clkb   left   xmin2n out    supply  xmin2p out     supply }
    nor_h   nh      right  0       { clkd   left   xmnha  supply out     xmpha  supply  mid
                                     tlate  right  xmnhb  supply out     xmphb  mid     out }
    h1      h1      right  0       { nh     left   xmh1n  out    supply  xmh1p  out     supply }
    h2      phi_h   right  1       { h1     left   xmh2n  out    supply  xmh2p  out     supply }
    h3      phi_hb  right  1       { phi_h  left   xmh3n  out    supply  xmh3p  out     supply }
}

# ----------------------------------------------------------------------------
# Horizontal placement
# ----------------------------------------------------------------------------

set stage_gap    1.2
set riser_pitch  3.2
set column_gap   1.0
set bar_reach    0.71
set drop_offset  0.6

drc off
load cacfol_clockgen -silent
box values 0 0 0 0

set x 1.0
set last_riser -100.0
set risers {}
set stages {}
foreach {stage output drop riser columns} $stage_table {
    lappend stages $stage
    set stage_output($stage) $output
    set stage_riser($stage)  $riser

    # columns relative to the stage's own origin
    set offset 0.0
    set low  0.0
    set high 0.0
    set entries {}
    foreach {gate side nmos n_even n_odd pmos p_even p_odd} $columns {
        set width [expr {max([span $nmos], [span $pmos])}]
        set column_left [expr {$offset + ($side eq "left" ? $bar_reach : 0.0)}]
        set column_right [expr {$column_left + $width}]
        set high [expr {$column_right + ($side eq "right" ? $bar_reach : 0.0)}]
        lappend entries [list $gate $side $nmos $n_even $n_odd $pmos $p_even $p_odd $column_left $column_right]
        set offset [expr {$high + $column_gap}]
    }
    # output drop beyond the outer column
    if {$drop eq "left"} {
        set drop_at [expr {$low - $drop_offset}]
        set low [expr {$drop_at - 0.21}]
    } else {
        set drop_at [expr {$high + $drop_offset}]
        set high [expr {$drop_at + 0.21}]
    }

    # phase lines kept a pin pitch apart
    set shift [expr {$x - $low}]
    if {$riser && $drop_at + $shift < $last_riser + $riser_pitch} {
        set shift [expr {$last_riser + $riser_pitch - $drop_at}]
    }
    set stage_drop($stage) [expr {$drop_at + $shift}]
    if {$riser} {set last_riser $stage_drop($stage)}
    set stage_columns($stage) {}
    foreach entry $entries {
        lassign $entry gate side nmos n_even n_odd pmos p_even p_odd column_left column_right
        lappend stage_columns($stage) [list $gate $side $nmos $n_even $n_odd $pmos $p_even $p_odd \
            [expr {$column_left + $shift}] [expr {$column_right + $shift}]]
    }
    set x [expr {$high + $shift + $stage_gap}]
}
set cell_x2 [expr {$x + 0.8}]

# gate bar centre of a column
proc gate_x {column} {
    lassign $column gate side nmos n_even n_odd pmos p_even p_odd column_left column_right
    if {$side eq "left"} {
        return [expr {$column_left - 0.5}]
    }
    return [expr {$column_right + 0.5}]
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

# one Metal3 track per gate net, shared where runs keep 1 um apart

foreach stage $stages {
    set net $stage_output($stage)
    lappend net_points($net) $stage_drop($stage)
}
foreach stage $stages {
    foreach column $stage_columns($stage) {
        set gate [lindex $column 0]
        lappend net_points($gate) [gate_x $column]
        lappend net_gates($gate) [gate_x $column]
    }
}
lappend net_points(clk) [expr {$cell_x2 - 0.15}]

set tracks {}
foreach net [lsort [array names net_gates]] {
    set low  [tcl::mathfunc::min {*}$net_points($net)]
    set high [tcl::mathfunc::max {*}$net_points($net)]
    set run($net) [list $low $high]
    set place 0
    while {1} {
        set free 1
        foreach other $tracks {
            if {$track($other) == $place} {
                lassign $run($other) other_low other_high
                if {$low < $other_high + 1.0 && $high > $other_low - 1.0} {set free 0}
            }
        }
        if {$free} break
        incr place
    }
    set track($net) $place
    lappend tracks $net
}
set track_count [expr {[tcl::mathfunc::max {*}[lmap net $tracks {set track($net)}]] + 1}]

# ----------------------------------------------------------------------------
# Vertical floorplan
# ----------------------------------------------------------------------------

set tallest_p 0.0
set tallest_n 0.0
foreach stage $stages {
    foreach column $stage_columns($stage) {
        set tallest_n [expr {max($tallest_n, [height [lindex $column 2]])}]
        set tallest_p [expr {max($tallest_p, [height [lindex $column 5]])}]
    }
}

set vdd_tap_y1  0.5
set vdd_tap_y2  1.5
set p_top       [expr {$vdd_tap_y2 + 0.7 + $tallest_p}]
set mid_y1      [expr {$p_top + 0.45}]
set mid_y2      [expr {$mid_y1 + 0.5}]
set track_y0    [expr {$mid_y2 + 0.6}]
set track_pitch 0.8
set bar_y1      [expr {$track_y0 + ($track_count - 1) * $track_pitch + 0.8}]
set bar_y2      [expr {$bar_y1 + 0.6}]
set n_bottom    [expr {$bar_y2 + 0.5}]
set vss_tap_y1  [expr {$n_bottom + $tallest_n + 0.5}]
set vss_tap_y2  [expr {$vss_tap_y1 + 1.0}]
set vss_band_y1 [expr {$vss_tap_y1 - 0.5}]
set vss_band_y2 [expr {$vss_tap_y2 + 0.5}]
set cell_y2     $vss_band_y2

proc track_y {net} {
    global track track_y0 track_pitch
    return [expr {$track_y0 + $track($net) * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# A column is aligned on the side of its gate bar, so that the NMOS and PMOS
# bars meet in one straight Metal1 line across the channel.
proc place {id name side column_left column_right row_y} {
    global mos_model mos_finger mos_length mos_fingers
    set width [span $name]
    set left [expr {$side eq "left" ? $column_left : $column_right - $width}]
    set origin [expr {$mos_model($name) eq "sg13_lv_pmos" ? $left - 0.31 : $left}]
    mos $id $mos_model($name) $mos_finger($name) $mos_length($name) $mos_fingers($name) $origin $row_y
}

foreach stage $stages {
    foreach column $stage_columns($stage) {
        lassign $column gate side nmos n_even n_odd pmos p_even p_odd column_left column_right
        place $nmos $nmos $side $column_left $column_right $n_bottom
        place $pmos $pmos $side $column_left $column_right [expr {$p_top - [height $pmos]}]
        set n_bar [gate_bar $nmos $side]
        gate_bar $pmos $side
        rect m1 [lindex $n_bar 0] [expr {[dev $pmos top] - 0.08}] [lindex $n_bar 1] [expr {[dev $nmos bottom] + 0.08}]
    }
}

# ----------------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------------

rect nwell 0.1 0.1 [expr {$cell_x2 - 0.1}] [expr {$p_top + 0.4}]
tap n 0.5 $vdd_tap_y1 [expr {$cell_x2 - 0.5}] $vdd_tap_y2
tap p 0.5 $vss_tap_y1 [expr {$cell_x2 - 0.5}] $vss_tap_y2

foreach {y1 y2} [list $vdd_tap_y1 $vdd_tap_y2 $vss_tap_y1 $vss_tap_y2] {
    rect m2 0.5 [expr {$y1 + 0.1}] [expr {$cell_x2 - 0.5}] [expr {$y2 - 0.1}]
    via 1 0.7 [expr {$y1 + 0.3}] [expr {$cell_x2 - 0.7}] [expr {$y2 - 0.3}]
}

# vdd strap along the whole bottom edge
rect m3 0 0 $cell_x2 2.0
via 2 0.7 [expr {$vdd_tap_y1 + 0.3}] [expr {$cell_x2 - 0.7}] [expr {$vdd_tap_y2 - 0.3}]

# ----------------------------------------------------------------------------
# Source, drain and gate wiring
# ----------------------------------------------------------------------------

proc role_terminals {even odd role} {
    set found {}
    if {$even eq $role} {lappend found drain}
    if {$odd eq $role} {lappend found source}
    return $found
}

foreach stage $stages {
    set drop $stage_drop($stage)
    set bar_low $drop
    set bar_high $drop
    set mid_columns {}
    foreach column $stage_columns($stage) {
        lassign $column gate side nmos n_even n_odd pmos p_even p_odd
        foreach id [list $nmos $pmos] {
            for {set k 0} {$k <= [dev $id nf]} {incr k} {
                set bar_low  [expr {min($bar_low, [column $id $k])}]
                set bar_high [expr {max($bar_high, [column $id $k])}]
            }
        }
        foreach terminal [role_terminals $p_even $p_odd mid] {
            set first [expr {$terminal eq "drain" ? 0 : 1}]
            for {set k $first} {$k <= [dev $pmos nf]} {incr k 2} {
                lappend mid_columns [column $pmos $k]
            }
        }
    }
    set xa [expr {min($drop - 0.15, $bar_low - 0.1)}]
    set xb [expr {max($drop + 0.15, $bar_high + 0.1)}]

    foreach column $stage_columns($stage) {
        lassign $column gate side nmos n_even n_odd pmos p_even p_odd
        foreach terminal [role_terminals $n_even $n_odd out] {
            comb $nmos $terminal down $bar_y1 $bar_y2 $xa $xb
        }
        foreach terminal [role_terminals $n_even $n_odd supply] {
            comb $nmos $terminal up [expr {$vss_tap_y1 + 0.1}] [expr {$vss_tap_y2 - 0.1}]
        }
        foreach terminal [role_terminals $p_even $p_odd out] {
            comb $pmos $terminal up $bar_y1 $bar_y2 $xa $xb
        }
        foreach terminal [role_terminals $p_even $p_odd supply] {
            comb $pmos $terminal down [expr {$vdd_tap_y1 + 0.1}] [expr {$vdd_tap_y2 - 0.1}]
        }
        if {$mid_columns ne {}} {
            set mid_a [expr {[tcl::mathfunc::min {*}$mid_columns] - 0.1}]
            set mid_b [expr {[tcl::mathfunc::max {*}$mid_columns] + 0.1}]
            foreach terminal [role_terminals $p_even $p_odd mid] {
                comb $pmos $terminal up $mid_y1 $mid_y2 $mid_a $mid_b
            }
        }

        # gate from its track
        stack [gate_x $column] [track_y $gate] 1 3 0.3
    }

    # output down to its track, and a phase up to the top edge
    set net $stage_output($stage)
    set bar_y [expr {($bar_y1 + $bar_y2) / 2.0}]
    if {[info exists track($net)]} {
        wire m2 0.3 $drop [track_y $net] $drop $bar_y
        stack $drop [track_y $net] 2 3 0.3
    }
    if {$stage_riser($stage)} {
        via 2 [expr {$drop - 0.2}] [expr {$bar_y1 + 0.1}] [expr {$drop + 0.2}] [expr {$bar_y2 - 0.1}]
        rect m3 [expr {$drop - 0.25}] $bar_y1 [expr {$drop + 0.25}] $cell_y2
        lappend risers $drop
    }
}

# tracks, with clk run out to the right edge
foreach net $tracks {
    lassign $run($net) low high
    wire m3 0.3 $low [track_y $net] $high [track_y $net]
}

# ----------------------------------------------------------------------------
# vss band around the phase lines
# ----------------------------------------------------------------------------

# The band fills the top edge between the phase lines, so that each phase
# has vss beside it on its own level, also on the side that faces the core.

set edges [list 0.0]
foreach x [lsort -real $risers] {
    lappend edges [expr {$x - 0.85}] [expr {$x + 0.85}]
}
lappend edges $cell_x2
foreach {x1 x2} $edges {
    rect m3 $x1 $vss_band_y1 $x2 $vss_band_y2
    set via_x1 [expr {max($x1 + 0.3, 0.7)}]
    set via_x2 [expr {min($x2 - 0.3, $cell_x2 - 0.7)}]
    if {$via_x2 - $via_x1 > 0.3} {
        via 2 $via_x1 [expr {$vss_tap_y1 + 0.3}] $via_x2 [expr {$vss_tap_y2 - 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set clk_y [track_y clk]
set port_boxes [list \
    vdd    m3 0.0 0.4 0.6 1.6 \
    vss    m3 0.0 [expr {$vss_band_y1 + 0.4}] 0.6 [expr {$vss_band_y2 - 0.4}] \
    clk    m3 [expr {$cell_x2 - 0.6}] [expr {$clk_y - 0.15}] $cell_x2 [expr {$clk_y + 0.15}]]
foreach stage {t2 t3 h2 h3} {
    set x $stage_drop($stage)
    lappend port_boxes $stage_output($stage) m3 [expr {$x - 0.25}] [expr {$cell_y2 - 0.6}] [expr {$x + 0.25}] $cell_y2
}
foreach {name layer x1 y1 x2 y2} $port_boxes {
    label_on $name $layer $x1 $y1 $x2 $y2
    puts [format "port %-7s %s  x %.3f to %.3f  y %.3f to %.3f" $name $layer $x1 $x2 $y1 $y2]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# written to the working directory, build/layout under make
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cacfol_clockgen: %.2f x %.2f um, lower left at (%.2f, %.2f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
gds write cacfol_clockgen.gds
quit -noprompt
