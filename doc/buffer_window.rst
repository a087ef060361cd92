Cacfol buffer and bias
======================

1 Design
--------

The buffer is a flipped voltage follower. M1 is an sg13_lv_pmos in its own
n-well with gate and well on vin, source on vout and drain on x, so the loop
sees G = gm1 + gmb1. M2 shunts vout to vdd with its gate on g2, which
cacfol_core joins to x. A cascoded NMOS sink of 13 units of the bias reference
sets Ib, and Cx on x compensates the loop. The bias block mirrors the 50 uA
reference into vbn and vcn, and sets the input level vcm with a replica of one
finger of M1 (gate and well tied) under a kit rppd resistor, so that
vcm = vdd - Vtop - VSG1 and the output sits at vdd - Vtop at every corner.

The sizes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - M1 (xm1)
     - W 300 um, L 0.5 um, 52 fingers
     - gate-body follower, 1.5 % gds1/G for static linearity
   * - M2 (xm2)
     - W 36 um, L 0.25 um, 10 fingers
     - shunt device, smallest VSG2 spread over corners
   * - sink (xmc, xmb)
     - W 260 um, L 0.5 um, 52 fingers each
     - Ib = 13 x iref, inversion coefficient near 2
   * - Cx (xcx)
     - cap_cmim 48 um x 48 um, 3.5 pF, x to vdd
     - loop compensation
   * - wire loads
     - 20 fF on x, 30 fF on vout
     - estimates, removed once the core is drawn
   * - replica (xmr)
     - W 5.77 um, L 0.5 um, one finger of M1 at 12.5 uA
     - VSG1 at the buffer's current density
   * - Vtop resistor (xrtop)
     - rppd W 0.5 um, L 46.4 um, about 23.6 kohm
     - Vtop = 12.5 uA x R

The rppd sheet resistance moves Vtop with the process corner (0.27 V at ff,
0.32 V at ss), which is the direction that the static linearity asks for
(section 4). The replica sink is cascoded so that its current follows iref at
every corner. Because vbn and iref are separate pins, a source follower (xmf)
closes the reference loop in place of a gate-drain tie.

2 Operating point
-----------------

The operating point at the input level vcm is listed per corner in the table
below. Supply current and power include iref. The source-well junction current
of M1 is the sum of the PSP junction currents of its source.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Vtop (V)
     - VSG1 (V)
     - Ib (uA)
     - G (mS)
     - gmb/gm
     - Junction / Ib (%)
     - Supply (uA)
   * - tt
     - 0.480
     - 0.295
     - 0.424
     - 645.6
     - 8.90
     - 0.259
     - 0.0003
     - 716.0
   * - ss_hot
     - 0.318
     - 0.323
     - 0.438
     - 635.7
     - 7.91
     - 0.283
     - 0.029
     - 705.3
   * - ss_cold
     - 0.294
     - 0.307
     - 0.479
     - 618.3
     - 9.80
     - 0.240
     - 0.000
     - 687.0
   * - ff_cold
     - 0.650
     - 0.266
     - 0.404
     - 651.2
     - 10.28
     - 0.236
     - 0.000
     - 722.7
   * - ff_hot
     - 0.686
     - 0.274
     - 0.360
     - 657.5
     - 8.28
     - 0.275
     - 0.008
     - 729.0

At tt the buffer draws 645.6 uA (0.775 mW) and the bias block 70.3 uA
(0.084 mW) including iref. G at ss_hot is 7.91 mS, so 2 CL/G is 0.58 ns for
CL = 2.3 pF. The input current at ss_hot is 184 nA out of vin.

3 Headroom window
-----------------

The buffer is loaded by its next stage: the switch device in track with its
gate at 0.93 (vdd + V(vout)), the hold capacitor and a 0.1 pF cap_cmim for the
quantizer. The input is swept from a 50 ohm source over vcm - 0.1 V (bottom)
to vcm + 0.1 V (top). The voltages at both ends of the swing are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - VSG2 bottom
     - VSD1 bottom
     - VSD2 bottom
     - VSG2 top
     - VSD1 top
     - VSD2 top
     - x top
   * - ff_hot
     - 0.673
     - 0.301
     - 0.372
     - 0.744
     - 0.568
     - 0.176
     - 0.576
   * - ss_cold
     - 0.777
     - 0.372
     - 0.406
     - 0.807
     - 0.599
     - 0.208
     - 0.273
   * - tt
     - 0.736
     - 0.342
     - 0.394
     - 0.783
     - 0.586
     - 0.197
     - 0.417
   * - ss_hot
     - 0.776
     - 0.354
     - 0.422
     - 0.819
     - 0.594
     - 0.225
     - 0.261
   * - ff_cold
     - 0.686
     - 0.322
     - 0.364
     - 0.736
     - 0.569
     - 0.167
     - 0.584

All values are in volts. M1 keeps at least 0.30 V across it at the bottom of
the swing. M2 keeps 0.17 to 0.23 V at the top, where its output conductance
rises, and the sink keeps its lower device at 78 mV (ss_cold) to 205 mV
(ff_hot) and its cascode at least 0.11 V (ss_hot, top of the swing). VSG2
spans 0.67 to 0.82 V over the corners.

4 Static linearity
------------------

