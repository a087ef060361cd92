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
devices share VSG2 - 0.2 V between them at the ends of the swing. That is 0.45
to 0.6 V, against 0.65 to 0.75 V that M1 (VSD,sat 0.12 to 0.17 V) and M2 (0.20
to 0.33 V) need with 0.13 V of margin each. The shifter is the level-shifted
follower of Bandwidth Extension of Voltage Follower using DTMOS transistor,
section II, with a resistor and a current source in place of the follower M3,
because a PMOS follower's VSG would leave the sink no room at 1.08 V. Ils is
copied from a replica of M2 loaded by Rrep, so the shift is about a third of
V(g2). It is 0.15 V at ss_cold and 0.26 V at ff_hot, which follows the room
above the sink. A cap_cmim of 1 pF across Rls keeps the shifter's noise and
Rls out of M2's gate, and both shifter devices carry source resistors in the
ratio of the mirror.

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
   * - shifter source (xmls, xrsls)
     - W 7.7 um, L 0.13 um, 7 fingers; rppd W 3.5 um, L 11 um, about 0.8 kohm
     - 7 x replica, Ils 84 uA (ss_cold) to 178 uA (ff_hot)
   * - shifter resistor (xrls)
     - rppd W 2 um, L 12 um, about 1.6 kohm
     - Vshift = Ils x Rls
   * - shifter bypass (xcls)
     - cap_cmim 26 um x 26 um, 1 pF, x to d1
     - shunts Rls above about 100 MHz
   * - replica (xmrep, xrsrep, xrrep)
     - W 1.1 um, L 0.13 um; rppd W 0.5 um, L 11 um and L 46 um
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
   * - reference loop (xci, xrz)
     - cap_cmim 40 um x 40 um, 2.4 pF, in series with rppd W 1 um, L 30 um, iref to vss
     - dominant pole and damping zero of the vbn loop

The loop bench opens the loop between the x and g2 ports as before. The
shifter sits between d1 and x inside cacfol_fvf, so the probe sees the
shifter's resistor and its bypass on one side and M2's gate on the other.

2 Operating point
-----------------

The operating point at the input level vcm is listed per corner in the table
below, from the window bench on schematic transistors. Supply current
includes iref. The shift is V(x) - V(d1).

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
     - 0.420
     - 0.377
     - 613
     - 11.01
     - 0.245
     - 0.202
     - 830
   * - ss_hot
     - 0.239
     - 0.452
     - 0.389
     - 631
     - 9.96
     - 0.269
     - 0.160
     - 805
   * - ss_cold
     - 0.210
     - 0.429
     - 0.441
     - 617
     - 12.73
     - 0.230
     - 0.146
     - 782
   * - ff_cold
     - 0.579
     - 0.382
     - 0.359
     - 576
     - 12.35
     - 0.223
     - 0.243
     - 844
   * - ff_hot
     - 0.620
     - 0.396
     - 0.303
     - 578
     - 9.58
     - 0.258
     - 0.256
     - 854

At tt the bias block and buffer draw 830 uA (0.996 mW) including iref, of
which the shifter takes 146 uA (127 uA in xmls, 19 uA in the replica). G at
ss_hot is 9.96 mS. The input current at ss_hot is 149 nA out of vin. Note that
vcm falls to 0.21 V at ss_cold, so the input swings down to 0.11 V there.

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
     - 0.319
     - 0.321
     - 0.345
     - 0.136
     - 0.636
     - 0.652
   * - ss_hot
     - 0.296
     - 0.354
     - 0.217
     - 0.133
     - 0.687
     - 0.702
   * - ss_cold
     - 0.346
     - 0.330
     - 0.189
     - 0.074
     - 0.729
     - 0.745
   * - ff_cold
     - 0.350
     - 0.283
     - 0.471
     - 0.125
     - 0.589
     - 0.606
   * - ff_hot
     - 0.291
     - 0.297
     - 0.516
     - 0.200
     - 0.530
     - 0.546

