Cacfol layout
=============

1 Design
--------

The track-and-hold is drawn as three leaf cells and a top cell. The core
(bias, buffer, switch and hold capacitor), the bootstrap and the clock
generator are each drawn by a Magic Tcl script of their own
(``layout/cacfol_core.tcl``, ``layout/cacfol_bootstrap.tcl`` and
``layout/cacfol_clockgen.tcl``) from the PDK's device generators, with the
few drawing helpers of ``layout/draw.tcl``. The top cell ``cacfol`` is
assembled by ``layout/cacfol.tcl``, which places the three cells and draws
the lines between them. There is no router: every wire is a rectangle or
path that a script places. Device sizes stand in tables at the top of each
leaf script, copied from the schematic. ``make layout`` writes the four GDS
files into ``build/layout`` in a few seconds. No GDS or extraction output is
committed.

.. image:: layout_top.png

The picture is made by ``make layout-plot`` from the built GDS. The core is
at the left, the bootstrap at the right with its boost capacitor nearest the
switch, and the clock generator below the bootstrap. The sizes are given in
the following table (signoff's area figures from the CI run on a clean clone
of commit 4efafe5).

==================  ================  =========
Cell                Size (um)         Area (um2)
==================  ================  =========
cacfol_core         151.0 x 144.8     21,865
cacfol_bootstrap    136.4 x 80.4      10,962
cacfol_clockgen     52.8 x 22.5       1,189
cacfol (top)        294.9 x 144.8     42,696
==================  ================  =========

.. image:: layout_core.png

The drawn core alone, from the same target.

2 Core floorplan
----------------

The capacitors take the top and bottom rows. The bottom row holds the
reference loop capacitor Ci, the vbn and vcn bypasses and the replica filter.
The top row holds Cx, the shifter bypass and the 2 x 2 hold capacitor, which
sits above the switch. The device band between them contains the parts listed
in the following table.

==================  ====================================================================
Part                Placement
==================  ====================================================================
Sink mirror         One p-tap ring, two rows: xmcv, half of xmc, xmcr, half of xmc above
                    xmbv, half of xmb, xmbr, half of xmb. The reference units sit
                    between the two sink halves.
M1                  Two rows of 52 fingers in its own n-well on vin with an n-tap ring,
                    drains (d1) on the outer combs and sources (vout) on the middle comb.
                    Six straight Metal3 straps take d1 down to both sink halves.
Replica xmr         Beside M1 at the height of its upper row, same finger width, length
                    and orientation, in a well of its own on vcm.
M2 and shifter      One n-well on vdd, xmrep beside xmls (2 and 7 fingers of 1.1 um).
Shifter resistors   One array of nine equal rppd segments (w 1 um, l 22 um), seven for
                    xmls and two for xmrep.
Switch              Own p-tap ring. Drains on the vout comb from M1 and M2, sources up to
                    a 3 um TopMetal1 run onto one TopMetal1 plate over the four top
                    plates of the hold capacitor. The gate leaves on Metal2 to the right
                    edge, away from vhold, d1 and x.
Supplies            vdd on a 2 um Metal3 strap in the upper channel, vss on a 2 um Metal3
                    strap over the bottom p-tap strip. Ports are labelled on metal in
                    the top cell.
==================  ====================================================================

Every N+ area outside a well lies within 20 um of a p-tap (LU.b). The rppd
segments are drawn with ``bar 0 guard 0``, and EXTBlock is added as a mask
hint because Magic leaves it out of its GDS. Tap strips are 1 um wide.

The switch's gate, vout and the vdd and vss straps leave the core at its
right edge, where the top cell picks them up: the gate and vout on Metal2,
3.8 um apart, and the supplies on 2 um Metal3 straps.

3 Bootstrap
-----------

The bootstrap's NMOS devices form one band along the bottom inside a single
p-tap ring, with the charge pump, the bottom-plate clamp and the small
capacitors (xcba, xcbb, xcenmid, xcmid, xcgtop) on the vss side. Above the
band lies a routing channel with one Metal4 track for each net, reached by
Metal3 risers, and above the channel three n-wells: xmtop's on the top plate,
xmpin's on vin_sw and the others' on vdd. A vss track in the channel
separates vin_sw from the phase tracks. The boost capacitor is a 2 x 2 array
of equal 20.4 um cap_cmim units at the upper left, on the side that faces the
core's switch, and its plate tabs come straight down into the channel, so
that the gate and top-plate lines stay short and low, away from vhold. The
gate and vin_sw pins are on Metal2 at the left edge, the four phase pins on
Metal3 at the bottom edge and the supply straps on Metal3 at the left edge.
xmdn's gate joins phi_h by one wire of its own. The only size change is
xmdn's finger, rounded to 4.67 um (28.02 um in all).

4 Clock generator
-----------------

The clock generator is one row of PMOS devices over one row of NMOS devices,
with the vdd tap and strap along the bottom, a routing channel between the
rows and the vss tap and a 2 um vss band on Metal3 along the top edge. The
two NOR halves are mirrored about the input buffer and the late-phase
inverters, and each final phase buffer sits under its own pin. The four
phase pins leave at the top edge on Metal3 with the vss band around them at
0.6 um, and clk leaves at the right edge. No device size changed.

5 Top level
-----------

