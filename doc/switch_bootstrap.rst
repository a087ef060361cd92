===========================================
Sampling switch, bootstrap and clock phases
===========================================

1 Design
========

The sampling switch is one sg13_lv_nmos, 60 um wide at 0.13 um, with its
drain on the buffer output (vout), its source on vhold and its body on the
substrate. The hold capacitor is four equal 0.5 pF cap_cmim units with the top
plate on vhold.

The bootstrap keeps the switch's gate-source voltage near k vdd in track. A
2.5 pF cap_cmim boost capacitor is charged to vdd in hold by an NMOS whose
gate is lifted near 2 vdd by a small cross-coupled charge pump. In track the
capacitor sits between vin_sw and the gate. The bottom plate reaches vin_sw
through a 16 um PMOS whose well is on vin_sw and a 12 um NMOS beside it. The
PMOS has no body effect and carries the upper levels, and the NMOS carries the
lower ones. The top plate reaches the gate through a PMOS whose well is on the
top plate. The gate pull-down is a cascode whose upper device has its gate on
vdd, and its lower device is switched by phi_h together with the bottom-plate
pull-down.

The order of the internal edges keeps every device inside 1.5 V drain to
source and 1.65 V gate to source. The table below lists that order.

+-------------------+-------------------------------------------------------------+
| edge              | action                                                      |
+===================+=============================================================+
| phi_t falls       | the track enable rises, and both input devices turn off     |
+-------------------+-------------------------------------------------------------+
| 160 to 380 ps     | vin_sw recovers from the kick of the phi_t edge             |
| later             |                                                             |
+-------------------+-------------------------------------------------------------+
| phi_h rises       | the bottom plate falls to vss and carries the top plate and |
|                   | gate down by vin_sw, while the cascode starts to pull the   |
|                   | gate once its middle node is a threshold below vdd, which   |
|                   | opens the switch                                            |
+-------------------+-------------------------------------------------------------+
| 30 to 80 ps later | the cascode pulls the gate from about k vdd to vss          |
+-------------------+-------------------------------------------------------------+
| hold              | the charge switch restores vdd across the capacitor         |
+-------------------+-------------------------------------------------------------+
| phi_h falls       | the charge switch turns off                                 |
+-------------------+-------------------------------------------------------------+
| phi_t rises       | the top-plate PMOS turns on while a clamp holds the bottom  |
|                   | plate at vss for about three inverter delays                |
+-------------------+-------------------------------------------------------------+
| clamp releases    | the enable falls, both input devices turn on, and the       |
|                   | bottom plate rises to vin_sw and carries the gate up        |
+-------------------+-------------------------------------------------------------+

The bottom plate leads the cascode, because at 1.32 V the gate sits near
2.2 V in track and a cascode pulling alone from there would see more than
1.5 V. The cascode conducts only once its middle node has fallen a threshold
below vdd, and by then the bottom plate has taken the gate down by a few
hundred millivolts. The bottom plate can lower the gate only to about k vdd,
which at ss_cold lies just below the level where the switch opens at the
bottom of the swing. The cascode therefore sets the slope at the instant the
switch opens, and that slope hardly depends on the level. The lower cascode
device is 28 um wide. A 40 um device gave a faster fall but dragged the top
plate and the bottom plate below vss through the top-plate PMOS and took the
gate-drive devices to 1.50 V at ff_cold. The clamp keeps the bottom plate
from dipping far below vss when the gate first draws charge from the
capacitor. The input NMOS is gated by the inverse of the enable, not by
phi_t, so it stays off in the clamp window and cannot lift the bottom plate
while the top-plate PMOS is still turning on.

The middle node of the pull-down carries a 74 fF cap_cmim. Without it the
release of its pull-up at the end of track and the phi_h edge coupled it to
1.58 V at ff_cold. Two more small cap_cmim units damp coupled kicks. 24 fF on
the middle node of the enable NAND keeps it from being pulled 0.16 V below
vss when tbn falls, and 16 fF on the gate of the top-plate PMOS (gtop) keeps
it from overshooting vdd at the start of track.

The clock generator is a cross-coupled NOR pair, each side followed by two
inverters. Each NOR takes the other phase from the output node, so the
non-overlap covers the output buffers and their loads. The hold NOR takes
phi_t through two more minimum inverters, which widens the gap from the fall
of phi_t to the rise of phi_h and leaves the other gap as it was. The fall of
phi_t and the turn-off of the input devices disturb vin_sw, and the extra
time lets the source restore it before the switch opens. phi_tb and phi_hb
are inverters on phi_t and phi_h, so they follow their phase by one gate
delay.