M1 keeps at least 0.29 V at the bottom of the swing and M2 at least 0.28 V at
the top, against VSD,sat of 0.12 to 0.17 V (M1) and 0.20 to 0.25 V (M2). The
sink is the tight part at 1.08 V. At ss_hot its cascode keeps only about
0.08 V, which drops the loop gain to 21.8 dB (34.1 dB at tt).

4 Linearity
-----------

Static linearity comes from the window bench. The DC transfer is sampled at 64
points of one period of a 0.1 V sine around vcm, and HD2 and HD3 are the
second and third DFT bins against the first. The results are given in the
table below. The project's row on static HD2 (-70 dBc at most) is judged at
ff_hot only, and it is missed there (-62.9 dBc).

.. list-table::
   :header-rows: 1

   * - Corner
     - Static HD2 (dBc)
     - Static HD3 (dBc)
     - Static gain
   * - tt
     - -63.8
     - -81.7
     - 0.989
   * - ss_hot
     - -64.4
     - -77.2
     - 0.986
   * - ss_cold
     - -65.3
     - -82.5
     - 0.988
   * - ff_cold
     - -65.4
     - -83.9
     - 0.990
   * - ff_hot
     - -62.9
     - -78.1
     - 0.989

Static HD2 is set by M1's output conductance, which changes as VSD1 swings by
0.22 V while d1 stays put. In a scratch deck at ff_hot, M2 was lengthened to
0.39 um and the sink and the shifter source were each replaced by an ideal
current. HD2 moved only as far as VSD1 at the bottom of the swing moved (-60.8
dBc at 0.27 V, -64.1 dBc at 0.30 V, -70.2 dBc at 0.41 V). A shift that grows
faster than V(g2) gives M1 that room at ff_hot and met the row (-71.0 dBc),
but it lowered the SFDR of held samples at tt to 58.7 dB, against 62.7 dB
without it, so it was not kept (section 8).

Dynamic linearity is judged on held samples by the sfdr bench, whose figures
are in the README. Two terms set the buffer's share of HD2 in track. The
static term is the one above. The dynamic term comes from node x, which swings
by some 12 mV to drive M2 with the load current and carries a second harmonic.
The harmonic voltage on Cx and on the parasitic capacitance of d1 draws
current through M1, and that current moves VSG1 by the current over G. The
harmonic falls with more VSD2 margin, so Vtop is not made smaller to favour M1.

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
     - 64.6
     - 77.2
     - 210.2
     - 34.1
   * - ss_hot
     - 74.8
     - 86.4
     - 165.6
     - 21.8
   * - ss_cold
     - 69.7
     - 81.8
     - 211.5
     - 27.9
   * - ff_cold
     - 64.0
     - 76.1
     - 246.8
     - 35.0
   * - ff_hot
     - 63.2
     - 75.8
     - 208.9
     - 33.4

The lowest track margin over the 8 mismatch seeds is 62.7 deg at ff_hot. The
bypass across Rls removed the pole of Rls with M2's gate, which had cost a few
degrees at the track unity-gain frequency. A copy of bias and buffer started
from a 1 us supply ramp settles to the operating point at every corner (supply
current 782 to 854 uA, Vtop 0.38 to 0.45 V, 1 us after the ramp).

The bwratio bench compares cacfol_fvf with cacfol_fvf_source_tied at equal
sizes, Cx, Ib and input level. At tt the gate-body buffer reaches 593.6 MHz
and the source-tied one 479.0 MHz, a ratio of 1.24 with gmb/gm = 0.245.
Driven to the same output level, the ratio is 1.23.

6 Noise
-------

The noise bench runs .noise at vhold with the track load and integrates from
1 kHz to 20 GHz, so flicker noise counts from 1 kHz. The integral already
holds the switch's kT/C, which is printed apart for comparison only. The
estimate is given per corner in the following table, with a 0.1 V signal.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNR estimate (dB)
     - Noise (uV rms)
     - kT/C (uV rms)
   * - tt
     - 58.68
     - 81.9
     - 44.4
   * - ss_hot
     - 58.72
     - 81.3
     - 46.3
   * - ss_cold
     - 60.36
     - 67.3
     - 37.3
   * - ff_cold
     - 59.12
     - 77.7
     - 41.2
   * - ff_hot
     - 57.37
     - 95.2
     - 51.1

