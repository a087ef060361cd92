Cacfol core layout
==================

1 Design
--------

The core (bias, buffer, switch and hold capacitor) is drawn by one Magic Tcl
script, ``layout/cacfol_core.tcl``, from the PDK's device generators. There is
no router: every wire is a rectangle or path that the script places. The
device sizes stand in three tables at the top of the script (MOS, rppd and
cap_cmim), copied from the schematic, and the placement follows from them.
``make layout`` writes ``build/layout/cacfol_core.gds`` in about 1.5 s. No GDS
or extraction output is committed.

.. image:: layout_core.png

The picture is made by ``make layout-plot`` from the built GDS. The core is
151.0 by 144.8 um, and signoff gives an area of 21,865 um2 (layout of commit
c1d518e).

2 Floorplan
-----------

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

3 Checks
--------

The checks of the drawn core, from ``signoff run signoff/core.toml`` in the
CI run on a clean clone of commit c1d518e, are given in the following table.

==========================  =================================================
Check                       Result
==========================  =================================================
DRC, PDK KLayout deck       0 errors (antenna and density rules not run)
LVS, Magic and Netgen       match, 298 extracted devices
LU.b and wide-metal space   every count 0 (``make rules``, project script)
Layout fault                a dropped p-tap ring around the switch fails DRC
                            on LU.b, with LVS still matching
==========================  =================================================

4 Extraction
------------

Magic extracts one device a finger: 298 devices for the core. ``make
extract`` runs ``signoff extract`` on ``layout/extract.toml`` and merges the
fingers that share model, nets, length and finger width back into one device
each (``layout/merge_fingers.py``), which gives 41 devices with the same wiring
capacitance. Both sign-off configurations simulate that netlist. An sfdr run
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
