# ----------------------------------------------------------------------------
# cacfol.tcl    top level: placed cells and the wires between them
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The three cells are read back from their own GDS, written by their scripts
# in the same folder. Read-only cells are written out again unchanged.
drc off
gds readonly true
foreach cell {cacfol_core cacfol_bootstrap cacfol_clockgen} {
    gds read $cell.gds
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# The core sits at the origin. The bootstrap stands to its right with its gate
# pin level with the core's, so the gate line is one straight Metal2 run. The
# clock generator sits below the bootstrap, its left edge with the bootstrap's,
# so that every phase line runs to the right on its way up.

set spine_vss  153.0
set spine_vdd  156.0
set cells_x    158.0
set clock_y    20.0
set track_step 1.0

# Labels of the placed cells are found by their path from the top cell.
proc pin {path} {
    findlabel $path
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc place {id cell x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell
    identify $id
}

proc bounds {id} {
    select cell $id
    set bbox [box values]
    select clear
    return $bbox
}

load cacfol -silent
place xcore cacfol_core 0 0
place xboot cacfol_bootstrap $cells_x 0
place xclk cacfol_clockgen $cells_x $clock_y

# bootstrap raised until its gate pin is level with the core's
set rise [expr {[lindex [pin xcore/gate] 1] - [lindex [pin xboot/gate] 1]}]
set boot_y [expr {[lindex [bounds xboot] 1] + $rise}]
select cell xboot
move to [on_grid $cells_x]um [on_grid $boot_y]um
select clear

# pins in the top cell's coordinates
foreach name {vdd vss vin vhold iref vcm vout gate} {
    set core($name) [pin xcore/$name]
}
foreach name {vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb} {
    set boot($name) [pin xboot/$name]
}
foreach name {vdd vss clk phi_t phi_tb phi_h phi_hb} {
    set clock($name) [pin xclk/$name]
}
lassign [bounds xboot] boot_x1 boot_bottom right_edge
set clock_top [lindex [bounds xclk] 3]

# ----------------------------------------------------------------------------
# Gate line and the buffer output
# ----------------------------------------------------------------------------

lassign $core(gate) x1 y1
lassign $boot(gate) x2 y2
wire m2 0.6 $x1 $y1 $x2 $y2

# vout leaves the core below the gate line and steps down to vin_sw outside
# the core's outline
lassign $core(vout) x1 y1
lassign $boot(vin_sw) x2 y2
set jog_x [expr {$spine_vss - 1.8}]
wire m2 0.6 $x1 $y1 $jog_x $y1
wire m2 0.6 $jog_x $y1 $jog_x $y2
wire m2 0.6 $jog_x $y2 $x2 $y2

# ----------------------------------------------------------------------------
# Phase lines
# ----------------------------------------------------------------------------

# One Metal3 track each between the two cells, the leftmost phase on the
# highest track, so that no line crosses another.
set names {phi_t phi_tb phi_h phi_hb}
set count [llength $names]
foreach name $names {
    set k [lsearch $names $name]
    set y [expr {$clock_top + ($count - $k + 0.5) * $track_step}]
    lassign $clock($name) x1 y1
    lassign $boot($name) x2 y2
    wire m3 0.4 $x1 $clock_top $x1 $y
    wire m3 0.4 $x1 $y $x2 $y
    wire m3 0.4 $x2 $y $x2 $boot_bottom
    set phase_label($name) [list $x2 $y]
}

# clk out to the right edge of the top cell
lassign $clock(clk) x1 y1
wire m3 0.3 $x1 $y1 $right_edge $y1

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# Two Metal4 spines between the core and the other cells. Every cell's strap
# comes to them on Metal3 and passes under the other spine.
foreach {net spine} [list vss $spine_vss vdd $spine_vdd] {
    set ends {}
    foreach point [list $core($net) $boot($net) $clock($net)] {
        lassign $point x y
        wire m3 2.0 $x $y $spine $y
        stack $spine $y 3 4 1.2
        lappend ends $y
    }
    set low  [tcl::mathfunc::min {*}$ends]
    set high [tcl::mathfunc::max {*}$ends]
    wire m4 2.0 $spine [expr {$low - 0.6}] $spine [expr {$high + 0.6}]
    set spine_label($net) [list $spine [expr {($low + $high) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Ports and inner nets
# ----------------------------------------------------------------------------

# A port label sits on a patch of the top cell's own metal over the pin.
proc port_on {name layer point} {
    lassign $point x y
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label_on $name $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

port_on vdd   m4 $spine_label(vdd)
port_on vss   m4 $spine_label(vss)
port_on vin   m1 $core(vin)
port_on vhold m6 $core(vhold)
port_on clk   m3 [list [expr {$right_edge - 0.3}] [lindex $clock(clk) 1]]
port_on iref  m5 $core(iref)
port_on vcm   m1 $core(vcm)

# inner nets by name, so that testbenches can probe them
proc name_on {name layer point} {
    lassign $point x y
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
               [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
}

name_on gate m2 [list [expr {$jog_x + 1.0}] [lindex $boot(gate) 1]]
name_on vout m2 [list $jog_x [lindex $core(vout) 1]]
foreach name $names {
    name_on $name m3 $phase_label($name)
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cacfol: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write cacfol.gds
quit -noprompt
