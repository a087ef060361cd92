===========================================
Sampling switch, bootstrap and clock phases
===========================================

1 Design
========

The sampling switch is one sg13_lv_nmos, 100 um wide at 0.13 um, with its
drain on the buffer output (vout), its source on vhold and its body on the
substrate. The hold capacitor is four equal 0.5 pF cap_cmim units with the top
plate on vhold.

The bootstrap keeps the switch's gate-source voltage near k vdd in track. A
2.5 pF cap_cmim boost capacitor is charged to vdd in hold by an NMOS whose
gate is lifted near 2 vdd by a small cross-coupled charge pump. In track the
capacitor sits between vin_sw and the gate. The bottom plate reaches vin_sw
through a PMOS whose well is on vin_sw, so that device has no body effect and
turns off on a low-voltage clock. The top plate reaches the gate through a
PMOS whose well is on the top plate. The gate pull-down is a cascode whose
upper device has its gate on vdd.

The order of the internal edges keeps every device inside 1.5 V drain to
source and 1.65 V gate to source. The table below lists that order.

+-------------------+-------------------------------------------------------------+
| edge              | action                                                      |
+===================+=============================================================+
| phi_t falls       | the track enable rises and the bottom-plate PMOS turns off  |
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
| clamp releases    | the bottom plate rises to vin_sw and carries the gate up    |
+-------------------+-------------------------------------------------------------+

The bottom plate falls before the cascode pulls, because at 1.32 V the gate
sits near 2.2 V in track and a cascode starting from there would see more
than 1.5 V. The clamp keeps the bottom plate from dipping below vss when the
gate first draws charge from the capacitor.

The clock generator is a cross-coupled NOR pair, each side followed by two
inverters. Each NOR takes the other phase from the output node, so the
non-overlap covers the output buffers and their loads. phi_tb and phi_hb are
inverters on phi_t and phi_h, so they follow their phase by one gate delay.

2 Ports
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

3 Figures
=========

3.1 Testbench
-------------

The figures below come from transient runs of the schematic cells in
ngspice 45 with the corner headers of the project, a 10 ps maximum step,
gear integration and reltol=1e-4. These runs are outside the project's
benches. The buffer is replaced by an ideal source behind 150 ohm, which is
the buffer's output impedance at 37 MHz, and vhold carries the hold capacitor
and a 0.1 pF cap_cmim. clk is an 80 MHz pulse through 50 ohm with 50 ps
edges. The supply rises from 0 in 2 ns for the level runs and in 50 ns for
the supply-ramp runs. The clock generator has its own supply source so that
its current can be read apart.

Level runs hold the source at vdd - 0.35 V + 0.1 V (top of the swing) or
- 0.1 V (bottom). Gate-source voltage and Ron are read 0.5 ns before the
third sampling edge, and maximum device voltages are taken after 10 ns.
In the sine runs the source is 0.2 Vpp at 36.875 MHz around vdd - 0.35 V, and
128 held samples are read 0.5 ns before each track phase and transformed
with a rectangular window.

3.2 Switch drive
----------------

The switch drive per corner is listed below. k (signal) is one minus the
fall of the gate-source voltage per volt of input, and k (level) is the
gate-source voltage at the top of the swing plus (1 - k) times the input
level, divided by vdd. Ron is read from the device's output conductance.

+---------+---------+---------+--------+--------+---------+-----------+--------+
| corner  | Vgs top | Vgs bot | k      | k      | Ron top | Ron slope | Vov top|
|         | (V)     | (V)     | signal | level  | (ohm)   | (ohm/V)   | (V)    |
+=========+=========+=========+========+========+=========+===========+========+
| ss_cold | 0.952   | 0.961   | 0.956  | 0.915  | 13.8    | 7.2       | 0.377  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| ss_hot  | 0.952   | 0.961   | 0.956  | 0.915  | 14.4    | 5.9       | 0.418  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| tt      | 1.039   | 1.048   | 0.954  | 0.902  | 10.1    | 3.4       | 0.519  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| ff_cold | 1.117   | 1.127   | 0.950  | 0.886  | 7.8     | 2.3       | 0.618  |
+---------+---------+---------+--------+--------+---------+-----------+--------+
| ff_hot  | 1.117   | 1.127   | 0.951  | 0.886  | 9.0     | 1.9       | 0.665  |
+---------+---------+---------+--------+--------+---------+-----------+--------+

