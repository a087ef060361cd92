Cacfol buffer and bias
======================

1 Design
--------

The buffer is a level-shifted flipped voltage follower. M1 is an sg13_lv_pmos
in its own n-well with gate and well on vin, source on vout and drain on d1,
so the loop sees G = gm1 + gmb1. M2 shunts vout to vdd with its gate on g2,
which cacfol_core joins to x. A level shifter holds x above d1 by
Ils x Rls, and a cascoded NMOS sink of 15 units of the bias reference takes
Ib and Ils out of d1. Cx on d1 compensates the loop. The bias block mirrors
the 50 uA reference into vbn and vcn, and sets the input level vcm with a
replica of two fingers of M1 (gate and well tied) under a kit rppd resistor,
so that vcm = vdd - Vtop - VSG1 and the output sits at vdd - Vtop.

The plain follower of the first cut ties M1's drain to M2's gate, so the two
devices share VSG2 - 0.2 V between them at the ends of the swing. That is
0.45 to 0.6 V, against 0.65 to 0.75 V that M1 (VSD,sat 0.12 to 0.17 V) and
M2 (0.20 to 0.33 V) need with 0.13 V of margin each. The shifter is the
level-shifted follower of Bandwidth Extension of Voltage Follower using DTMOS
transistor, section II, with a resistor and a current source in place of the
follower M3, because a PMOS follower's VSG would leave the sink no room at
1.08 V. Ils is copied from a replica of M2 loaded by Rrep, so the shift is
about 0.37 V(g2). It is 0.16 V at ss_cold and 0.27 V at ff_hot, which follows
the room above the sink.

The sizes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - M1 (xm1)
     - W 600 um, L 0.5 um, 104 fingers
     - gate-body follower, G near 11 mS at tt
   * - M2 (xm2)
     - W 36 um, L 0.13 um, 10 fingers
     - shunt device, VSD,sat 0.20 to 0.25 V, small gate capacitance
   * - shifter source (xmls)
     - W 7.7 um, L 0.13 um, 7 fingers
     - 7 x replica, Ils 90 uA (ss) to 190 uA (ff)
   * - shifter resistor (xrls)
     - rppd W 2 um, L 12 um, about 1.5 kohm
     - Vshift = Ils x Rls
   * - replica (xmrep, xrrep)
     - W 1.1 um, L 0.13 um; rppd W 0.5 um, L 57 um
     - M2 at its current density, Ils proportional to V(g2)
   * - xcrep
     - cap_cmim 26 um x 26 um, 1 pF, rep to vdd
     - filters the replica and Rrep noise
   * - sink (xmc, xmb)
     - W 300 um, L 0.5 um, 60 fingers each
     - Ib + Ils = 15 x iref
   * - Cx (xcx)
     - cap_cmim 40 um x 40 um, 2.4 pF, d1 to vdd
     - loop compensation
   * - wire loads
     - 20 fF on d1, 30 fF on vout
     - estimates, removed once the core is drawn
   * - replica (xmr)
     - W 11.54 um, L 0.5 um, two fingers of M1 at 12.5 uA
     - VSG1 at the buffer's current density
   * - Vtop resistor (xrtop)
     - rppd W 0.5 um, L 66 um, about 33 kohm
     - Vtop = 12.5 uA x R

The loop bench opens the loop between the x and g2 ports as before. The
shifter sits between d1 and x inside cacfol_fvf, so the probe sees the
shifter's resistor on one side and M2's gate on the other.

2 Operating point
-----------------

The operating point at the input level vcm is listed per corner in the table
below. Supply current and power include iref. The shift is V(x) - V(d1).

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Vtop (V)
     - VSG1 (V)
     - Ib (uA)
     - G (mS)
     - gmb/gm
     - Shift (V)
     - Supply (uA)
   * - tt
     - 0.403
     - 0.421
     - 0.376
     - 603
     - 10.90
     - 0.245
     - 0.216
     - 829
   * - ss_hot
     - 0.239
     - 0.453
     - 0.388
     - 621
     - 9.86
     - 0.269
     - 0.172
     - 802
   * - ss_cold
     - 0.210
     - 0.430
     - 0.440
     - 608
     - 12.63
     - 0.230
     - 0.157
     - 780
   * - ff_cold
     - 0.579
     - 0.383
     - 0.358
     - 563
     - 12.19
     - 0.222
     - 0.260
     - 844
   * - ff_hot
     - 0.620
     - 0.398
     - 0.302
     - 565
     - 9.44
     - 0.257
     - 0.274
     - 854

At tt the bias block and buffer draw 829 uA (0.995 mW) including iref, of
which the shifter takes about 155 uA. G at ss_hot is 9.86 mS. The input
current at ss_hot is 146 nA out of vin. Note that vcm falls to 0.21 V at
ss_cold, so the input swings down to 0.11 V there.

3 Headroom window
-----------------

The buffer is loaded by its next stage: the switch device in track with its
gate at 0.93 (vdd + V(vout)), the hold capacitor and a 0.1 pF cap_cmim for the
quantizer. The input is swept from a 50 ohm source over vcm - 0.1 V (bottom)
to vcm + 0.1 V (top). The voltages at the ends of the swing are given in the
following table, all in volts.

.. list-table::
   :header-rows: 1

   * - Corner
     - VSD1 bottom
     - VSD2 top
     - d1 top
     - Sink tail
     - VSG2 bottom
     - VSG2 top
   * - tt
     - 0.330
     - 0.322
     - 0.333
     - 0.135
     - 0.634
     - 0.650
   * - ss_hot
     - 0.304
     - 0.355
     - 0.207
     - 0.131
     - 0.685
     - 0.700
   * - ss_cold
     - 0.355
     - 0.331
     - 0.179
     - 0.073
     - 0.727
     - 0.743
   * - ff_cold
     - 0.363
     - 0.284
     - 0.456
     - 0.125
     - 0.586
     - 0.603
   * - ff_hot
     - 0.304
     - 0.299
     - 0.501
     - 0.199
     - 0.527
     - 0.543

