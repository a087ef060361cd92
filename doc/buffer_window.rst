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
copied from a replica of M2 loaded by Rrep, so the shift follows V(g2). It is
0.19 V at ss_cold and 0.33 V at ff_hot, which follows the room above the
sink. A cap_cmim of 3.7 pF across Rls keeps the shifter's noise and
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
     - W 72 um, L 0.13 um, 12 fingers
     - shunt device, VSD,sat 0.16 to 0.21 V, low overdrive for the track-start step
   * - shifter source (xmls, xrsls)
     - W 7.7 um, L 0.13 um, 7 fingers; 7 rppd units W 1 um, L 22 um in parallel, about 0.8 kohm
     - 3.5 x replica, Ils 81 uA (ss_cold) to 172 uA (ff_hot)
   * - shifter resistor (xrls)
     - rppd W 2 um, L 16 um, about 2.1 kohm
     - Vshift = Ils x Rls
   * - shifter bypass (xcls)
     - cap_cmim 50 um x 50 um, 3.7 pF, x to d1
     - shunts Rls above about 20 MHz
   * - replica (xmrep, xrsrep, xrrep)
     - W 2.2 um, L 0.13 um, 2 fingers; 2 rppd units W 1 um, L 22 um in parallel, and rppd W 1 um, L 46 um
     - M2's VSG at 25 to 53 uA, Ils proportional to V(g2)
   * - xcrep
     - cap_cmim 26 um x 26 um, 1 pF, rep to vdd
     - filters the replica and Rrep noise
   * - sink (xmc, xmb)
     - W 300 um, L 0.5 um, 60 fingers each
     - Ib + Ils = 15 x iref
   * - Cx (xcx)
     - cap_cmim 50 um x 50 um, 3.7 pF, d1 to vdd
     - loop compensation, damped for noise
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
     - 0.419
     - 0.378
     - 618
     - 11.05
     - 0.246
     - 0.259
     - 849
   * - ss_hot
     - 0.239
     - 0.451
     - 0.390
     - 642
     - 10.06
     - 0.269
     - 0.206
     - 826
   * - ss_cold
     - 0.210
     - 0.428
     - 0.442
     - 624
     - 12.81
     - 0.231
     - 0.186
     - 798
   * - ff_cold
     - 0.579
     - 0.382
     - 0.360
     - 580
     - 12.42
     - 0.223
     - 0.313
     - 869
   * - ff_hot
     - 0.620
     - 0.396
     - 0.304
     - 583
     - 9.64
     - 0.258
     - 0.330
     - 880

At tt the bias block and buffer draw 849 uA (1.019 mW) including iref, of
which the shifter takes 161 uA (123 uA in xmls, 38 uA in the replica). G at
ss_hot is 10.06 mS. The input current at ss_hot is 153 nA out of vin. Note that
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
     - 0.303
     - 0.320
     - 0.364
     - 0.136
     - 0.562
     - 0.576
   * - ss_hot
     - 0.262
     - 0.352
     - 0.254
     - 0.139
     - 0.606
     - 0.620
   * - ss_cold
     - 0.319
     - 0.329
     - 0.219
     - 0.075
     - 0.661
     - 0.675
   * - ff_cold
     - 0.356
     - 0.283
     - 0.468
     - 0.125
     - 0.524
     - 0.538
   * - ff_hot
     - 0.289
     - 0.296
     - 0.521
     - 0.200
     - 0.454
     - 0.468

M1 keeps at least 0.26 V at the bottom of the swing and M2 at least 0.28 V at
the top, against VSD,sat of 0.12 to 0.17 V (M1) and 0.16 to 0.21 V (M2). The
sink is the tight part at 1.08 V. At ss_hot its cascode keeps about 0.12 V
at the top of the swing, and the loop gain is 29.6 dB there (36.4 dB at tt).
The shift is kept this small at the ss corners on purpose, because a lower d1
costs held-sample SFDR there (section 4) more than static HD2 gains.