2 Hold step
===========

The held value falls below the track value by 40 mV at tt and 29 mV at
ss_cold. Most of that is the switch's channel and overlap charge and is nearly
linear in the input. The signal-dependent part, which sets HD2, came from
three sources in the first cut.

1. The input PMOS draws charge from vin_sw at the end of track. Its gate and
   channel charge reach vin_sw when the enable rises, and the enable sagged
   back towards vin_sw when the bottom plate fell, so the PMOS conducted
   again for a moment. Both terms grow with the level, and vin_sw is still
   joined to vhold through the closing switch.
2. The gate falls at a level-dependent rate. It is carried down by the
   bottom plate, and the pull-down of the bottom plate leaves saturation
   before the switch opens at the bottom of the swing, so the gate fell at
   28 V/ns there and at 35 V/ns at the top.
3. The switch's own channel charge dips vout by 100 to 120 mV while the
   switch opens, and vhold follows that dip until the channel is gone.

A 9-level static run with the stand-in source below gave these quadratic
terms of the held value at tt. An ideal gate drive that follows vin_sw gave
-82 dBc with the same switch, so the switch alone is not the limit.

+------------------------------------------------+-----------+-----------+
| circuit                                        | static    | static    |
|                                                | HD2, tt   | HD2,      |
|                                                | (dBc)     | ss_cold   |
|                                                |           | (dBc)     |
+================================================+===========+===========+
| first cut                                      | -59.0     | -53.6     |
+------------------------------------------------+-----------+-----------+
| ideal gate drive, same switch                  | -82.0     |           |
+------------------------------------------------+-----------+-----------+
| 70 um switch, strong enable pull-up            | -63.8     | -59.2     |
+------------------------------------------------+-----------+-----------+
| and 16 um input PMOS, 12 um input NMOS on      | -79.4     | -71.1     |
| the inverse enable                             |           |           |
+------------------------------------------------+-----------+-----------+
| previous cell                                  | below -90 | -69.1     |
+------------------------------------------------+-----------+-----------+
| 28 um cascode pull-down                        | below -90 | -71.0     |
+------------------------------------------------+-----------+-----------+
| later phi_h rise, this cell                    | -85.9     | -73.0     |
+------------------------------------------------+-----------+-----------+

Three changes were tried and dropped. A half-size NMOS dummy on vhold driven
by phi_h made HD2 worse by 2 dB, because with vdd on its gate it sits near
threshold and its charge adds curvature of the same sign. A PMOS dummy on
phi_hb changed nothing. A faster phi_h edge and a wider bottom-plate pull-down
made the gate fall faster but left the quadratic term as it was.

With a moving input, level-dependent delays add a second harmonic in
quadrature with the static one. The switch's Ron changes with the level (Ron
alpha times the hold capacitance is about 22 ps/V at ss_cold), and the
instant at which the switch opens moves with the level. With the 28 um
cascode device the switch opens 1.6 ps earlier at the top of the swing than
at the bottom at ss_cold (gate-source voltage crossing 0.5 V), and the gate
slope at that instant is 26 to 29 V/ns.

A sine run splits the second harmonic by where it arises. The error of vout
and of vhold 50 ps before phi_h rises, and the error of the held sample, are
each taken against the source at the rise of phi_h. The table below gives
the second-harmonic part of each for this cell, in ppm of the fundamental.
The first number is in phase with a static square law and the second (j) in
phase with a level-dependent delay.

+---------+-------------------+-------------------+-------------------+-----------+
| corner  | vout before       | vhold before      | held sample       | HD2       |
|         | phi_h (ppm)       | phi_h (ppm)       | (ppm)             | (dBc)     |
+=========+===================+===================+===================+===========+
| ss_cold | -58 +53j          | -35 +186j         | -242 +421j        | -65.9     |
+---------+-------------------+-------------------+-------------------+-----------+
| ss_hot  | 187 -60j          | 180 +59j          | -195 +106j        | -72.1     |
+---------+-------------------+-------------------+-------------------+-----------+
| tt      | 339 -18j          | 327 +9j           | 76 +23j           | -83.8     |
+---------+-------------------+-------------------+-------------------+-----------+
| ff_cold | 430 +18j          | 431 +32j          | 259 +155j         | -70.5     |
+---------+-------------------+-------------------+-------------------+-----------+
| ff_hot  | 147 -537j         | 129 -570j         | -14 -359j         | -69.0     |
+---------+-------------------+-------------------+-------------------+-----------+

