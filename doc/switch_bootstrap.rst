===========================================
Sampling switch, bootstrap and clock phases
===========================================

1 Design
========

The sampling switch is one sg13_lv_nmos, 70 um wide at 0.13 um, with its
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
gate-drive devices to 1.50 V at ff_cold. The clamp keeps the bottom plate from dipping far below vss when
the gate first draws charge from the capacitor. The input NMOS is gated by the
inverse of the enable, not by phi_t, so it stays off in the clamp window and
cannot lift the bottom plate while the top-plate PMOS is still turning on.

The middle node of the pull-down carries a 74 fF cap_cmim. Without it the
release of its pull-up at the end of track and the phi_h edge coupled it to
1.58 V at ff_cold. Two more small cap_cmim units damp coupled kicks. 24 fF on
the middle node of the enable NAND keeps it from being pulled 0.16 V below
vss when tbn falls, and 16 fF on the gate of the top-plate PMOS (gtop) keeps
it from overshooting vdd at the start of track.

The clock generator is a cross-coupled NOR pair, each side followed by two
inverters. Each NOR takes the other phase from the output node, so the
non-overlap covers the output buffers and their loads. phi_tb and phi_hb are
inverters on phi_t and phi_h, so they follow their phase by one gate delay.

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
| 28 um cascode pull-down, this cell             | below -90 | -71.0     |
+------------------------------------------------+-----------+-----------+

Three changes were tried and dropped. A half-size NMOS dummy on vhold driven
by phi_h made HD2 worse by 2 dB, because with vdd on its gate it sits near
threshold and its charge adds curvature of the same sign. A PMOS dummy on
phi_hb changed nothing. A faster phi_h edge and a wider bottom-plate pull-down
made the gate fall faster but left the quadratic term as it was.

With a moving input two delays add to the static term. The switch's Ron
changes with the level (Ron alpha times the hold capacitance is about 22 ps/V
at ss_cold), and the instant at which the switch opens moves with the level.
Both delays are larger at the top of the swing, so they add in amplitude, and
their second harmonic is in quadrature with the static one. In the previous
cell the switch opened 5.7 ps earlier at the top of the swing than at the
bottom at ss_cold (gate-source voltage crossing 0.5 V), because at the bottom
the switch opened in the tail of the bottom-plate fall. With the wider
cascode device that spread is 1.6 ps, and the gate slope at that instant is
26 to 29 V/ns instead of 15 to 18 V/ns. The Ron term remains and limits
ss_cold to about -65 dBc.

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
parentheses. Non-overlap is taken between the 50% points of phi_t and phi_h,
the smaller of the two gaps. Gate rise is read at the bottom of the swing in
the second track phase, from the 50% point of phi_t.

+---------+-------------+---------------+---------------+-----------+-------------+
| corner  | non-overlap | gate fall     | slowest phase | gate rise | gate within |
|         | (ps)        | (ps)          | edge, 10-90%  | to 90%    | 10 mV       |
|         |             |               | (ps)          | (ps)      | (ns)        |
+=========+=============+===============+===============+===========+=============+
| ss_cold | 242         | 69 (65 to 73) | 111 (phi_t)   | 915       | 2.28        |
+---------+-------------+---------------+---------------+-----------+-------------+
| ss_hot  | 245         | 77 (74 to 77) | 124 (phi_t)   |           |             |
+---------+-------------+---------------+---------------+-----------+-------------+
| tt      | 157         | 52 (50 to 54) | 88 (phi_t)    | 485       | 1.22        |
+---------+-------------+---------------+---------------+-----------+-------------+
| ff_cold | 105         | 40 (36 to 41) | 62 (phi_t)    |           |             |
+---------+-------------+---------------+---------------+-----------+-------------+
| ff_hot  | 114         | 46 (46 to 48) | 71 (phi_t)    | 327       | 1.08        |
+---------+-------------+---------------+---------------+-----------+-------------+

The phase edges are those of the unchanged clock generator.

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

The next largest drain-source voltage at ff_cold is 1.420 V (xmenbn).
xmenna, which reached 1.48 V before the enable NAND got its capacitor, is no
longer among the largest.

4.5 Held-sample spectrum and power
----------------------------------

The figures below are those of the switch with the ideal source, not of the
product.

+---------+-----------+------------+------------+------------------+------------------+
| corner  | SFDR (dB) | HD2 (dBc)  | HD3 (dBc)  | bootstrap (uW)   | clockgen (uW)    |
+=========+===========+============+============+==================+==================+
| ss_cold | 65.3      | -65.3      | -81.8      | 61               | 50               |
+---------+-----------+------------+------------+------------------+------------------+
| ss_hot  | 74.7      | -74.7      | -76.2      | 61               | 50               |
+---------+-----------+------------+------------+------------------+------------------+
| tt      | 72.8      | -75.5      | -72.8      | 77               | 63               |
+---------+-----------+------------+------------+------------------+------------------+
| ff_cold | 68.6      | -68.6      | -73.0      | 93               | 78               |
+---------+-----------+------------+------------+------------------+------------------+
| ff_hot  | 64.9      | -64.9      | -70.7      | 95               | 79               |
+---------+-----------+------------+------------+------------------+------------------+

Power is the mean supply current over 20 ns to 1.67 us of the sine run,
times vdd. Against the previous cell, SFDR rose by 1.2 dB at ss_cold and
4.7 dB at ss_hot and fell by 1.6 dB at ff_cold and 1.4 dB at ff_hot. The
static HD2 is -68.5 dBc at ff_hot and -75.0 dBc at ff_cold. At ff_hot the
largest part of it is already in the track value before phi_h rises. The
input devices draw a level-dependent charge from vin_sw when phi_t falls,
and the 114 ps to phi_h is too short for the source to restore it.

4.6 Whole circuit
-----------------

The sfdr testbench was run through ``signoff sim signoff/cacfol.toml sfdr
--corner tt --samples 0`` on a copy of the project, with the buffer and bias
of the level-shifted FVF. The results are listed below. Only tt was run with
this cell.

+---------+--------------------+--------------------+-----------+-----------+
| corner  | SFDR, previous     | SFDR, this cell    | HD3 (dBc) | Vds, Vgs  |
|         | cell (dB)          | (dB)               |           | max (V)   |
+=========+====================+====================+===========+===========+
| tt      | 62.1               | 62.5               | -64.3     | 1.32,1.32 |
+---------+--------------------+--------------------+-----------+-----------+

SFDR is HD2-limited (-62.5 dBc). The switch path alone gives -75.5 dBc at
tt, so most of the second harmonic comes from the buffer or from its
interaction with the switch.

5 Open points
=============

With the ideal source the switch path reaches -65.3 dBc HD2 at ss_cold,
-68.6 dBc at ff_cold and -64.9 dBc at ff_hot, not -70 dBc. At ss_cold the
remainder is mostly the delay term of Ron alpha. A wider switch or a larger
boost capacitor would lower it, at the cost of a larger hold step. At the ff
corners the remainder is the charge that the input devices inject into vin_sw
when phi_t falls.

Bootstrap and clock generator together draw 140 uW at tt, against 110 uW.
This revision added about 9 uW, most of it in the wider cascode pull-down,
which also discharges part of the top plate before the top-plate PMOS turns
off.

The gate takes 0.92 ns to reach 90% at ss_cold at the bottom of the swing and
2.3 ns to come within 10 mV.