The contributors were listed by ngspice's .noise with a points-per-summary
argument of 1, which puts each device's integrated noise in the noise2 plot.
The per-device total rows of the PSP devices there do not add up to the
total, so each device's share is taken as the root sum of squares of its own
source rows (channel thermal, induced gate, flicker), which does. The shares
at ff_hot, where the estimate is worst, are given in the table below, before
and after the changes to the shifter and the reference loop.

.. list-table::
   :header-rows: 1

   * - Source
     - Before (uV rms)
     - After (uV rms)
   * - M1 (xm1)
     - 52.2
     - 54.3
   * - M2 (xm2)
     - 38.8
     - 38.5
   * - 50 ohm source
     - 32.0
     - 32.4
   * - bias reference (xmbr)
     - 116.8
     - 28.6
   * - sink lower device (xmb)
     - 22.7
     - 21.7
   * - switch (xmsw)
     - 18.2
     - 18.3
   * - shifter source (xmls)
     - 110.5
     - 22.7
   * - shifter degeneration (xrsls)
     - 
     - 19.4
   * - shifter resistor (xrls)
     - 63.1
     - 19.8
   * - follower and its load (xmf, xmd)
     - 16.7
     - 17.9
   * - replica (xmrep)
     - 45.2
     - 12.1
   * - reference loop zero (xrz)
     - 
     - 10.2
   * - total
     - 196.2
     - 95.2

Two mechanisms dominated. The reference loop of the bias block peaked near
100 MHz, because the follower on vbn runs at 2 uA and puts a low pole on its
own node, and the sink copies the reference's noise 15 times into d1. Ci on
iref with its series Rz makes iref the dominant node and damps the loop, which
then peaks gently near 10 MHz. The shifter's current noise times Rls, and Rls
itself, sit in series with M2's gate, so they reach vout with a gain near 1
around the loop's unity gain. The bypass across Rls shorts both above about
100 MHz, and the source resistors cut the shifter's noise current at low
frequency. An RC filter on the sink gates was not used. The gain from vbn to
vout is near gm_sink/G, so the kT/C of a filter capacitor of a few pF (about
45 uV on the gate) would be as large as the noise it removes unless its corner
fell below 1 kHz.

7 Running the benches
---------------------

The benches run from the project root, one corner at a time, for example
``signoff sim signoff/cacfol.toml window --corner ff_hot``. The window bench
gives the operating point, headroom and static linearity, the noise bench the
SNR estimate, and the loop and bwratio benches the last section's figures.
All figures above are on schematic transistors with estimated wire loads.

8 Design notes
--------------

- With M1 at L = 0.13 um the static HD2 was -47 to -56 dBc at tt. L = 0.5 um
  brought gds1/G near 1 %.
- The plain follower with M2 at 36 um by 0.25 um reached only -39 dBc of
  HD2 with the switch held on at tt, although its static HD2 was -75.7 dBc. M2 had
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
- Lengthening M1 to 0.7 um and 1 um (W/L kept) moved the static HD2 at
  ff_hot only from -62.9 to -64.3 and -66.1 dBc, for two and four times the
  gate area. A larger Rls raised it to -70.2 dBc at Rls x 1.5, but it scales
  the shift at every corner and the ss_cold sink has no room for that.
- A resistor of about 50 kohm from vdd into the replica node, with Rls at
  3.4 kohm, made the shift grow from 0.16 V at ss_cold to 0.39 V at ff_hot.
  Static HD2 at ff_hot reached -71.0 dBc and every other row run held, but
  the SFDR of held samples at tt fell to 58.7 dB (HD2 -58.7 dBc). With the
  same bias and bypass and no offset it is 62.7 dB, so the offset was taken
  out. Its cause in the held samples has not been found.
- With the reference loop compensated, a follower load of 10 uA in place of
  2 uA left the noise of the follower and its load at vout at 35 uV rms. The zero
  from Rz brought it to 17 uV.