4 Linearity
-----------

Static linearity comes from the window bench. The DC transfer is sampled at 64
points of one period of a 0.1 V sine around vcm, and HD2 and HD3 are the
second and third DFT bins against the first. The results are given in the
table below. The project's row on static HD2 (-70 dBc at most) is judged at
ff_hot only, and it is missed there (-62.4 dBc).

.. list-table::
   :header-rows: 1

   * - Corner
     - Static HD2 (dBc)
     - Static HD3 (dBc)
     - Static gain
   * - tt
     - -62.6
     - -81.1
     - 0.989
   * - ss_hot
     - -59.7
     - -75.6
     - 0.986
   * - ss_cold
     - -63.1
     - -82.1
     - 0.988
   * - ff_cold
     - -65.3
     - -84.9
     - 0.990
   * - ff_hot
     - -62.4
     - -78.5
     - 0.989

Static HD2 is set by M1's output conductance, which changes as VSD1 swings by
0.22 V while d1 stays put. In a scratch deck at ff_hot, M2 was lengthened to
0.39 um and the sink and the shifter source were each replaced by an ideal
current. HD2 moved only as far as VSD1 at the bottom of the swing moved (-60.8
dBc at 0.27 V, -64.1 dBc at 0.30 V, -70.2 dBc at 0.41 V). A shift that grows
faster than V(g2) gives M1 that room at ff_hot and met the row (-71.0 dBc),
but it lowered the SFDR of held samples at tt to 58.7 dB, against 62.7 dB
without it, so it was not kept (section 8).

Dynamic linearity is judged on held samples by the sfdr bench. Three terms
set the buffer's share of HD2. The static term is the one above. The x-node
term comes from M2's output conductance, which rises by half over the swing
at ss_hot, so node x carries a second harmonic (-48 dBc of the input at
low frequency) that Cx and the capacitance of d1 turn into M1 current. The
third term is the recovery at each track start. Near Nyquist the hold
capacitor pulls vout by up to 0.2 V, M2 must supply the recharge current,
and with M2 at 36 um x dips by about 0.1 V and takes d1 with it, so the sink
cascode falls to about 0.05 V at ss_hot.