The DC transfer is sampled at 64 points of one period of a 0.1 V sine around
vcm, and HD2 and HD3 are the second and third DFT bins against the first. The
results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD2 (dBc)
     - HD3 (dBc)
     - Gain
   * - ff_hot
     - -74.6
     - -67.9
     - 0.983
   * - ff_hot at 1.08 V
     - -84.2
     - -66.4
     - 0.982
   * - ss_cold
     - -78.3
     - -73.5
     - 0.986
   * - tt
     - -75.7
     - -71.8
     - 0.985
   * - ss_hot
     - -72.8
     - -68.3
     - 0.985
   * - ff_cold
     - -73.0
     - -70.9
     - 0.984

HD2 meets -70 dBc at every corner, but only because the rise of gds1 at the
bottom of the swing and the rise of gds2 at the top cancel near the chosen
Vtop. The margin is narrow, as the next table shows for Vtop moved by 15 mV
(the input level shifted by the opposite amount).

.. list-table::
   :header-rows: 1

   * - Corner
     - HD2, Vtop + 15 mV (dBc)
     - HD2, Vtop - 15 mV (dBc)
   * - ff_hot
     - -65.0
     - -73.3
   * - tt
     - -68.1
     - -80.3
   * - ss_hot
     - -79.2
     - -63.5
   * - ss_cold
     - -70.2
     - -80.0
   * - ff_cold
     - -66.4
     - -82.8

With mismatch (8 seeds at tt, loop bench) Vtop spreads with a sigma of 19 mV,
so the static HD2 of a single part can fall to about -65 dBc. The spread was
not broken down by device. HD3 is -66 to -74 dBc and is not cancelled.

5 Loop and bandwidth ratio
--------------------------

The loop bench opens the loop between x and g2 with Tian's probe and loads the
buffer in track and in hold. Its phase margins are given in the following
table, with the unity-gain frequency of the track loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM track (deg)
     - PM hold (deg)
     - Unity gain, track (MHz)
     - Loop gain (dB)
   * - tt
     - 68.1
     - 76.1
     - 107.6
     - 36.6
   * - ss_hot
     - 70.2
     - 78.2
     - 88.1
     - 29.8
   * - ss_cold
     - 73.3
     - 81.8
     - 113.6
     - 30.4
   * - ff_cold
     - 66.0
     - 73.8
     - 135.4
     - 40.1
   * - ff_hot
     - 68.0
     - 75.2
     - 99.8
     - 37.7

With 8 mismatch seeds at tt the track margin spans 66.8 to 68.9 deg. The
worst corner is ff_cold, where gm2/G is largest, so Cx is sized there. A copy
of bias and buffer started from a 1 us supply ramp (reference current ramped
with the supply) settles to the operating point at every corner (supply current
687 to 729 uA, Vtop 0.27 to 0.32 V, 1 us after the ramp).

The bwratio bench compares cacfol_fvf with cacfol_fvf_source_tied at equal
sizes, Cx, Ib and input level, each driven from 50 ohm into the switch, hold
capacitor and quantizer load. At tt the gate-body buffer reaches 549.6 MHz
and the source-tied one 361.3 MHz, a ratio of 1.52 with gmb/gm = 0.259. At
the same input level the source-tied build has a larger VSG1, so its output is
91 mV higher and M2 keeps only 0.20 V across it. Driven to the same output
level in place of the same input level, the source-tied build reaches
432.7 MHz and the ratio is 1.27, close to 1 + gmb/gm. The bench prints both,
and the specification's row takes the first.

6 Running the benches
---------------------

The loop and bwratio benches run from the project root with
``signoff sim signoff/cacfol.toml loop --corner tt`` (and bwratio). The window
bench runs outside CI. It was run from a copy of the project with a
configuration ``signoff/window.toml`` of three entries::

    include = "signoff/cacfol.toml"

    [[bench]]
    name = "window"
    deck = "benches/window.sp"

and ``signoff sim signoff/window.toml window --corner ff_hot`` for each corner,
with ``--at vdd=1.08`` for the ff_hot row at low supply. All figures above are
on schematic transistors with estimated wire loads.

7 Design notes
--------------

- With M1 at L = 0.13 um the static HD2 was -47 to -56 dBc at tt and worse
  than -50 dBc at ff_hot. Short-channel gds1 was 5 % of G and varied by a
  factor of 1.5 over the swing. L = 0.5 um brought gds1/G near 1.5 %.
- With M2 at L = 0.13 um VSG2 spread by 0.28 V from ff_hot to ss_cold, more
  than the window allows. At L = 0.25 um the spread at equal overdrive is
  about 0.12 V.
- M1 at 600 um by 1 um gave the best static HD2 but put several pF of gate
  capacitance on vout, and the track phase margin fell to 42 deg with 2 pF of
  Cx. M1 was cut to 300 um by 0.5 um and Cx raised to 3.5 pF.
- The replica sink without a cascode ran at vcm (0.3 to 0.7 V) against 0.1 to
  0.25 V in the reference, and its current moved by 10 % over the corners,
  which cancelled the corner tracking of the rppd. A cascode on vcn fixed it.
- The sink at an inversion coefficient near 5 left its cascode in triode at
  ss_hot at the top of the swing, and HD2 there was -39 dBc. Doubling its width
  and widening M2 from 30 to 36 um moved x up by about 35 mV at ss_hot.
- The level-shifted flipped voltage follower of Bandwidth Extension of Voltage
  Follower using DTMOS transistor, section II, was not needed, because the
  window closes at every corner with the nominal Vtop. Its margin is about
  10 mV of Vtop (section 4).