The vout term is the source resistance times the current that the bootstrap
draws from vin_sw. At ff_hot that current behaves as a capacitance that falls
from about 215 fF at the bottom of the swing to 165 fF at the top (a fit over
128 samples 2 ns before phi_t falls), against a flat 173 fF at ss_cold. The
input NMOS xmkin has vdd on its gate, and at ff_hot its threshold lies inside
the swing, so its gate capacitance switches in over the lower half of the
swing. Its channel charge at turn-off depends on the level for the same
reason, and it sets most of the static HD2 at ff_hot (-66.8 dBc in the track
value before phi_h rises).

At ss_cold the opening of the switch carries most of the second harmonic.
The held sample adds -207 +235j ppm (-70 dBc) to vhold with a moving input,
against -78 dBc in the static step. The Ron term (vhold less vout) is near
+130j ppm (-77 dBc), so Ron alpha is not the limit there. A wider switch
confirms it, as the next table shows.

The held-sample HD2 of the variants tried in this revision is listed below,
from 128-sample sine runs with the stand-in source. Empty cells were not run.

+---------------------------------------+---------+---------+---------+---------+---------+
| variant                               | ss_cold | ss_hot  | tt      | ff_cold | ff_hot  |
|                                       | (dBc)   | (dBc)   | (dBc)   | (dBc)   | (dBc)   |
+=======================================+=========+=========+=========+=========+=========+
| previous cell                         | -65.3   | -74.7   | -75.5   | -68.6   | -64.9   |
+---------------------------------------+---------+---------+---------+---------+---------+
| 90 um switch                          | -65.0   |         |         |         |         |
+---------------------------------------+---------+---------+---------+---------+---------+
| 110 um switch                         | -64.2   |         |         |         |         |
+---------------------------------------+---------+---------+---------+---------+---------+
| 3.1 pF boost capacitor                | -65.6   |         |         |         |         |
+---------------------------------------+---------+---------+---------+---------+---------+
| 6 um xmkin                            | -65.0   | -69.4   | -71.2   | -67.0   | -72.8   |
+---------------------------------------+---------+---------+---------+---------+---------+
| 6 um xmkin, 56 um switch              | -65.4   |         |         |         | -72.3   |
+---------------------------------------+---------+---------+---------+---------+---------+
| 6 um xmkin, 60 um switch              | -65.3   |         |         |         |         |
+---------------------------------------+---------+---------+---------+---------+---------+
| 9 um xmkin                            |         |         |         |         | -69.0   |
+---------------------------------------+---------+---------+---------+---------+---------+
| later phi_h by two inverters, this    | -65.9   | -72.1   | -83.8   | -70.5   | -69.0   |
| cell                                  |         |         |         |         |         |
+---------------------------------------+---------+---------+---------+---------+---------+
| later phi_h by four inverters         | -65.7   | -70.5   |         |         | -68.8   |
+---------------------------------------+---------+---------+---------+---------+---------+
| later phi_h by two inverters, 9 um    | -65.6   | -70.8   | -75.2   | -70.3   | -70.9   |
| xmkin                                 |         |         |         |         |         |
+---------------------------------------+---------+---------+---------+---------+---------+

A narrower xmkin removes most of the ff_hot term but costs 1.6 to 5.3 dB of
HD2 at ss_hot, tt and ff_cold, where its falling capacitance had offset a
delay of the other sign. The later phi_h helps at every corner except ss_hot
and is kept. With 9 um xmkin on top of it ff_hot reaches -70.9 dBc, but
ss_cold, the worst corner, loses 0.3 dB, so that step is not taken in this
cell.

3 Ports
=======

The ports are listed below in subcircuit order.

+------------------+--------------------------------------------------+
| cell             | ports                                            |
+==================+==================================================+
| cacfol_switch    | d s g vss                                        |
+------------------+--------------------------------------------------+
| cacfol_bootstrap | vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb    |
+------------------+--------------------------------------------------+
| cacfol_hold_cap  | top vss                                          |
+------------------+--------------------------------------------------+
| cacfol_clockgen  | vdd vss clk phi_t phi_tb phi_h phi_hb            |
+------------------+--------------------------------------------------+

4 Figures
=========

4.1 Testbench
-------------

