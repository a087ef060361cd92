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
vdd.

The order of the internal edges keeps every device inside 1.5 V drain to
source and 1.65 V gate to source. The table below lists that order.

+-------------------+-------------------------------------------------------------+
| edge              | action                                                      |
+===================+=============================================================+
| phi_t falls       | the track enable rises, and both input devices turn off     |
+-------------------+-------------------------------------------------------------+
| phi_h rises       | the bottom plate falls to vss, and the top plate and gate   |
|                   | follow it down by vin_sw, which opens the switch            |
+-------------------+-------------------------------------------------------------+
| one delay later   | the cascode pulls the gate from about vdd to vss            |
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

The bottom plate falls before the cascode pulls, because at 1.32 V the gate
sits near 2.2 V in track and a cascode starting from there would see more
than 1.5 V. The clamp keeps the bottom plate from dipping far below vss when
the gate first draws charge from the capacitor. The input NMOS is gated by the
inverse of the enable, not by phi_t, so it stays off in the clamp window and
cannot lift the bottom plate while the top-plate PMOS is still turning on.

The middle node of the pull-down carries a 74 fF cap_cmim. Without it the
release of its pull-up at the end of track and the phi_h edge coupled it to
1.58 V at ff_cold.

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
| final cell                                     | below -90 | -69.1     |
+------------------------------------------------+-----------+-----------+

Three changes were tried and dropped. A half-size NMOS dummy on vhold driven
by phi_h made HD2 worse by 2 dB, because with vdd on its gate it sits near
threshold and its charge adds curvature of the same sign. A PMOS dummy on
phi_hb changed nothing. A faster phi_h edge and a wider bottom-plate pull-down
made the gate fall faster but left the quadratic term as it was.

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
level, and non-overlap is taken between the 50% points of phi_t and phi_h,
the smaller of the two gaps. Gate rise is read at the bottom of the swing in
the second track phase, from the 50% point of phi_t.

+---------+-------------+-----------+---------------+-----------+-------------+
| corner  | non-overlap | gate fall | slowest phase | gate rise | gate within |
|         | (ps)        | (ps)      | edge, 10-90%  | to 90%    | 10 mV       |
|         |             |           | (ps)          | (ps)      | (ns)        |
+=========+=============+===========+===============+===========+=============+
| ss_cold | 240         | 114       | 111 (phi_t)   | 865       | 2.13        |
+---------+-------------+-----------+---------------+-----------+-------------+
| ss_hot  | 243         | 124       | 124 (phi_t)   |           |             |
+---------+-------------+-----------+---------------+-----------+-------------+
| tt      | 156         | 82        | 88 (phi_t)    | 459       | 1.15        |
+---------+-------------+-----------+---------------+-----------+-------------+
| ff_cold | 104         | 59        | 62 (phi_t)    |           |             |
+---------+-------------+-----------+---------------+-----------+-------------+
| ff_hot  | 112         | 70        | 71 (phi_t)    | 312       | 1.05        |
+---------+-------------+-----------+---------------+-----------+-------------+

4.4 Device voltages
-------------------

The largest drain-source and gate-source voltage over all bootstrap devices
is listed below. Gate-source includes gate to drain, so swapped source and
drain are covered.

+------------------------------+-----------+-----------+------------------+
| run                          | Vds (V)   | Vgs (V)   | largest device   |
+==============================+===========+===========+==================+
| ff_cold, supply ramp, sine   | 1.484     | 1.505     | xmenna, xmfollow |
+------------------------------+-----------+-----------+------------------+
| ff_cold, top of the swing    | 1.490     | 1.503     | xmenna, xmtop    |
+------------------------------+-----------+-----------+------------------+
| ff_hot, top of the swing     | 1.465     | 1.489     | xmfollow, xmpin  |
+------------------------------+-----------+-----------+------------------+

The cascode of the pull-down now peaks at 1.15 V drain to source at ff_cold.

4.5 Held-sample spectrum and power
----------------------------------

The figures below are those of the switch with the ideal source, not of the
product.

+---------+-----------+------------+------------+------------------+------------------+
| corner  | SFDR (dB) | HD2 (dBc)  | HD3 (dBc)  | bootstrap (uW)   | clockgen (uW)    |
+=========+===========+============+============+==================+==================+
| ss_cold | 64.1      | -64.1      | -80.7      | 55               | 49               |
+---------+-----------+------------+------------+------------------+------------------+
| ss_hot  | 70.0      | -70.0      | -74.5      | 56               | 48               |
+---------+-----------+------------+------------+------------------+------------------+
| tt      | 73.1      | -76.8      | -73.1      | 70               | 61               |
+---------+-----------+------------+------------+------------------+------------------+
| ff_cold | 70.2      | -70.2      | -73.7      | 86               | 75               |
+---------+-----------+------------+------------+------------------+------------------+
| ff_hot  | 66.3      | -66.3      | -73.9      | 88               | 76               |
+---------+-----------+------------+------------+------------------+------------------+

Power is the mean supply current over 20 ns to 1.645 us of the sine run,
times vdd.

4.6 Whole circuit
-----------------

The sfdr testbench was run through ``signoff sim signoff/cacfol.toml sfdr
--samples 0`` on a copy of the project, once with these cells and once with
the previous ones, with the same buffer and bias. At ss_cold the start-up run
was lengthened to 700 ns and the vcm drift limit raised to 5 mV in the copy,
because vcm still moved by 1.5 mV at the end of the testbench's own start-up.
The results are listed below.

+---------+--------------------+--------------------+-----------+-----------+
| corner  | SFDR, previous     | SFDR, these cells  | HD3 (dBc) | Vds, Vgs  |
|         | cells (dB)         | (dB)               |           | max (V)   |
+=========+====================+====================+===========+===========+
| tt      | 57.2               | 62.1               | -64.6     | 1.35,1.36 |
+---------+--------------------+--------------------+-----------+-----------+
| ss_cold | 42.2               | 49.2               | -60.0     | 1.27,1.25 |
+---------+--------------------+--------------------+-----------+-----------+
| ff_cold | 49.4               | 54.1               | -79.0     | 1.48,1.51 |
+---------+--------------------+--------------------+-----------+-----------+

SFDR is HD2-limited at every corner. With the previous cells the bootstrap
reached 1.507 V drain to source at ff_cold.

5 Open points
=============

With the ideal source the switch path reaches -64 dBc HD2 at ss_cold and
-66 dBc at ff_hot, not -70 dBc, and only just reaches it at ss_hot and
ff_cold. At ss_cold the dynamic figure is 5 dB worse than the static one. At ss_cold the
switch opens about 65 ps after phi_h, while the gate falls at only 13 to
16 V/ns, faster at the top of the swing (40 ps and 28 to 33 V/ns at tt). That
slow and level-dependent edge is the likely remainder, and a faster
bottom-plate pull-down at the slow corners is the next step.

The largest drain-source voltage is 1.490 V (xmenna at ff_cold), 10 mV inside
the 1.5 V limit against a wanted margin of 50 mV. xmfollow reaches 1.480 V.

The gate fall is 114 ps at ss_cold and 124 ps at ss_hot, against 0.1 ns.

The gate takes 0.87 ns to reach 90% at ss_cold at the bottom of the swing and
2.1 ns to come within 10 mV, slower than before because the input NMOS now
waits for the clamp window to end.

Bootstrap and clock generator together draw 131 uW at tt, against 110 uW.
The changes of this revision added about 9 uW.
