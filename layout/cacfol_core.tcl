# ----------------------------------------------------------------------------
# cacfol_core.tcl    drawn core of the track-and-hold
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

# Sizes as in the schematic: w is the total width and ng the fingers of a MOS
# device, resistors are w by l for each of their equal segments, capacitors
# are square units.

#   instance        model           w        l       ng
set mos_table {
    xbias.xmcr      sg13_lv_nmos    20       0.5     4
    xbias.xmbr      sg13_lv_nmos    20       0.5     4
    xbias.xmf       sg13_lv_nmos    10       0.5     1
    xbias.xmd       sg13_lv_nmos    1        0.5     1
    xbias.xmnp      sg13_lv_nmos    1        0.5     1
    xbias.xmpd      sg13_lv_pmos    4        0.5     1
    xbias.xmps      sg13_lv_pmos    4        0.5     1
    xbias.xmcn      sg13_lv_nmos    1.5      4       1
    xbias.xmr       sg13_lv_pmos    11.54    0.5     2
    xbias.xmcv      sg13_lv_nmos    5        0.5     1
    xbias.xmbv      sg13_lv_nmos    5        0.5     1
    xfvf.xm1        sg13_lv_pmos    600      0.5     104
    xfvf.xm2        sg13_lv_pmos    72       0.13    12
    xfvf.xmrep      sg13_lv_pmos    2.2      0.13    2
    xfvf.xmls       sg13_lv_pmos    7.7      0.13    7
    xfvf.xmc        sg13_lv_nmos    300      0.5     60
    xfvf.xmb        sg13_lv_nmos    300      0.5     60
    xsw.xmsw        sg13_lv_nmos    60       0.13    12
}

#   instance        w       l       segments
set res_table {
    xbias.xrz       1       30      1
    xbias.xrtop     0.5     66      1
    xfvf.xrsrep     1       22      2
    xfvf.xrsls      1       22      7
    xfvf.xrrep      1       46      1
    xfvf.xrls       2       16      1
}

#   instance        side    units
set cap_table {
    xbias.xci       40      1
    xfvf.xcrep      26      1
    xfvf.xcls       50      1
    xfvf.xcx        50      1
    xfvf.xcbn       42      1
    xfvf.xcbc       30      1
    xhold           18.2    4
}

# Finger widths are rounded to 10 nm, so that half a finger lies on the
# 5 nm grid.
foreach {name model width length fingers} $mos_table {
    set mos_model($name)   $model
    set mos_finger($name)  [expr {round(100.0 * $width / $fingers) / 100.0}]
    set mos_length($name)  $length
    set mos_fingers($name) $fingers
}
foreach {name width length segments} $res_table {
    set res_size($name) [list $width $length]
    set res_segments($name) $segments
}
foreach {name side units} $cap_table {
    set cap_side($name)  $side
    set cap_units($name) $units
}

# place a table device, or a piece of it with its own finger count
proc piece {id name x y {fingers {}} args} {
    global mos_model mos_finger mos_length mos_fingers
    if {$fingers eq {}} {set fingers $mos_fingers($name)}
    return [mos $id $mos_model($name) $mos_finger($name) $mos_length($name) $fingers $x $y {*}$args]
}

# Source and drain vias cover only the end of each contact that faces its
# comb, so that the Metal2 strips of source and drain never run side by side.
set sources_up   {viasrc -40 viadrn +40}
set sources_down {viasrc +40 viadrn -40}

proc height {name} {
    global mos_finger
    return [expr {$mos_finger($name) + 0.74}]
}