The figures of sections 4.2 to 4.5 come from transient runs of the schematic
cells in ngspice 45 with the corner headers of the project, a 10 ps maximum
step, gear integration and reltol=1e-4. These runs are outside the project's
testbenches. The buffer is replaced by an ideal source behind 150 ohm, which
is the buffer's output impedance at 37 MHz, and vhold carries the hold
capacitor and a 0.1 pF cap_cmim. clk is an 80 MHz pulse through 50 ohm with
50 ps edges. The supply rises from 0 in 2 ns for the level runs and in 50 ns
for the supply-ramp runs. The clock generator has its own supply source so
that its current can be read apart.

Level runs hold the source at vdd - 0.35 V + 0.1 V (top of the swing) or
- 0.1 V (bottom). Gate-source voltage and Ron are read 0.5 ns before the
third sampling edge, and maximum device voltages are taken after 10 ns.
Static runs step the source through 9 levels across 0.2 V, two periods each,
and fit a cubic to the held values. In the sine runs the source is 0.2 Vpp
at 36.875 MHz around vdd - 0.35 V, and 128 held samples from 45 ns on are
read 0.5 ns before each track phase and transformed with a rectangular
window.

4.2 Switch drive
----------------

The switch drive per corner is listed below. k (signal) is one minus the
fall of the gate-source voltage per volt of input, and k (level) is the
gate-source voltage at the top of the swing plus (1 - k) times the input
level, divided by vdd. Ron is read from the device's output conductance.

+---------+---------+---------+--------+--------+---------+-----------+--------+
| corner  | Vgs top | Vgs bot | k      | k      | Ron top | Ron slope | Vov top|
|         | (V)     | (V)     | signal | level  | (ohm)   | (ohm/V)   | (V)    |
+=========+=========+=========+========+========+=========+===========+========+
| ss_cold | 0.955   | 0.962   | 0.964  | 0.912  | 19.6    | 9.7       | 0.380  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| ss_hot  | 0.952   | 0.960   | 0.962  | 0.911  | 20.5    | 8.1       | 0.418  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| tt      | 1.041   | 1.049   | 0.960  | 0.899  | 14.3    | 4.7       | 0.522  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| ff_cold | 1.123   | 1.131   | 0.958  | 0.885  | 11.1    | 3.0       | 0.624  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| ff_hot  | 1.121   | 1.130   | 0.958  | 0.883  | 12.8    | 2.6       | 0.669  |
+---------+---------+---------+--------+--------+---------+-----------+--------+

The Ron slope is the change of Ron over the swing divided by 0.2 V, which is
Ron alpha. It stays below 12 ohm/V at every corner, so k (level) is left
below 0.93.

4.3 Timing
----------

Timing per corner is listed below. Gate fall is 90% to 10% of the track
level in the middle of the swing, with the range over the swing in
parentheses. Both gaps are taken between the 50% points of phi_t and phi_h.
Gate rise is read at the bottom of the swing in the second track phase, from
the 50% point of phi_t.

+---------+-----------+-----------+---------------+---------------+-----------+-------------+
| corner  | phi_t     | phi_h     | gate fall     | slowest phase | gate rise | gate within |
|         | fall to   | fall to   | (ps)          | edge, 10-90%  | to 90%    | 10 mV       |
|         | phi_h     | phi_t     |               | (ps)          | (ps)      | (ns)        |
|         | rise (ps) | rise (ps) |               |               |           |             |
+=========+===========+===========+===============+===============+===========+=============+
| ss_cold | 382       | 241       | 70 (65 to 70) | 111 (phi_t)   | 914       | 2.27        |
+---------+-----------+-----------+---------------+---------------+-----------+-------------+
| ss_hot  | 381       | 244       | 76 (72 to 77) | 124 (phi_t)   |           |             |
+---------+-----------+-----------+---------------+---------------+-----------+-------------+
| tt      | 240       | 156       | 51 (48 to 54) | 88 (phi_t)    | 478       | 1.21        |
+---------+-----------+-----------+---------------+---------------+-----------+-------------+
| ff_cold | 160       | 105       | 39 (37 to 42) | 62 (phi_t)    |           |             |
+---------+-----------+-----------+---------------+---------------+-----------+-------------+
| ff_hot  | 171       | 113       | 48 (45 to 48) | 71 (phi_t)    | 328       | 1.08        |
+---------+-----------+-----------+---------------+---------------+-----------+-------------+

The later phi_h added 140 ps at ss_cold and 57 ps at ff_hot to the first gap.
The phase edges were not measured again, because the output buffers are
unchanged and the new inverters add 1.5 um of gate to phi_t.

4.4 Device voltages
-------------------

The largest drain-source and gate-source voltage over all bootstrap devices
is listed below. Gate-source includes gate to drain, so swapped source and
drain are covered. The runs start with the 50 ns supply ramp and hold the
source at the top of the swing for 160 ns.