The terms were separated in scratch decks at ss_hot, with the switch held on
for the track figures and the sfdr deck for held samples. With M2 at 36 um,
track HD2 of vout was -62.8 dBc, the static term (-64.3 dBc) in phase with
the signal and the x-node term (about -65.5 dBc) in quadrature. With M2
replaced by a linear source the quadrature term vanished, and halving Cx
moved the track figure by only 0.6 dB. Held samples did not follow the track
figure. Rls at 16 um lowered d1 by 0.05 V, took static HD2 to -75.4 dBc and
track HD2 to -64.1 dBc, and yet held SFDR fell from 57.3 to 55.9 dB. An
ideal source gave 66.2 dB behind 5 ohm and 63.1 dB behind 50 ohm, so the
buffer took some 6 to 9 dB of the held figure, mostly through the track-start
term. M2 at 72 um needs less gate drive for the recharge current, and with d1
kept near its old level it raised held SFDR at ss_hot to 62.5 dB, although
static HD2 at ss_hot is now worse (-59.7 dBc). The held results are given in
the following table (``signoff sim signoff/cacfol.toml sfdr --corner C`` for each
corner, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - M2 36 um (dB)
     - M2 72 um (dB)
     - HD2, M2 72 um (dBc)
   * - tt
     - 62.6
     - 65.4
     - -65.4
   * - ss_hot
     - 57.3
     - 62.5
     - -62.5
   * - ss_cold
     - 57.5
     - 61.1
     - -61.1
   * - ff_cold
     - 63.9
     - 65.8
     - -65.8
   * - ff_hot
     - 64.4
     - 68.1
     - -68.1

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
     - 60.8
     - 74.3
     - 234.9
     - 36.4
   * - ss_hot
     - 64.6
     - 77.9
     - 197.4
     - 29.6
   * - ss_cold
     - 63.9
     - 77.2
     - 242.7
     - 31.8
   * - ff_cold
     - 60.2
     - 73.3
     - 275.1
     - 36.9
   * - ff_hot
     - 60.3
     - 73.5
     - 228.8
     - 34.3

Over 8 mismatch seeds at tt the track margin spans 60.1 to 61.2 deg. M2 at
72 um has a larger gm2, which Cx at 2.9 pF offsets. The
bypass across Rls removed the pole of Rls with M2's gate, which had cost a few
degrees at the track unity-gain frequency. A copy of bias and buffer started
from a 1 us supply ramp settles to the operating point at every corner (supply
current 798 to 880 uA, Vtop 0.38 to 0.45 V, 1 us after the ramp).

The bwratio bench compares cacfol_fvf with cacfol_fvf_source_tied at equal
sizes, Cx, Ib and input level. At tt the gate-body buffer reaches 597.6 MHz
and the source-tied one 489.5 MHz, a ratio of 1.22 with gmb/gm = 0.246.
Driven to the same output level, the ratio is 1.22.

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
     - 58.55
     - 83.0
     - 44.4
   * - ss_hot
     - 58.47
     - 83.6
     - 46.3
   * - ss_cold
     - 60.14
     - 69.0
     - 37.3
   * - ff_cold
     - 59.01
     - 78.7
     - 41.2
   * - ff_hot
     - 57.36
     - 95.2
     - 51.1

The contributors were listed by ngspice's .noise with a points-per-summary
argument of 1, which puts each device's integrated noise in the noise2 plot.
The per-device total rows of the PSP devices there do not add up to the
total, so each device's share is taken as the root sum of squares of its own
source rows (channel thermal, induced gate, flicker), which does. The shares
at ff_hot, where the estimate is worst, are given in the table below for M2
at 36 um, before and after the changes to the shifter and the reference
loop. M2 at 72 um raised the total at ff_hot to 101.1 uV through its larger
gm2. The bypass at 1.9 pF and Cx at 2.9 pF brought it back to 95.2 uV.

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
Each table names its bench, and every figure in it is from that bench at the
corner of its row, run with ``signoff sim`` on the schematic. Scratch-deck
figures are marked as such in the text.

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
  out. The offset lowered d1 at tt, and a lower d1 also cost held SFDR at
  ss_hot with M2 at 36 um (next note), so the sink's room during the
  track-start dip is the likely cause. That variant was not rerun.
- With M2 at 36 um, Rls at 16 um took static HD2 at ss_hot to -75.4 dBc
  but held SFDR there to 55.9 dB (57.3 dB before), because d1 sat 0.05 V
  lower when x dipped at track start.
- M2 at 56 um by 0.2 um lowered VSG2 by 18 mV, and with it VSD1, so static
  HD2 at ss_hot fell to -61.9 dBc, while x kept its harmonic. M2 stays at
  0.13 um.
- M2 at 72 um with the replica, xmls and their resistors all doubled doubled
  Ils, which left 525 uA of Ib at ss_hot and gave 59.0 dB of held SFDR. xmls
  now stays at 7.7 um and Rls sets the shift.
- M2 at 72 um with Rls at 18 um gave 61.4 dB at ss_hot but 59.9 dB at
  ss_cold. Rls at 16 um leaves d1 0.02 V higher at ss_cold (61.1 dB).
- The resistor into the replica node was tried again with M2 at 72 um (26
  to 80 kohm, Rls up to 3.7 kohm, window bench only). It cut the shift at
  ss_cold but raised it at ff_hot by only 0.01 to 0.02 V, so static HD2 at
  ff_hot stayed near -66 dBc.
- With the reference loop compensated, a follower load of 10 uA in place of
  2 uA left the noise of the follower and its load at vout at 35 uV rms. The zero
  from Rz brought it to 17 uV.