M1 keeps at least 0.30 V at the bottom of the swing and M2 at least 0.28 V at
the top, against VSD,sat of 0.12 to 0.17 V (M1) and 0.20 to 0.25 V (M2). The
sink is the tight part at 1.08 V. At ss_hot its cascode keeps only about
0.08 V, which drops the loop gain to 19.5 dB (31 dB at tt).

4 Linearity
-----------

Static linearity comes from the window bench. The DC transfer is sampled at 64
points of one period of a 0.1 V sine around vcm, and HD2 and HD3 are the
second and third DFT bins against the first. Linearity in continuous track
comes from a transient of the same bias, buffer and load with the switch held
on, 128 samples of vhold at 80 MS/s after 200 ns, with a 36.875 MHz 0.1 V
input. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static HD2 (dBc)
     - Static HD3 (dBc)
     - Track HD2 (dBc)
     - Track HD3 (dBc)
     - Static gain
   * - tt
     - -64.6
     - -82.2
     - -62.2
     - -71.2
     - 0.989
   * - ss_hot
     - -66.1
     - -77.4
     - -56.3
     - -70.8
     - 0.986
   * - ss_cold
     - -66.3
     - -82.4
     - -62.1
     - -73.4
     - 0.988
   * - ff_cold
     - -66.4
     - -84.2
     - -64.1
     - -74.4
     - 0.990
   * - ff_hot
     - -64.1
     - -78.9
     - -60.9
     - -70.3
     - 0.989

Two terms set the track HD2, and they are of similar size at tt. The static
term comes from gds1, which changes with VSD1 over the swing. The dynamic term
comes from node x, which swings about 12 mV to drive M2 with the load current
and carries a second harmonic 26 dB below that. The harmonic voltage on the
2.4 pF of Cx and the parasitic capacitance on d1 draws about 0.8 uA
through M1 at tt, and that current moves VSG1 by 0.8 uA / G. The harmonic
falls with more VSD2 margin, so Vtop is not made smaller to favour M1. At
ss_hot the sink's cascode is close to triode, and the d1 current harmonic
rises to 1.6 uA.

5 Loop and bandwidth ratio
--------------------------

The loop bench opens the loop between x and g2 with Tian's probe and loads
the buffer in track and in hold. Its phase margins are given in the following
table, with the unity-gain frequency of the track loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM track (deg)
     - PM hold (deg)
     - Unity gain, track (MHz)
     - Loop gain (dB)
   * - tt
     - 61.7
     - 73.3
     - 198.4
     - 31.2
   * - ss_hot
     - 82.0
     - 91.4
     - 92.6
     - 19.5
   * - ss_cold
     - 67.8
     - 78.8
     - 198.8
     - 25.7
   * - ff_cold
     - 61.9
     - 72.9
     - 228.5
     - 31.1
   * - ff_hot
     - 60.6
     - 72.2
     - 195.1
     - 30.2

The shifter's resistor and M2's gate capacitance add a pole estimated near
1 GHz, which should cost about 10 deg at the track unity-gain frequency. A copy of bias and
buffer started from a 1 us supply ramp settles to the operating point at every
corner (supply current 780 to 854 uA, Vtop 0.38 to 0.45 V, 1 us after the
ramp).

The bwratio bench compares cacfol_fvf with cacfol_fvf_source_tied at equal
sizes, Cx, Ib and input level. At tt the gate-body buffer reaches 534.5 MHz
and the source-tied one 434.6 MHz, a ratio of 1.23 with gmb/gm = 0.245.
Driven to the same output level, the ratio is 1.22.

6 Running the benches
---------------------

The loop and bwratio benches run from the project root with
``signoff sim signoff/cacfol.toml loop --corner tt`` (and bwratio). The window
bench runs outside CI, from a copy of the project with a configuration
``signoff/window.toml`` of three entries::

    include = "signoff/cacfol.toml"

    [[bench]]
    name = "headroom"
    deck = "benches/window.sp"

and ``signoff sim signoff/window.toml headroom --corner tt`` for each corner.
The continuous-track figures come from a deck outside the project. All figures
above are on schematic transistors with estimated wire loads.

7 Design notes
--------------

- With M1 at L = 0.13 um the static HD2 was -47 to -56 dBc at tt. L = 0.5 um
  brought gds1/G near 1 %.
- The plain follower with M2 at 36 um by 0.25 um reached only -39 dBc in
  continuous track at tt, although its static HD2 was -75.7 dBc. M2 had
  0.30 V across it at a VSD,sat of 0.31 V, so node x carried a second
  harmonic 13 dB below its 26 mV swing, and Cx turned it into M1 current.
  A larger Vtop put M1 near triode instead (static HD2 -53 dBc at Vtop
  0.41 V). The window could not hold both devices, which led to the shifter.
- A fixed shift (a mirrored current in the resistor) gave -61 dBc at tt but
  pushed d1 to 0.08 V at ss_cold, where the sink collapsed. The shift now
  follows V(g2).
- With M2 at 72 um by 0.25 um, the shifter's resistor and M2's gate gave a
  pole estimated near 300 MHz and the track phase margin fell to 47 deg. M2 at
  0.13 um has a quarter of the gate area and the same VSD,sat.
- The sink's gate coupling into vbn and vcn, the sink itself (against an
  ideal current) and M1's drain junction were each removed in turn at tt,
  and none of them moved the track HD2 by more than 0.5 dB. At tt, HD2 of
  vout and of vhold differ by 0.6 dB, so the switch adds little in track.