+------------------------------+-----------+-----------+-------------------+
| run                          | Vds (V)   | Vgs (V)   | largest device    |
+==============================+===========+===========+===================+
| ff_cold, supply ramp, top    | 1.460     | 1.458     | xmfollow, xmtop   |
+------------------------------+-----------+-----------+-------------------+
| ff_hot, supply ramp, top     | 1.446     | 1.441     | xmfollow, xmtop   |
+------------------------------+-----------+-----------+-------------------+

The later phi_h moved these figures by less than 1 mV. The next largest
drain-source voltage is 1.422 V at ff_cold (xmenbn) and 1.407 V at ff_hot
(xmenbp). xmenna, which reached 1.48 V before the enable NAND got its
capacitor, is no longer among the largest.

4.5 Held-sample spectrum and power
----------------------------------

The figures below are those of the switch with the ideal source, not of the
product.

+---------+-----------+------------+------------+------------------+------------------+
| corner  | SFDR (dB) | HD2 (dBc)  | HD3 (dBc)  | bootstrap (uW)   | clockgen (uW)    |
+=========+===========+============+============+==================+==================+
| ss_cold | 65.9      | -65.9      | -81.2      | 61               | 51               |
+---------+-----------+------------+------------+------------------+------------------+
| ss_hot  | 72.1      | -72.1      | -77.3      | 61               | 51               |
+---------+-----------+------------+------------+------------------+------------------+
| tt      | 75.7      | -83.8      | -75.7      | 77               | 64               |
+---------+-----------+------------+------------+------------------+------------------+
| ff_cold | 70.5      | -70.5      | -74.7      | 94               | 80               |
+---------+-----------+------------+------------+------------------+------------------+
| ff_hot  | 69.0      | -69.0      | -73.2      | 95               | 81               |
+---------+-----------+------------+------------+------------------+------------------+

Power is the mean supply current over 20 ns to 1.67 us of the sine run,
times vdd. Against the previous cell, SFDR rose by 0.6 dB at ss_cold, 2.9 dB
at tt, 1.9 dB at ff_cold and 4.1 dB at ff_hot, and fell by 2.6 dB at ss_hot.
The static HD2 is -68.9 dBc at ff_hot, where the track value before phi_h
already carries -66.8 dBc of it (section 2).

4.6 Whole circuit
-----------------

The sfdr testbench was run through ``signoff sim signoff/cacfol.toml sfdr
--corner tt --samples 0`` on a copy of the project, with the level-shifted
FVF and its bias as they stand in the project. Both cells were run against
the same buffer. The results are listed below.

+---------+--------------------+--------------------+-----------+-----------+-------------+
| corner  | SFDR, previous     | SFDR, this cell    | HD2 (dBc) | HD3 (dBc) | Vds, Vgs    |
|         | cell (dB)          | (dB)               |           |           | max (V)     |
+=========+====================+====================+===========+===========+=============+
| tt      | 62.5               | 63.3               | -63.3     | -63.8     | 1.32, 1.32  |
+---------+--------------------+--------------------+-----------+-----------+-------------+

The switch path alone gives -83.8 dBc HD2 at tt, so the second harmonic of
the whole circuit comes from the buffer or from its interaction with the
switch. At ss_cold the testbench stops before the sine run with either cell,
because vcm still moves by 1.5 to 1.7 mV over the last 50 ns of the 600 ns
start-up. With the start-up lengthened in the copy, vcm moved by 0.7 mV
over the last 50 ns of 2 us and by 10.7 mV over the last 50 ns of 3 us, with
either cell, so no whole-circuit figure exists at ss_cold for this cell.

5 Open points
=============

With the ideal source the switch path reaches -65.9 dBc HD2 at ss_cold and
-69.0 dBc at ff_hot, not -70 dBc. At ss_cold the remainder comes from the
opening of the switch with a moving input, not from Ron alpha, and no change
of switch width or boost capacitance tried here lowered it. At ff_hot the
remainder is the input NMOS xmkin, whose threshold lies inside the swing. A
9 um xmkin brings ff_hot to -70.9 dBc at a cost of 0.3 dB at ss_cold and
1.3 dB at ss_hot. An input NMOS with a boosted gate, which stays on over the
whole swing at every corner, is a candidate that was not tried.

Bootstrap and clock generator together draw 141 uW at tt, against 110 uW.

The gate takes 0.91 ns to reach 90% at ss_cold at the bottom of the swing and
2.3 ns to come within 10 mV.