The Ron slope is the change of Ron over the swing divided by 0.2 V, which is
Ron alpha. It stays below 12 ohm/V at every corner.

3.3 Timing
----------

Timing per corner is listed below. Gate fall is 90% to 10% of the track
level, and non-overlap is taken between the 50% points of phi_t and phi_h,
the smaller of the two gaps.

+---------+---------------+-----------+-------------------+
| corner  | non-overlap   | gate fall | slowest phase edge|
|         | (ps)          | (ps)      | 10-90% (ps)       |
+=========+===============+===========+===================+
| ss_cold | 227           | 105       | 89 (phi_h rise)   |
+---------+---------------+-----------+-------------------+
| ss_hot  | 229           | 115       |                   |
+---------+---------------+-----------+-------------------+
| tt      | 146           | 77        | 68 (phi_h rise)   |
+---------+---------------+-----------+-------------------+
| ff_cold | 97            | 56        |                   |
+---------+---------------+-----------+-------------------+
| ff_hot  | 105           | 67        | 56 (phi_t rise)   |
+---------+---------------+-----------+-------------------+

3.4 Device voltages
-------------------

The largest drain-source and gate-source voltage over all bootstrap devices
is listed below. Gate-source includes gate to drain, so swapped source and
drain are covered.

+------------------------------+-----------+-----------+------------------+
| run                          | Vds (V)   | Vgs (V)   | largest device   |
+==============================+===========+===========+==================+
| ff_hot, supply ramp, sine    | 1.471     | 1.478     | xmfollow, xmtop  |
+------------------------------+-----------+-----------+------------------+
| ff_cold, supply ramp, sine   | 1.488     | 1.504     | xmfollow, xmtop  |
+------------------------------+-----------+-----------+------------------+
| ff_cold, top of the swing    | 1.497     | 1.503     | xmcas            |
+------------------------------+-----------+-----------+------------------+
| ff_hot, top of the swing     | 1.471     | 1.477     | xmfollow         |
+------------------------------+-----------+-----------+------------------+

3.5 Held-sample spectrum and power
----------------------------------

The figures below are those of the switch with the ideal source, not of the
product.

+---------+-----------+------------+------------+------------------+------------------+
| corner  | SFDR (dB) | HD2 (dBc)  | HD3 (dBc)  | bootstrap (uW)   | clockgen (uW)    |
+=========+===========+============+============+==================+==================+
| tt      | 59.0      | -59.0      | -82.2      | 66               | 56               |
+---------+-----------+------------+------------+------------------+------------------+
| ss_cold | 53.6      | -53.6      | -80.3      | 51               | 45               |
+---------+-----------+------------+------------+------------------+------------------+

Power is the mean supply current over 20 ns to 1.66 us of the sine run,
times vdd.

4 Open points
=============

The held-sample HD2 comes from a signal-dependent hold step, not from Ron.
The gate fall pushes channel and overlap charge into vout through the
150 ohm source and pulls vout down by about 0.14 V at tt while the switch is
still closing. A quadratic fit of held samples against the source value at
the sampling edge gives a hold step of about -53 mV at tt, and its quadratic
term alone accounts for the -59 dBc.

k (level) is 0.89 to 0.92 against 0.93 with the 2.5 pF capacitor. The
overdrive at the top of the swing is still 0.377 V at ss_cold.

The gate fall is 105 to 115 ps at the slow corners, against 0.1 ns.

xmcas reaches 1.497 V drain to source at ff_cold with the input at the top
of the swing, 3 mV inside the limit.

After phi_t rises the gate reaches 90% of its track level in 0.3 ns at
ff_hot and 0.8 ns at ss_cold with the input at the bottom of the swing,
where the bottom-plate PMOS has only about 0.1 V of overdrive.