``layout/cacfol.tcl`` reads the three GDS files back read-only, so they are
written out unchanged, and places them as instances xcore, xboot and xclk,
the names of the schematic. The core sits at the origin. The bootstrap
stands to its right, raised until its gate pin is level with the core's, so
that the gate line is one straight Metal2 run of 36 um from the switch's
gate bar. vout leaves the core 3.8 um below it and steps down to vin_sw
outside the core's outline. The clock generator sits below the bootstrap
with its left edge in line, and its four phase lines rise to the
bootstrap's pins on one Metal3 track each, the leftmost phase on the highest
track, so that no two lines cross. vdd and vss run on two Metal4 spines in
the 7 um gap between the core and the other cells, and every cell's Metal3
strap reaches its spine under the other spine. The ports are labelled on
patches of the top cell's own metal over the cells' pins, and the inner nets
vout, gate and the four phases are labelled so that testbenches can probe
them. The script finds every pin by its label in the placed cell, so the
placement follows when a leaf changes.

6 Checks
--------

Every drawn cell has a sign-off configuration of kind analog, which runs
the PDK's KLayout DRC deck, LVS by Magic and Netgen against the cell's
schematic files, and one short row on the cell alone. The results of the CI
run on a clean clone of commit 4efafe5 are given in the following table.

==================  ==========  ===============  ===========================================
Configuration       DRC         LVS              Own row, worst over the corners
==================  ==========  ===============  ===========================================
core.toml           0 errors    match            track_bw 462.75 MHz at ss_hot
bootstrap.toml      0 errors    match            k 0.913, device voltages 1.453 and 1.418 V
clockgen.toml       0 errors    match            gaps 168.4 and 111.5 ps at ff_cold
top.toml            0 errors    match            supply power 1.188 mW at tt
==================  ==========  ===============  ===========================================

Antenna and density rules are not run. The project's own counts of LU.b and
the wide-metal spacing rules (``layout/rules.py``) run as the rules bench of
``signoff/cacfol.toml`` on the drawn top cell, which holds every drawn cell,
and every count is 0. The PDK's deck flags an LU.b case only when no part of
an N+ shape lies within 20 um of a tie, and runs its wide-metal spacing with
shielding, so the project's script counts both without those allowances.

Two planted faults change a layout script. A dropped p-tap ring around the
switch (``tests/faults/layout_no_switch_tie.patch``) fails DRC on LU.b in
``signoff/core.toml`` with LVS still matching. The bootstrap's gate pull-down
on vss (``tests/faults/bootstrap_gate_held.patch``) changes the schematic
and the layout script alike, so LVS still matches, and the rebuilt
extraction fails the hold_feedthrough row of ``signoff/cacfol.toml``.

7 Extraction
------------

Magic extracts one device a finger: 298 devices for the core, 75 for the
bootstrap, 37 for the clock generator and 410 for the top cell. ``make
extract`` runs ``signoff extract`` on ``layout/extract.toml`` and merges the
fingers that share model, nets, length and finger width back into one device
each (``layout/merge_fingers.py``), which gives 41, 34, 28 and 103 devices
with the same wiring capacitance. ``make extract`` does so for every drawn
cell from the one extraction configuration ``layout/extract.toml``. Both sign-off configurations simulate that netlist. An sfdr run
of the whole track-and-hold at ss_cold with the merged extracted core took
3 min 52 s of one core, against 3 min 45 s with the schematic core, on a
loaded machine (layout of commit 709c2a0, before the resize of commit
2cf766b). The extracted capacitance of the nets that matter is given in the
following table (``layout/net_caps.py``, each coupling counted on both of
its nets, layout of commit c1d518e). The wiring capacitance of the whole core
is 683 fF.

=======  ========  ==================================================
Net      Total fF  Largest parts (fF)
=======  ========  ==================================================
vout     114.7     d1 41.4, vin 29.2, vdd 25.9, vhold 10.1
vhold    29.5      vss 16.1, vout 10.1, x 1.8, gate 1.4
gate     6.4       vss 3.1, vout 2.0, vhold 1.4
d1       184.3     vout 41.4, vin 38.6, sink tail 37.5, vss 36.4
x        27.2      vdd 6.5, d1 6.4, vss 5.9, vout 2.8
vbn      88.4      vss 54.0, sink tail 13.8, vcn 11.4, iref 5.2
vcn      89.9      vss 39.9, d1 13.7, sink tail 13.5, vbn 11.4
iref     26.6      vss 11.5, vbn 5.2, Rz 3.1, reference tail 2.5
vcm      6.8       vtop 2.2, vss 2.0, vcn 1.0, replica tail 0.6
=======  ========  ==================================================

The 10.1 fF from vhold to vout comes mostly from the switch's interleaved
source and drain strips on Metal1. Vias to Metal2 are placed only on the part
of each contact nearest its own comb. On the 70 um switch of commit 709c2a0
this took that coupling from 23 to 11.8 fF and vout to d1 across M1 from
80 fF to 41 fF. The block testbenches (loop, noise, bwratio,
window, iin) load their ports with these totals, because they simulate the
schematic of one block.

The extracted nets of the top level that tie the cells together are given in
the following table (``layout/net_caps.py`` on the merged top-level netlist,
layout of commit 898feac). Each total holds the wiring inside the cells.

=======  ========  ======================================================
Net      Total fF  Parts
=======  ========  ======================================================
vout     146.3     core 115.2, bootstrap's vin_sw 27.6, top-level line
gate     39.5      core 6.5, bootstrap 30.1, 36 um Metal2 line
phi_t    57.3      clock generator 19.3, bootstrap 32.5, top-level line
phi_tb   28.6      clock generator 5.0, bootstrap 18.2, top-level line
phi_h    54.8      clock generator 26.0, bootstrap 27.1, top-level line
phi_hb   17.0      clock generator 6.3, bootstrap 9.7, top-level line
=======  ========  ======================================================

The switch drawn alone with its two combs, extracted by Magic outside the
project's build, gives 10.06 fF from source to drain, so the 10.1 fF of
vout-to-vhold coupling of the core is the switch's own interleaved source
and drain metal. It grows with the switch's width and is not cut; the
hold_feedthrough row holds its effect.