proc span {name {fingers {}}} {
    global mos_length mos_fingers
    if {$fingers eq {}} {set fingers $mos_fingers($name)}
    return [expr {$fingers * ($mos_length($name) + 0.38) + 0.30}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The bias and coupling capacitors form the bottom row, the devices the band
# above them, and the buffer and hold capacitors the top row. The long bias
# resistors stand at the left edge.

drc off
load cacfol_core -silent
box values 0 0 0 0

set comb      1.0
set clear     0.35
set ring      1.0
set plate     1.2
set cap_gap   1.5

set bank_x 0.5
set bank_width [expr {max([lindex $res_size(xbias.xrtop) 0], [lindex $res_size(xbias.xrz) 0])}]
set band_x [expr {$bank_x + $bank_width + 2.5}]

set row_b_height 0
foreach name {xbias.xci xfvf.xcbn xfvf.xcbc xfvf.xcrep} {
    set row_b_height [expr {max($row_b_height, $cap_side($name) + $plate)}]
}
set band_y [expr {$row_b_height + 4.5}]

# ----------------------------------------------------------------------------
# Sink mirror and bias devices
# ----------------------------------------------------------------------------

# One p-tap ring holds the bias devices and the two sink rows. The rows are
# xmcv, half of xmc, xmcr and the other half of xmc above, and the same with
# xmbv, xmb and xmbr below, so that the reference sits among the sink fingers.

set sink_x1 $band_x
set sink_y1 $band_y
set inner_x [expr {$sink_x1 + $ring + 0.9}]
set inner_y [expr {$sink_y1 + $ring + 0.9}]

# bias devices
piece bias_mf xbias.xmf $inner_x $inner_y
set column_x [expr {[dev bias_mf x2] + 2.6}]
piece bias_mcn xbias.xmcn $column_x $inner_y
piece bias_mnp xbias.xmnp $column_x [expr {[dev bias_mcn y2] + 2.4}]
piece bias_md  xbias.xmd  $column_x [expr {[dev bias_mnp y2] + 2.4}]
set group_x2 [expr {max([dev bias_mcn x2], [dev bias_md x2])}]

# sink rows
set half [expr {$mos_fingers(xfvf.xmc) / 2}]
set rest [expr {$mos_fingers(xfvf.xmc) - $half}]
set upper_row [list bias_mcv xbias.xmcv {} fvf_mc_a xfvf.xmc $half bias_mcr xbias.xmcr {} fvf_mc_b xfvf.xmc $rest]
set lower_row [list bias_mbv xbias.xmbv {} fvf_mb_a xfvf.xmb $half bias_mbr xbias.xmbr {} fvf_mb_b xfvf.xmb $rest]

set lower_y $inner_y
set mid_y1  [expr {$lower_y + max([height xfvf.xmb], [height xbias.xmbr]) + $clear}]
set mid_y2  [expr {$mid_y1 + $comb}]
set upper_y [expr {$mid_y2 + $clear}]
set top_y1  [expr {$upper_y + max([height xfvf.xmc], [height xbias.xmcr]) + $clear}]
set top_y2  [expr {$top_y1 + $comb}]
set sink_y2 [expr {$top_y2 + 0.8 + $ring}]

set x [expr {$group_x2 + 4.2}]
foreach {upper_id upper_name upper_fingers} $upper_row {lower_id lower_name lower_fingers} $lower_row {
    piece $upper_id $upper_name $x $upper_y $upper_fingers
    piece $lower_id $lower_name $x $lower_y $lower_fingers
    set x [expr {$x + max([span $upper_name $upper_fingers], [span $lower_name $lower_fingers]) + 1.6}]
}
set sink_x2 [expr {$x - 1.6 + 0.9 + $ring}]
tap_ring p $sink_x1 $sink_y1 $sink_x2 $sink_y2

# combs: vss on the ring, the tails between the rows, drains on top
foreach {id name fingers} $lower_row {
    set xa [expr {[dev $id left] + 0.05}]
    set xb [expr {[dev $id right] - 0.05}]
    comb $id source down [expr {$sink_y1 + 0.2}] [expr {$sink_y1 + 0.8}] $xa $xb
    via 1 [expr {$xa + 0.1}] [expr {$sink_y1 + 0.3}] [expr {$xb - 0.1}] [expr {$sink_y1 + 0.7}]
    comb $id drain up $mid_y1 $mid_y2 $xa $xb
}
foreach {id name fingers} $upper_row {
    set xa [expr {[dev $id left] + 0.05}]
    set xb [expr {[dev $id right] - 0.05}]
    comb $id source down $mid_y1 $mid_y2 $xa $xb
    comb $id drain up $top_y1 $top_y2 $xa $xb
}

# gates: vcn on the upper row, vbn on the lower
set vcn_bar [gate_bar bias_mcv left]
rails bias_mcv [dev bias_mcv left] [dev fvf_mc_b right]
set vbn_bar [gate_bar bias_mbv left]
rails bias_mbv [dev bias_mbv left] [dev fvf_mb_b right]

# tail halves joined over the reference's tail
set mid_y [expr {($mid_y1 + $mid_y2) / 2.0}]
via 2 [expr {[dev fvf_mc_a right] - 1.2}] [expr {$mid_y - 0.25}] [expr {[dev fvf_mc_a right] - 0.4}] [expr {$mid_y + 0.25}]
via 2 [expr {[dev fvf_mc_b left] + 0.4}] [expr {$mid_y - 0.25}] [expr {[dev fvf_mc_b left] + 1.2}] [expr {$mid_y + 0.25}]
wire m3 0.6 [expr {[dev fvf_mc_a right] - 0.8}] $mid_y [expr {[dev fvf_mc_b left] + 0.8}] $mid_y

# bias device wiring
set vbn_x  [expr {$column_x - 1.6}]
set vcn_x  [expr {$group_x2 + 1.4}]

wire m2 0.3 [column bias_mf 1] [dev bias_md cy] [column bias_md 0] [dev bias_md cy]
wire m2 0.3 $vbn_x [expr {[dev bias_mcn y2] + 1.0}] $vbn_x [dev bias_md cy]

# Gates of xmd and xmnp turn left on Metal1, clear of their Metal2 strips.
foreach id {bias_md bias_mnp} {
    set gate_x [expr {([dev $id left] + [dev $id right]) / 2.0}]
    set tap_y  [expr {[dev $id y2] + 0.5}]
    set tap_x  [expr {[dev $id left] - 0.6}]
    rect m1 [expr {$gate_x - 0.2}] [dev $id top] [expr {$gate_x + 0.2}] [expr {$tap_y + 0.2}]
    wire m1 0.4 $tap_x $tap_y $gate_x $tap_y
    stack $tap_x $tap_y 1 2 0.3
    wire m2 0.4 $vbn_x $tap_y $tap_x $tap_y
}
wire m2 0.3 [column bias_md 0] [dev bias_md cy] [column bias_md 0] [expr {[dev bias_md y2] + 0.5}]
wire m2 0.4 [column bias_md 0] [expr {[dev bias_md y2] + 0.5}] [expr {[dev bias_md left] - 0.6}] [expr {[dev bias_md y2] + 0.5}]

# vss to the ring
set vss_x [expr {$group_x2 + 0.6}]
foreach id {bias_md bias_mnp} {
    wire m2 0.3 [column $id 1] [dev $id cy] $vss_x [dev $id cy]
}
foreach {x top} [list $vss_x [dev bias_md cy] [column bias_mcn 1] [dev bias_mcn cy]] {
    rect m2 [expr {$x - 0.15}] [expr {$sink_y1 + 0.2}] [expr {$x + 0.15}] $top
    via 1 [expr {$x - 0.1}] [expr {$sink_y1 + 0.3}] [expr {$x + 0.1}] [expr {$sink_y1 + 0.7}]
}

# pbias leaves by Metal4 from the drain of xmnp
set pbias_x [expr {$column_x - 0.55}]
wire m2 0.3 [column bias_mnp 0] [dev bias_mnp cy] $pbias_x [dev bias_mnp cy]
stack $pbias_x [dev bias_mnp cy] 2 4

# vcn: xmcn diode, then Metal4 up and down
set gate_x [expr {([dev bias_mcn left] + [dev bias_mcn right]) / 2.0}]
set vcn_y  [expr {[dev bias_mcn y2] + 0.5}]
rect m1 [expr {$gate_x - 0.2}] [dev bias_mcn top] [expr {$gate_x + 0.2}] [expr {$vcn_y + 0.2}]
stack $gate_x $vcn_y 1 3 0.3
wire m2 0.3 [column bias_mcn 0] [dev bias_mcn cy] [column bias_mcn 0] $vcn_y
wire m2 0.4 [column bias_mcn 0] $vcn_y $gate_x $vcn_y
wire m3 0.4 $gate_x $vcn_y $vcn_x $vcn_y
stack $vcn_x $vcn_y 3 4

# row gates: vcn bar up to Metal3, vbn bar across to its spine
set bar_x [expr {([lindex $vcn_bar 0] + [lindex $vcn_bar 1]) / 2.0}]
set upper_gate_y [dev bias_mcv cy]
stack $bar_x $upper_gate_y 1 3 0.3
wire m3 0.4 $vcn_x $upper_gate_y $bar_x $upper_gate_y
stack $vcn_x $upper_gate_y 3 4
set lower_gate_y [expr {([dev bias_mcn y2] + 0.75 + [dev bias_mnp y1]) / 2.0}]
stack $bar_x $lower_gate_y 1 3 0.3
wire m3 0.4 $vbn_x $lower_gate_y $bar_x $lower_gate_y
stack $vbn_x $lower_gate_y 2 3

# ----------------------------------------------------------------------------
# Cascode gate devices
# ----------------------------------------------------------------------------

# xmpd and xmps sit in a small vdd well of their own above the bias devices.

set cascode_x1 $band_x
set cascode_y1 [expr {$sink_y2 + 1.5}]
set x [expr {$cascode_x1 + $ring + 1.0}]
set y [expr {$cascode_y1 + $ring + 1.7}]
piece bias_mpd xbias.xmpd $x $y
piece bias_mps xbias.xmps [expr {[dev bias_mpd x2] + 1.6}] $y
set cascode_x2 [expr {[dev bias_mps x2] + 0.7 + $ring}]
set cascode_y2 [expr {[dev bias_mps y2] + 1.0 + $ring}]
well $cascode_x1 $cascode_y1 $cascode_x2 $cascode_y2

# sources up to the ring
foreach id {bias_mpd bias_mps} {
    set x [column $id 1]
    rect m2 [expr {$x - 0.15}] [dev $id cy] [expr {$x + 0.15}] [expr {$cascode_y2 - 0.2}]
    via 1 [expr {$x - 0.1}] [expr {$cascode_y2 - 0.7}] [expr {$x + 0.1}] [expr {$cascode_y2 - 0.3}]
}

# pbias gate line below the devices, with xmpd's drain on it
set pbias_y [expr {[dev bias_mpd y1] - 0.6}]
foreach id {bias_mpd bias_mps} {
    set gate_x [expr {([dev $id left] + [dev $id right]) / 2.0}]
    rect m1 [expr {$gate_x - 0.2}] [expr {$pbias_y - 0.2}] [expr {$gate_x + 0.2}] [dev $id bottom]
}
wire m1 0.4 [expr {[dev bias_mpd left] - 0.6}] $pbias_y [expr {([dev bias_mps left] + [dev bias_mps right]) / 2.0}] $pbias_y
set x [column bias_mpd 0]
rect m2 [expr {$x - 0.1}] $pbias_y [expr {$x + 0.1}] [dev bias_mpd cy]
stack [expr {[dev bias_mpd left] - 0.6}] $pbias_y 1 2 0.3
wire m2 0.4 [expr {[dev bias_mpd left] - 0.6}] $pbias_y $x $pbias_y

# xmps drain (vcn) down out of the well
set x [column bias_mps 0]
rect m2 [expr {$x - 0.1}] [expr {$cascode_y1 - 0.6}] [expr {$x + 0.1}] [dev bias_mps cy]
set vcn_link_y [expr {$cascode_y1 - 0.6}]
stack $x $vcn_link_y 2 4
wire m4 0.5 $x $vcn_link_y $vcn_x $vcn_link_y

# pbias and vcn risers from the bias devices
wire m4 0.5 $pbias_x [dev bias_mnp cy] $pbias_x $pbias_y
stack $pbias_x $pbias_y 1 4 0.3
wire m4 0.5 $vcn_x $vcn_y $vcn_x $vcn_link_y

# ----------------------------------------------------------------------------
# Follower M1 and its replica
# ----------------------------------------------------------------------------

# M1 is two rows in its own vin well, the drains (d1) outside and the
# sources (vout) on a shared comb between the rows. It is centred over the
# sink, so that straight Metal3 straps carry d1 down to both sink halves.

set m1_half   [expr {$mos_fingers(xfvf.xm1) / 2}]
set m1_rest   [expr {$mos_fingers(xfvf.xm1) - $m1_half}]
set m1_span   [span xfvf.xm1 $m1_half]
set sink_mid  [expr {([dev bias_mcr left] + [dev bias_mcr right]) / 2.0}]
set m1_left   [expr {$sink_mid - $m1_span / 2.0}]
set well_x1   [expr {$m1_left - 0.31 - 1.0 - $ring}]
set well_x2   [expr {$m1_left + $m1_span + 0.31 + 1.0 + $ring}]
set well_y1   [expr {$sink_y2 + 1.5}]

set m1_d1_low_y1  [expr {$well_y1 + $ring + 0.7}]
set m1_d1_low_y2  [expr {$m1_d1_low_y1 + $comb}]
set m1_a_y        [expr {$m1_d1_low_y2 + $clear}]
set vout_y1       [expr {$m1_a_y + [height xfvf.xm1] + $clear}]
set vout_y2       [expr {$vout_y1 + 1.2}]
set m1_b_y        [expr {$vout_y2 + $clear}]
set m1_d1_high_y1 [expr {$m1_b_y + [height xfvf.xm1] + $clear}]
set m1_d1_high_y2 [expr {$m1_d1_high_y1 + $comb}]
set well_y2       [expr {$m1_d1_high_y2 + 0.7 + $ring}]

piece fvf_m1_a xfvf.xm1 [expr {$m1_left - 0.31}] $m1_a_y $m1_half {*}$sources_up
piece fvf_m1_b xfvf.xm1 [expr {$m1_left - 0.31}] $m1_b_y $m1_rest {*}$sources_down
well $well_x1 $well_y1 $well_x2 $well_y2

comb fvf_m1_a drain  down $m1_d1_low_y1 $m1_d1_low_y2
comb fvf_m1_a source up   $vout_y1 $vout_y2
comb fvf_m1_b source down $vout_y1 $vout_y2
comb fvf_m1_b drain  up   $m1_d1_high_y1 $m1_d1_high_y2

# gate rails straight onto the vin ring
foreach id {fvf_m1_a fvf_m1_b} {
    rails $id [expr {$well_x1 + 0.5}] [expr {$well_x2 - 0.5}]
}

# d1 straps, three over each sink half where M1 lies above it, clear of the
# reference in the middle
set d1_straps {}
foreach half {fvf_mc_a fvf_mc_b} {
    set low  [expr {max([dev $half left], [dev fvf_m1_a left]) + 1.0}]
    set high [expr {min([dev $half right], [dev fvf_m1_a right]) - 1.0}]
    foreach share {0.0 0.5 1.0} {
        lappend d1_straps [expr {$low + $share * ($high - $low)}]
    }
}
set d1_low_y  [expr {($m1_d1_low_y1 + $m1_d1_low_y2) / 2.0}]
set d1_high_y [expr {($m1_d1_high_y1 + $m1_d1_high_y2) / 2.0}]
set d1_sink_y [expr {($top_y1 + $top_y2) / 2.0}]
foreach x $d1_straps {
    wire m3 0.8 $x $d1_sink_y $x $d1_high_y
    foreach y [list $d1_sink_y $d1_low_y $d1_high_y] {
        via 2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# replica xmr in its own vcm well, level with the upper row of M1
set replica_x2 [expr {$well_x1 - 2.6}]
set replica_x1 [expr {$replica_x2 - [span xbias.xmr] - 0.62 - 2.0 - 2 * $ring}]
set replica_y1 [expr {$m1_b_y - 2.4 - $ring}]
set replica_y2 [expr {$m1_b_y + [height xbias.xmr] + 2.4 + $ring}]
piece bias_mr xbias.xmr [expr {$replica_x1 + $ring + 1.0}] $m1_b_y
well $replica_x1 $replica_y1 $replica_x2 $replica_y2
rails bias_mr [expr {$replica_x1 + 0.5}] [expr {$replica_x2 - 0.5}]
comb bias_mr drain up [expr {$replica_y2 - 0.8}] [expr {$replica_y2 - 0.2}]
via 1 [expr {[column bias_mr 0]}] [expr {$replica_y2 - 0.7}] [expr {[column bias_mr 2]}] [expr {$replica_y2 - 0.3}]
set vtop_y [expr {[dev bias_mr y1] - 0.9}]
comb bias_mr source down [expr {$vtop_y - 0.3}] [expr {$vtop_y + 0.3}]

# vtop leaves to the left on Metal3
set vtop_x [expr {$replica_x1 - 0.8}]
via 2 [expr {[column bias_mr 1] - 0.3}] [expr {$vtop_y - 0.25}] [expr {[column bias_mr 1] + 0.3}] [expr {$vtop_y + 0.25}]
wire m3 0.5 $vtop_x $vtop_y [column bias_mr 1] $vtop_y

# ----------------------------------------------------------------------------
# Shunt device and level shifter
# ----------------------------------------------------------------------------

# One vdd well holds M2 on top, its drain on the vout comb that runs level
# through M1's well, and below it the shift source xmls beside its replica
# xmrep.

set vdd_x1 [expr {$well_x2 + 2.6}]
set inner  [expr {$vdd_x1 + $ring + 1.6}]
set m2_y   [expr {$vout_y2 + $clear}]
piece fvf_m2 xfvf.xm2 $inner $m2_y
set shift_s_y1 [expr {$well_y1 + $ring + 0.5}]
set shift_s_y2 [expr {$shift_s_y1 + 0.6}]
set shift_y    [expr {$shift_s_y2 + $clear}]
piece fvf_mrep xfvf.xmrep $inner $shift_y
piece fvf_mls  xfvf.xmls  [expr {[dev fvf_mrep x2] + 1.6}] $shift_y
set shift_d_y1 [expr {[dev fvf_mls y2] + $clear}]
set shift_d_y2 [expr {$shift_d_y1 + 0.6}]
set vdd_x2 [expr {max([dev fvf_m2 x2], [dev fvf_mls x2]) + 1.0 + $ring}]
well $vdd_x1 $well_y1 $vdd_x2 $well_y2

# M2: sources up to the ring, drains on the vout comb, gate x on a bar
comb fvf_m2 source up [expr {$well_y2 - 0.8}] [expr {$well_y2 - 0.2}]
via 1 [expr {[column fvf_m2 1] - 0.1}] [expr {$well_y2 - 0.7}] [expr {[column fvf_m2 [expr {[dev fvf_m2 nf] - 1}]] + 0.1}] [expr {$well_y2 - 0.3}]
comb fvf_m2 drain down $vout_y1 $vout_y2 [expr {[dev fvf_m1_b right] - 1.5}] [expr {$vdd_x2 + 1.0}]
set x_bar [gate_bar fvf_m2 left]
set x_net_x [expr {([lindex $x_bar 0] + [lindex $x_bar 1]) / 2.0}]

# shifter: sources sls and srep below, drains x and rep above, gates rep
comb fvf_mrep source down $shift_s_y1 $shift_s_y2
comb fvf_mls  source down $shift_s_y1 $shift_s_y2 {} [expr {$vdd_x2 + 1.0}]
comb fvf_mrep drain  up   $shift_d_y1 $shift_d_y2
comb fvf_mls  drain  up   $shift_d_y1 $shift_d_y2
set rep_bar [gate_bar fvf_mrep left]
rails fvf_mrep [dev fvf_mrep left] [dev fvf_mls right]
set rep_bar_x [expr {([lindex $rep_bar 0] + [lindex $rep_bar 1]) / 2.0}]
set rep_comb_x [expr {[column fvf_mrep 0] - 0.1}]
wire m2 0.3 $rep_bar_x [expr {($shift_d_y1 + $shift_d_y2) / 2.0}] $rep_comb_x [expr {($shift_d_y1 + $shift_d_y2) / 2.0}]
wire m2 0.3 $rep_bar_x [dev fvf_mrep cy] $rep_bar_x [expr {($shift_d_y1 + $shift_d_y2) / 2.0}]
via 1 [expr {$rep_bar_x - 0.15}] [expr {[dev fvf_mrep cy] - 0.15}] [expr {$rep_bar_x + 0.15}] [expr {[dev fvf_mrep cy] + 0.15}]

# x: Metal3 from M2's gate bar down to the xmls drains
set x_link_y [expr {$shift_d_y2 + 1.0}]
stack $x_net_x [dev fvf_m2 cy] 1 3 0.3
wire m3 0.5 $x_net_x $x_link_y $x_net_x [expr {$well_y2 - 0.5}]
stack $x_net_x [expr {$well_y2 - 0.5}] 3 4
set x_tab [expr {[column fvf_mls 0] + 0.6}]
rect m2 [expr {$x_tab - 0.3}] $shift_d_y1 [expr {$x_tab + 0.3}] [expr {$x_link_y + 0.3}]
via 2 [expr {$x_tab - 0.2}] [expr {$x_link_y - 0.2}] [expr {$x_tab + 0.2}] [expr {$x_link_y + 0.2}]
wire m3 0.5 $x_net_x $x_link_y $x_tab $x_link_y

# rep goes down on Metal4
set rep_x [expr {[column fvf_mrep 1]}]
stack $rep_x [expr {($shift_d_y1 + $shift_d_y2) / 2.0}] 2 4 0.3

# srep passes over the sls comb on Metal3
set srep_y [expr {($shift_s_y1 + $shift_s_y2) / 2.0}]
via 2 [expr {[column fvf_mrep 1] - 0.15}] [expr {$srep_y - 0.15}] [expr {[column fvf_mrep 1] + 0.15}] [expr {$srep_y + 0.15}]

# ----------------------------------------------------------------------------
# Source resistors
# ----------------------------------------------------------------------------

# Nine equal segments in one row: the two of xmrep at the third and seventh
# places, the seven of xmls around them. Tops on vdd, bottoms on sls or srep.

lassign $res_size(xfvf.xrsls) unit_w unit_l
set segments [expr {$res_segments(xfvf.xrsls) + $res_segments(xfvf.xrsrep)}]
set replica_places [list 2 [expr {$segments - 3}]]
set array_x1 [expr {$vdd_x2 + 2.2}]
set array_y1 [expr {$well_y2 - 0.1 - $unit_l - 0.86}]
set unit_boxes {}
for {set k 0} {$k < $segments} {incr k} {
    lappend unit_boxes [resistor unit_$k $unit_w $unit_l [expr {$array_x1 + $k * ($unit_w + 0.6)}] $array_y1]
}
set array_x2 [lindex $unit_boxes end 2]

# one EXTBlock over the whole row, since the gaps are narrower than its spacing
set resistor_boxes [list [list $array_x1 $array_y1 $array_x2 [lindex $unit_boxes end 3]]]
set unit_top    [expr {$array_y1 + $unit_l + 0.86 - 0.15}]
set unit_bottom [expr {$array_y1 + 0.15}]

# vdd strap on the tops, run into the vdd ring
rect m2 [expr {$vdd_x2 - 0.9}] [expr {$unit_top - 0.2}] $array_x2 [expr {$unit_top + 0.12}]
via 1 [expr {$vdd_x2 - 0.8}] [expr {$unit_top - 0.15}] [expr {$vdd_x2 - 0.3}] [expr {$unit_top + 0.07}]

# sls on a Metal2 strap below, srep on Metal3 along the bottom ends
set sls_strap_y [expr {$unit_bottom - 1.3}]
set sls_x [expr {$vdd_x2 + 0.7}]
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {([lindex $unit_boxes $k 0] + [lindex $unit_boxes $k 2]) / 2.0}]
    if {$k in $replica_places} {
        via 2 [expr {$x - 0.3}] [expr {$unit_bottom - 0.1}] [expr {$x + 0.3}] [expr {$unit_bottom + 0.15}]
    } else {
        wire m2 0.6 $x $unit_bottom $x $sls_strap_y
    }
}
wire m2 0.5 $sls_x $sls_strap_y [expr {$array_x2 - 0.5}] $sls_strap_y
wire m2 0.4 $sls_x $srep_y $sls_x $sls_strap_y
set srep_x [expr {$vdd_x2 + 1.5}]
wire m3 0.4 [column fvf_mrep 1] $srep_y $srep_x $srep_y
wire m3 0.4 $srep_x $srep_y $srep_x $unit_bottom
wire m3 0.4 $srep_x $unit_bottom [expr {([lindex $unit_boxes end-2 0] + [lindex $unit_boxes end-2 2]) / 2.0}] $unit_bottom

# ----------------------------------------------------------------------------
# Sampling switch
# ----------------------------------------------------------------------------

# The switch has its own p-tap ring. Its drains take the vout comb straight
# from M2, its sources (vhold) face the hold capacitor above, and its gate
# leaves to the right edge, away from vhold, d1 and x.

set switch_x1 [expr {$array_x2 + 1.6}]
set switch_y1 [expr {$vout_y1 - 0.8 - $ring}]
piece sw_msw xsw.xmsw [expr {$switch_x1 + $ring + 1.0}] $m2_y {} {*}$sources_up
set hold_s_y1 [expr {[dev sw_msw y2] + $clear}]
set hold_s_y2 [expr {$hold_s_y1 + $comb}]
set switch_y2 [expr {$hold_s_y2 + 0.8 + $ring}]
set gate_bar_x [gate_bar sw_msw right 0.5]
set switch_x2 [expr {[lindex $gate_bar_x 1] + 0.9 + $ring}]
tap_ring p $switch_x1 $switch_y1 $switch_x2 $switch_y2

comb sw_msw drain  down $vout_y1 $vout_y2 [expr {$vdd_x2 + 0.5}] {}
comb sw_msw source up   $hold_s_y1 $hold_s_y2

# gate out to the right edge on Metal2
set gate_y [dev sw_msw cy]
set gate_x [expr {([lindex $gate_bar_x 0] + [lindex $gate_bar_x 1]) / 2.0}]
set core_x2 [expr {$switch_x2 + 1.0}]
stack $gate_x $gate_y 1 2 0.3
wire m2 0.6 $gate_x $gate_y $core_x2 $gate_y

# vout out to the right edge on Metal2 from the last drain, below the gate
# line, for the bootstrap's input
set vout_y [expr {($vout_y1 + $vout_y2) / 2.0}]
wire m2 0.6 [column sw_msw [dev sw_msw nf]] $vout_y $core_x2 $vout_y

# ----------------------------------------------------------------------------
# Rep, bias and supply resistors
# ----------------------------------------------------------------------------

# xrrep lies along the bottom of the band on a p-tap strip that carries the
# sink ring's vss to the switch. xrz and xrtop stand at the left edge.

lassign $res_size(xfvf.xrrep) width length
set rrep_x1 [expr {max($rep_x - 0.15, $sink_x2 + 1.5)}]
set rrep_y1 [expr {$sink_y1 + $ring + 1.2}]
resistor fvf_rrep $width $length 0 0
set rrep_box [turn fvf_rrep $rrep_x1 $rrep_y1]
set strip_x2 [expr {max($switch_x2, [lindex $rrep_box 2] + 0.8)}]
tap p [expr {$sink_x2 - 0.5}] $sink_y1 $strip_x2 [expr {$sink_y1 + $ring}]
lappend resistor_boxes $rrep_box
set rrep_y [expr {$rrep_y1 + $width / 2.0}]
set rrep_left  [expr {[lindex $rrep_box 0] + 0.15}]
set rrep_right [expr {[lindex $rrep_box 2] - 0.15}]
wire m4 0.5 $rep_x [expr {($shift_d_y1 + $shift_d_y2) / 2.0}] $rep_x $rrep_y
stack $rrep_left $rrep_y 2 4 0.3
wire m4 0.5 $rrep_left $rrep_y $rep_x $rrep_y
rect m2 [expr {$rrep_right - 0.2}] [expr {$sink_y1 + 0.2}] [expr {$rrep_right + 0.2}] $rrep_y
via 1 [expr {$rrep_right - 0.15}] [expr {$sink_y1 + 0.3}] [expr {$rrep_right + 0.15}] [expr {$sink_y1 + 0.7}]

# wide vss strap on Metal3 over the ring and the strip, out to the right edge
rect m3 $sink_x1 [expr {$sink_y1 - 0.5}] $core_x2 [expr {$sink_y1 + 1.5}]
foreach {id name fingers} $lower_row {
    via 2 [expr {[dev $id left] + 0.15}] [expr {$sink_y1 + 0.3}] [expr {[dev $id right] - 0.15}] [expr {$sink_y1 + 0.7}]
}
for {set x [expr {$sink_x2 + 1.0}]} {$x < $strip_x2 - 1.0} {set x [expr {$x + 4.0}]} {
    if {abs($x - $rrep_right) > 1.2 && abs($x - ($switch_x2 - 0.5)) > 1.2} {
        stack $x [expr {$sink_y1 + 0.5}] 1 3
    }
}

# switch ring to the strip
set tie_x [expr {$switch_x2 - 0.5}]
stack $tie_x [expr {$sink_y1 + 0.5}] 3 4
stack $tie_x [expr {$switch_y1 + 0.5}] 1 4
wire m4 0.6 $tie_x [expr {$sink_y1 + 0.5}] $tie_x [expr {$switch_y1 + 0.5}]

# xrz: vss on top into the sink ring, ciz below to xci
lassign $res_size(xbias.xrz) width length
set rz_box [resistor bias_rz $width $length [expr {$bank_x + ($bank_width - $width) / 2.0}] [expr {$sink_y1 + 0.6 - $length - 0.86}]]
lappend resistor_boxes $rz_box
set rz_x [expr {([lindex $rz_box 0] + [lindex $rz_box 2]) / 2.0}]
set rz_top [expr {[lindex $rz_box 3] - 0.15}]
set rz_bottom [expr {[lindex $rz_box 1] + 0.15}]
wire m2 0.3 $rz_x $rz_top [expr {$sink_x1 + 0.5}] $rz_top
via 1 [expr {$sink_x1 + 0.3}] [expr {$rz_top - 0.15}] [expr {$sink_x1 + 0.7}] [expr {$rz_top + 0.15}]

# xrtop: vtop at its foot, level with xmr, vdd at its head
lassign $res_size(xbias.xrtop) width length
set rtop_box [resistor bias_rtop $width $length [expr {$bank_x + ($bank_width - $width) / 2.0}] [expr {$sink_y1 + 2.0}]]
lappend resistor_boxes $rtop_box
set rtop_x [expr {([lindex $rtop_box 0] + [lindex $rtop_box 2]) / 2.0}]
set rtop_top [expr {[lindex $rtop_box 3] - 0.15}]
set rtop_foot [expr {[lindex $rtop_box 1] + 0.15}]
wire m3 0.5 $vtop_x $vtop_y $rtop_x $vtop_y
wire m3 0.5 $rtop_x $vtop_y $rtop_x $rtop_foot
via 2 [expr {$rtop_x - 0.15}] [expr {$rtop_foot - 0.15}] [expr {$rtop_x + 0.15}] [expr {$rtop_foot + 0.15}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

proc plate_size {name} {
    global cap_side plate
    return [expr {$cap_side($name) + $plate}]
}

set band_top [expr {max($well_y2, $replica_y2, $cascode_y2, $switch_y2)}]
set row_a_y  [expr {$band_top + 4.8}]

# bottom row, top edges level
set x $band_x
foreach {id name} {bias_ci xbias.xci fvf_cbn xfvf.xcbn fvf_cbc xfvf.xcbc fvf_crep xfvf.xcrep} {
    set cap_box($id) [capacitor $id $cap_side($name) $x [expr {$row_b_height - [plate_size $name]}]]
    set x [expr {[lindex $cap_box($id) 2] + $cap_gap}]
}

# top row: xcx over M1, xcls over the shifter, the hold array over the switch
set cap_box(fvf_cx)  [capacitor fvf_cx  $cap_side(xfvf.xcx)  $band_x $row_a_y]
set cap_box(fvf_cls) [capacitor fvf_cls $cap_side(xfvf.xcls) [expr {[lindex $cap_box(fvf_cx) 2] + $cap_gap}] $row_a_y]
set hold_x1 [expr {[lindex $cap_box(fvf_cls) 2] + $cap_gap}]
set hold_pitch [expr {[plate_size xhold] + 1.0}]
set hold_side [expr {int(ceil(sqrt($cap_units(xhold))))}]
for {set k 0} {$k < $cap_units(xhold)} {incr k} {
    set x [expr {$hold_x1 + ($k % $hold_side) * $hold_pitch}]
    set y [expr {$row_a_y + ($k / $hold_side) * $hold_pitch}]
    set cap_box(hold_$k) [capacitor hold_c$k $cap_side(xhold) $x $y]
}
set hold_x2 [lindex $cap_box(hold_[expr {$cap_units(xhold) - 1}]) 2]
set hold_y2 [lindex $cap_box(hold_[expr {$cap_units(xhold) - 1}]) 3]

# Hold array: one TopMetal1 plate over all top plates (vhold) and one Metal5
# plate under all bottom plates (vss).
rect m5 $hold_x1 $row_a_y $hold_x2 $hold_y2
rect m6 [expr {$hold_x1 + 0.8}] [expr {$row_a_y + 0.8}] [expr {$hold_x2 - 0.8}] [expr {$hold_y2 - 0.8}]
set hold_x [expr {([dev sw_msw left] + [dev sw_msw right]) / 2.0}]
set hold_s_y [expr {($hold_s_y1 + $hold_s_y2) / 2.0}]
set run_x [expr {min(max($hold_x, $hold_x1 + 2.5), $hold_x2 - 2.5)}]
set run_y [expr {$row_a_y - 2.0}]
stack $hold_x $hold_s_y 2 6 1.0
rect m6 [expr {$hold_x - 1.5}] [expr {$hold_s_y - 0.9}] [expr {$hold_x + 1.5}] [expr {$run_y + 1.5}]
rect m6 [expr {min($hold_x, $run_x) - 1.5}] [expr {$run_y - 1.5}] [expr {max($hold_x, $run_x) + 1.5}] [expr {$run_y + 1.5}]
rect m6 [expr {$run_x - 1.5}] $run_y [expr {$run_x + 1.5}] [expr {$row_a_y + 2.0}]
set point [bottom_tab [list $hold_x1 $row_a_y $hold_x2 $hold_y2] [expr {$switch_x1 + 0.5}] down]
stack [expr {$switch_x1 + 0.5}] [expr {$switch_y2 - 0.5}] 1 4
wire m4 0.6 [expr {$switch_x1 + 0.5}] [expr {$switch_y2 - 0.5}] {*}$point

# ----------------------------------------------------------------------------
# Upper channel: vdd strap, xrls, d1 and x to xcx and xcls
# ----------------------------------------------------------------------------

set vdd_y   [expr {$band_top + 1.0}]
set vdd_x   [expr {$cascode_x1 + 2.0}]
set vdd_end [expr {$vdd_x2 - 0.5}]
wire m3 2.0 $vdd_x $vdd_y $vdd_end $vdd_y
wire m3 2.0 $vdd_end $vdd_y [expr {$core_x2 - 1.0}] $vdd_y
stack $vdd_end [expr {$well_y2 - 0.5}] 1 3
wire m3 0.6 $vdd_end [expr {$well_y2 - 0.5}] $vdd_end $vdd_y
stack $vdd_x [expr {$cascode_y2 - 0.5}] 1 4
stack $vdd_x $vdd_y 3 4
set point [bottom_tab $cap_box(fvf_cx) $vdd_x down]
wire m4 0.6 $vdd_x [expr {$cascode_y2 - 0.5}] {*}$point

# xrtop's head on the bottom plate of xcx
set plate_y [expr {min($rtop_top, [lindex $cap_box(fvf_cx) 3] - 1.0)}]
stack $rtop_x $rtop_top 2 5 0.3
wire m5 0.8 $rtop_x $rtop_top $rtop_x $plate_y
wire m5 0.8 $rtop_x $plate_y [expr {$band_x + 1.0}] $plate_y

# d1 to the top plate of xcx and the bottom plate of xcls
set d1_cx  [lindex $d1_straps 1]
set d1_cls [lindex $d1_straps 3]
stack $d1_cx $d1_high_y 3 4
set point [top_tab $cap_box(fvf_cx) $d1_cx down]
wire m4 0.6 $d1_cx $d1_high_y {*}$point
stack $d1_cls $d1_high_y 3 4
set point [bottom_tab $cap_box(fvf_cls) $d1_cls down]
wire m4 0.6 $d1_cls $d1_high_y {*}$point

# xrls from d1 to x
lassign $res_size(xfvf.xrls) width length
resistor fvf_rls $width $length 0 0
set rls_y1 [expr {$band_top + 2.2}]
set rls_box [turn fvf_rls [expr {$d1_cls - 0.15}] $rls_y1]
lappend resistor_boxes $rls_box
set rls_y [expr {$rls_y1 + $width / 2.0}]
set rls_right [expr {[lindex $rls_box 2] - 0.15}]
stack $d1_cls $rls_y 2 4 0.3
stack $rls_right $rls_y 2 4 0.3
wire m4 0.6 $rls_right $rls_y $x_net_x $rls_y

# x to the top plate of xcls
set point [top_tab $cap_box(fvf_cls) $x_net_x down]
wire m4 0.6 $x_net_x [expr {$well_y2 - 0.5}] {*}$point

# ----------------------------------------------------------------------------
# Lower channel: bias, rep and supply links to the bottom row
# ----------------------------------------------------------------------------

# iref: xmf's gate, up to the reference drain on Metal5, down to xci
set iref_x [expr {[dev bias_mf left] - 0.5}]
set gate_x [expr {([dev bias_mf left] + [dev bias_mf right]) / 2.0}]
set tap_y  [expr {[dev bias_mf y2] + 0.5}]
rect m1 [expr {$gate_x - 0.2}] [dev bias_mf top] [expr {$gate_x + 0.2}] [expr {$tap_y + 0.2}]
wire m1 0.4 $iref_x $tap_y $gate_x $tap_y
stack $iref_x $tap_y 1 4 0.3
set iref_y [expr {($top_y1 + $top_y2) / 2.0}]
stack $sink_mid $iref_y 2 5
stack $iref_x $iref_y 4 5
wire m5 0.6 $iref_x $iref_y $sink_mid $iref_y

# xmf drain up to the cascode well's vdd ring
set x [column bias_mf 0]
rect m2 [expr {$x - 0.1}] [dev bias_mf cy] [expr {$x + 0.1}] [expr {$cascode_y1 + 0.5}]
via 1 [expr {$x - 0.1}] [expr {$cascode_y1 + 0.3}] [expr {$x + 0.1}] [expr {$cascode_y1 + 0.7}]

# ciz: xci's bottom plate to the foot of xrz
stack $rz_x $rz_bottom 2 5 0.3
wire m5 0.8 $rz_x $rz_bottom [expr {$band_x + 1.0}] $rz_bottom

# One Metal3 track for each net that crosses to the bottom row. Risers come
# down onto the tracks, and the tabs are placed clear of every riser.
set riser(iref) $iref_x
set riser(vbn)  $vbn_x
set riser(vcn)  $vcn_x
set riser(rep)  $rep_x
set riser(vdd)  [expr {$vdd_x2 - 0.5}]
set lower_nets {iref vbn vcn rep vdd}
set taken {}
foreach net $lower_nets {
    set track($net) [expr {$band_y - 1.2 - 0.7 * [lsearch $lower_nets $net]}]
    lappend taken $riser($net)
}

proc tab_x {id} {
    global cap_box taken
    lassign $cap_box($id) x1 y1 x2 y2
    set x [free_x [expr {$x1 + 2.0}] [expr {$x2 - 2.0}] [expr {($x1 + $x2) / 2.0}] $taken]
    lappend taken $x
    return $x
}

proc link {net tab_point} {
    global track riser
    lassign $tab_point x y
    stack $riser($net) $track($net) 3 4
    stack $x $track($net) 3 4
    wire m3 0.4 $riser($net) $track($net) $x $track($net)
    wire m4 0.6 $x $y $x $track($net)
}

wire m4 0.5 $iref_x $iref_y $iref_x $track(iref)
wire m4 0.5 $vbn_x $lower_gate_y $vbn_x $track(vbn)
stack $vbn_x $lower_gate_y 3 4
wire m4 0.5 $vcn_x $vcn_y $vcn_x $track(vcn)
wire m4 0.5 $rep_x $rrep_y $rep_x $track(rep)
stack $riser(vdd) [expr {$well_y1 + 0.5}] 1 4
wire m4 0.6 $riser(vdd) [expr {$well_y1 + 0.5}] $riser(vdd) $track(vdd)

link iref [top_tab $cap_box(bias_ci) [tab_x bias_ci] up]
link vbn  [top_tab $cap_box(fvf_cbn) [tab_x fvf_cbn] up]
link vcn  [top_tab $cap_box(fvf_cbc) [tab_x fvf_cbc] up]
link rep  [top_tab $cap_box(fvf_crep) [tab_x fvf_crep] up]
link vdd  [bottom_tab $cap_box(fvf_crep) [tab_x fvf_crep] up]

# vss: bottom plates of xcbn and xcbc straight up into the sink ring
rect m5 [expr {[lindex $cap_box(fvf_cbn) 2] - 0.5}] [expr {[lindex $cap_box(fvf_cbn) 3] - 3.0}] \
        [expr {[lindex $cap_box(fvf_cbc) 0] + 0.5}] [expr {[lindex $cap_box(fvf_cbc) 3] - 1.0}]
lassign $cap_box(fvf_cbn) x1 y1 x2 y2
set x [free_x [expr {max($x1, $sink_x1) + 2.0}] [expr {min($x2, $sink_x2) - 2.0}] [expr {$x1 + 3.0}] $taken]
set point [bottom_tab $cap_box(fvf_cbn) $x up]
stack $x [expr {$sink_y1 + 0.5}] 3 4
wire m4 0.6 {*}$point $x [expr {$sink_y1 + 0.5}]

# vcm: the xmcv drain up to the replica's ring
set x [expr {([dev bias_mcv left] + [dev bias_mcv right]) / 2.0}]
stack $x [expr {($top_y1 + $top_y2) / 2.0}] 2 3
stack $x [expr {$replica_y1 + 0.5}] 1 3
wire m3 0.5 $x [expr {($top_y1 + $top_y2) / 2.0}] $x [expr {$replica_y1 + 0.5}]

extblock $resistor_boxes

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set vout_x [expr {([dev fvf_m1_b right] + $vdd_x1) / 2.0}]
set port_boxes [list \
    vdd   m3 [expr {$vdd_x + 4.0}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 4.6}] [expr {$vdd_y + 0.3}] \
    vss   m1 [expr {$sink_x1 + 4.0}] [expr {$sink_y1 + 0.2}] [expr {$sink_x1 + 4.6}] [expr {$sink_y1 + 0.8}] \
    vin   m1 [expr {$well_x1 + 4.0}] [expr {$well_y1 + 0.2}] [expr {$well_x1 + 4.6}] [expr {$well_y1 + 0.8}] \
    vhold m6 [expr {$hold_x - 1.0}] [expr {$switch_y2 + 1.0}] [expr {$hold_x + 1.0}] [expr {$switch_y2 + 2.0}] \
    iref  m5 [expr {$iref_x + 3.0}] [expr {$iref_y - 0.2}] [expr {$iref_x + 3.6}] [expr {$iref_y + 0.2}] \
    vcm   m1 [expr {$replica_x1 + 1.5}] [expr {$replica_y2 - 0.8}] [expr {$replica_x1 + 2.1}] [expr {$replica_y2 - 0.2}] \
    vout  m2 [expr {$core_x2 - 0.6}] [expr {$vout_y - 0.2}] [expr {$core_x2 - 0.1}] [expr {$vout_y + 0.2}] \
    gate  m2 [expr {$core_x2 - 0.6}] [expr {$gate_y - 0.2}] [expr {$core_x2 - 0.1}] [expr {$gate_y + 0.2}]]
foreach {name layer x1 y1 x2 y2} $port_boxes {
    label_on $name $layer $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# written to the working directory, build/layout under make
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cacfol_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write cacfol_core.gds
quit -noprompt
