Cacfol datasheet
================

Single-ended 80 MS/s track-and-hold, IHP SG13G2

1 Function
----------

Cacfol samples a 0.2 Vpp input near 37 MHz at 80 MS/s and holds each sample
on 2 pF for the quantizer that follows it. A gate-body driven flipped voltage
follower buffers the 50 ohm input. Its input device M1 is an sg13_lv_pmos in
its own n-well, with gate and well both on vin, so the loop sees gm + gmb. The
buffer drives a bootstrapped NMOS switch onto the cap_cmim hold capacitor. A
cascode mirror biases the buffer from a reference current and gives the input
level vcm at which the driver must hold the input. An inverter-based clock
generator turns the clock into non-overlapping track and hold phases. The
block has no logic and no trim.

Every figure below names the run that made it and whether it comes from the
extracted layout, the schematic or the model. "Extracted layout" means a run
of the whole track-and-hold simulated from the finger-merged extraction of the
drawn top cell, which holds the drawn core (bias, buffer, switch and hold
capacitor), bootstrap and clock generator. The figures hold for that
finger-merged form. An extraction simulated with each finger as its own
device is a different model of the same layout, because the kit's model
scales a multi-finger device's outer fringe capacitance by 1/ng, and it fails
the settling row at ss_hot. "Extracted core" marks figures of
earlier runs, in which the bootstrap and clock generator were still
schematics. "Schematic" means a block testbench of the bias, buffer and switch
schematics loaded with the extracted capacitance of the core's nets and with
the bootstrap's measured load on vout. The five corners are given in the
following table.

=======  =======  ======  ===========  ======================
Corner   Process  Supply  Temperature  Resistors, capacitors
=======  =======  ======  ===========  ======================
tt       tt       1.20 V  27 C         typical
ss_hot   ss       1.08 V  85 C         wcs
ss_cold  ss       1.08 V  -40 C        wcs
ff_cold  ff       1.32 V  -40 C        bcs
ff_hot   ff       1.32 V  85 C         bcs
=======  =======  ======  ===========  ======================

2 Pins
------

The pins of the top cell cacfol are listed in the following table.

=====  =========  ===========================================================
Pin    Direction  Function
=====  =========  ===========================================================
vdd    supply     1.08 to 1.32 V
vss    supply     ground and substrate
vin    input      signal, from a 50 ohm source at the level vcm
vhold  output     held sample, read before the next track phase begins
clk    input      80 MHz clock, high for track, sampling on the falling edge
iref   input      50 uA reference current, drawn from vdd
vcm    output     input level for the driver, from the bias replica, to be
                  taken through a low-pass filter of 1 ms or more
=====  =========  ===========================================================

3 Operating conditions
----------------------

The conditions under which every figure holds are given in the following
table.

==================  ==============================================
Condition           Value
==================  ==============================================
Supply              1.08 to 1.32 V
Temperature         -40 to 85 C
Clock               80 MHz, 50 % duty, 50 ps edges, from 50 ohm
Reference current   50 uA
Source              50 ohm
Input range         vcm - 0.1 V to vcm + 0.1 V (0.2 Vpp)
Input level         vcm through a low-pass filter of 1 ms or more
Load on vhold       cap_cmim of 8.2 by 8.2 um (the quantizer input)
Start               supply and reference ramped in 50 ns with the clock running
==================  ==============================================

Every testbench starts so. A clock started on a circuit already powered
was run outside CI, at ff_hot for 300 ns from the operating point (the sfdr
deck of the CI run on commit 91d8379, extracted layout of the top cell). The charge pump's devices xmba and xmbb
then saw 1.548 V, within the 1.65 V of the boot_vgs row, against 1.432 V
with the ramp (design review, finding 28).

The input level vcm follows process and temperature, and a driver must
follow it. The driver must take its level from vcm through a low-pass filter
of 1 ms or more (for example 1 Mohm and 1 nF), because vcm carries the bias
block's noise and a ripple of the signal and the clock. With a level that
follows vcm through 1 us the SNR estimate fails its limit at the hot corners.
The held output level follows vcm, so the quantizer sees the input
shifted up by vhold - vin. Both are given at the five corners in the
following table, from the offset testbench with the input held at vcm
(``make iin-corners``, one run a corner, extracted layout of commit 898feac,
before the clock generator's late-phase inverters were doubled).

=======  =======  ==========  =================
Corner   vcm (V)  vhold (V)   vhold - vin (mV)
=======  =======  ==========  =================
tt       0.4086   0.7629      354.4
ss_hot   0.2525   0.6241      371.6
ss_cold  0.2454   0.6658      420.5
ff_cold  0.5787   0.9081      329.4
ff_hot   0.6184   0.8927      274.4
=======  =======  ==========  =================

Under mismatch, at tt over 30 fixed seeds (``make offset-seeds``, same
layout), vhold - vin has a mean of 354.38 mV and a sigma of 1.21 mV (351.89 to
356.57 mV), and the held level a mean of 0.7612 V and a sigma of 16.3 mV,
because vcm itself moves with the replica's mismatch.

The held SFDR depends on how closely the driver holds vcm. The following
table gives it for the driver's level moved from vcm, at ss_hot and at ff,
85 C and 1.08 V, the two cases with least margin (``make review-runs`` on
commit da4d9c9, extracted core, one run a level). It stays at least 60 dB from
about -15 to +35 mV about vcm at both.

==============  ===============  ==========================
Level (mV)      ss_hot (dB)      ff, 85 C, 1.08 V (dB)
==============  ===============  ==========================
-60             58.52            50.17
-40             62.09            55.03
-20             63.64            59.39
0               62.78            62.07
+20             61.33            62.16
+40             59.95            60.28
+60             58.70            57.87
==============  ===============  ==========================

The 0 mV figures are those of the CI run on a065b47 and of the crossing
record, with the same core and testbenches.

4 Performance
-------------

The following table gives every row of the specification and the project's
own rows at every corner, with the margin of the worst value to its limit,
from the CI run of ``.ci/run`` on a clean clone of commit d86a2b0 (``make
datasheet-tables`` writes it from that run's values). Every single-ended
value of that run equals the run's on commit 4efafe5. Whole-circuit rows
simulate the extraction of the drawn top cell. A figure with a count in
parentheses is the worst of that many fixed mismatch seeds. Rows marked "at
vdd=1.08" ran at ff_hot with the supply at 1.08 V, a crossing of the
specification's ranges. The rule rows count violations of the drawn top
cell in one run of the rule script, which signoff repeats in every corner's
column. Stretch rows gate nothing.

.. include:: datasheet_rows.rst

Two rows are missed. The static HD2 of the buffer alone, over the input
range, is -62.45 dBc at ff_hot and -56.89 dBc at ff_hot with 1.08 V against
at most -70 dBc, because M1 has too little drain-source voltage at the bottom
of the swing. The held SFDR, which is the figure that matters to the
quantizer, meets 60 dB at every corner and at that crossing. The stretch rows
for SFDR (66 dB) and bandwidth extension (1.4) are missed.

The settling rows are for steps that arrive 3.25 ns into hold. A step that
arrives as clk rises has less time to settle, and at ss_hot it meets the
0.1 % limit with almost no margin.

Hold-mode feedthrough is vhold's movement from 1 ns after the switch opens
to the read, over vout's movement in the same time, taken from the 0.2 V
steps of the settle testbench. It is the row hold_feedthrough above, at
most 1 %. Most of it is the switch's own source-drain coupling of 10.1 fF on
the 2.2 pF of the held node.

The drawn blocks, each with its own extraction, give the following rows of
their own configurations (same CI run). The core's track bandwidth is taken
with a bench source on the switch gate and 305 fF on vout for the
bootstrap's load.

.. include:: datasheet_core_rows.rst

.. include:: datasheet_bootstrap_rows.rst

.. include:: datasheet_clockgen_rows.rst

.. include:: datasheet_top_rows.rst

5 Input current
---------------

The input current rises when hot, because M1's p+ source forward-biases
into its n-well, which is the input. Part of that junction current leaves
through the parasitic vertical pnp (M1's source as emitter, its well as base,
the substrate as collector) into the substrate, and only the rest flows in
vin. The following table gives both at the bottom, middle and top of the
input range at every corner. A negative input current flows out of vin into
the source. Iin is the current in vin and Isub the substrate current. The
figures come from the iin testbench (schematic, with the
extracted loads) at its operating points, one run a corner (``make
iin-corners`` on commit 898feac, which gave the figures of the earlier run on
commit 68bbce7 to the digits shown).

=======  ==========  ==========  ==========  ==========  ==========  ==========
Corner   Iin, -0.1   Iin, 0      Iin, +0.1   Isub, -0.1  Isub, 0     Isub, +0.1
=======  ==========  ==========  ==========  ==========  ==========  ==========
tt       -0.852      -0.805      -0.766      0.659       0.642       0.629
ss_hot   -67.6       -64.5       -62.8       84.7        82.4        80.8
ss_cold  -0.0649     -0.0605     -0.0560     1.1e-8      1.1e-8      1.1e-8
ff_cold  -0.378      -0.312      -0.272      1.9e-9      1.8e-9      1.8e-9
ff_hot   -14.2       -13.2       -12.5       27.9        27.3        26.8
=======  ==========  ==========  ==========  ==========  ==========  ==========

Currents are in nA, and -0.1, 0 and +0.1 are the input in volts about vcm.
At ss_hot the driver must sink up to 68 nA, and 85 nA flows into the
substrate. Through the 50 ohm source the input current moves vin by 3.4 uV,
which is negligible.

6 Offset
--------

The offset is the held output with the input at vcm, minus the bias
replica's prediction of the buffer output (node vtop of the bias block),
read 0.5 ns before the last track phase of the run. It is taken before trim,
because the block has none. Over 30 fixed mismatch seeds at tt (``make
offset-seeds``, extracted layout of commit 898feac) it is given in the
following table, with vhold - vin from the same runs.

==============  ===========  =============
Figure          Offset       vhold - vin
==============  ===========  =============
Mean            -25.49 mV    354.38 mV
Sigma (n-1)     1.74 mV      1.21 mV
Least           -29.95 mV    351.89 mV
Greatest        -21.23 mV    356.57 mV
==============  ===========  =============

Most of the mean is the switch's pedestal. Without mismatch, the offset is
-25.23 mV at tt, -15.19 mV at ss_hot, -15.95 mV at ss_cold, -36.55 mV at
ff_cold and -38.14 mV at ff_hot (``make iin-corners``, same layout). The
earlier figures with the bootstrap as a schematic were -24.43 mV of mean and
1.82 mV of sigma.

7 Power and area
----------------

Total supply power with the clock running is 1.159 to 1.211 mW at tt over
8 fixed mismatch seeds, against at most 1.3 mW (same CI run, extracted
layout), and 1.188 mW without mismatch in the drawn top level's own row. It
includes the bootstrap, the clock generator and the 50 uA reference.

The drawn top cell is 294.9 by 144.8 um, and signoff gives its area as
42,696 um2 (same CI run). It holds the core (21,865 um2), the bootstrap
(10,962 um2) and the clock generator (1,189 um2). Every drawn cell is DRC
clean in the PDK's deck and matches its schematic in LVS.

.. figure:: layout_top.png

   The drawn top level (``make layout-plot``, layout of commit 4efafe5): the
   core on the left, the bootstrap above the clock generator on the right.

8 Model
-------

The Python model (``model/``) predicts a held sample as
y[n] = Av x + P(x) + e[n] with x = x(tn - tau(x(tn))). Its parameters are
fitted at each corner to the extracted layout by the model bench, and the
same bench runs the transistor sfdr testbench for comparison. The following
table gives its figures from the same CI run, as the bench printed them. The SFDR comparison uses the
noise-free 128-sample record of the transistor testbench, and the long record
is 4096 samples with the noise term, which only the model can afford.

===================  ======  ======  =======  =======  ======  ======
Figure               tt      ss_hot  ss_cold  ff_cold  ff_hot  Unit
===================  ======  ======  =======  =======  ======  ======
Model SFDR           65.56   62.02   61.98    65.92    68.45   dB
Transistor SFDR      65.71   61.73   64.16    66.23    69.78   dB
Difference           0.15    0.29    2.18     0.30     1.33    dB
Long-record SNDR     58.26   57.06   58.30    58.82    57.53   dB
Long-record SFDR     65.98   62.29   62.22    66.35    69.14   dB
Gain                 0.9826  0.9825  0.9813   0.9826   0.9834
Pedestal             -22.7   -16.4   -16.5    -30.2    -30.2   mV
Delay at vcm         -185    -326    -338     -108     -100    ps
Delay spread         7.1     10.4    11.0     6.9      5.0     ps
Settling constant    708     943     721      560      752     ps
Noise (estimate)     75.7    77.6    64.6     71.6     87.5    uV rms
kT/C                 43.8    45.7    36.9     40.6     50.4    uV rms
Sampled capacitance  2.16    2.37    2.37     1.95     1.95    pF
===================  ======  ======  =======  =======  ======  ======

The delay is measured from the falling edge of phi_t, so a negative delay
means the switch opens before that edge. The delay spread is the largest
difference between the delays at -80, 0 and +80 mV. The long-record SNDR is
set mostly by the noise estimate, which holds kT/C. The model is described in the
document on the model of errors and noise, with its figures under the
hold-capacitor fault.

.. figure:: model_spectrum_ss_hot.png

   The model's 4096-sample spectrum at ss_hot, with noise (``make
   model-spectrum CORNER=ss_hot`` on commit 4efafe5, model fitted to the
   extracted layout): SFDR 62.29 dB, SNDR 57.06 dB.

9 Curves
---------

.. figure:: spectrum_ss_hot.png

   Held spectrum at ss_hot, the corner with the lowest SFDR: 128 samples of
   a 0.2 Vpp, 36.875 MHz input at 80 MS/s (``make spectrum-worst`` on commit
   4efafe5, extracted layout). SFDR 61.49 dB, SNDR 60.89 dB, HD2 limits it
   (HD3 -70.18 dBc).

.. figure:: sfdr_corner.png

   Held SFDR at 36.875 MHz against corner, with the limit of 60 dB (``make
   datasheet-tables`` from the CI run on a clean clone of commit 4efafe5,
   extracted layout).

.. figure:: sfdr_frequency.png

   Held SFDR and SNDR against input frequency at tt, on bins 5 to 59 of a
   128-sample record (``make sfdr-frequency`` on commit 4efafe5, extracted
   layout). SFDR falls from 76.73 dB at 3.1 MHz to 65.62 dB at 36.9 MHz.

.. figure:: trackbw.png

   Track-mode gain from the source to vhold at tt, relative to 10 MHz
   (``make trackbw-plot`` on commit 4efafe5, extracted layout). The -3 dB
   frequency is 545.3 MHz, with 0.8 dB of peaking near 200 MHz.

10 Pseudo-differential version
------------------------------

cacfol_pd is two slices of the track-and-hold on one bias block and one phase
generator, with bottom-plate sampling, for a quantizer that reads
vholdp - vholdn. Its design is described in the document on the
pseudo-differential version. It is built on schematic blocks, and every
figure in this section comes from the schematic.

10.1 Pins
~~~~~~~~~

The pins of cacfol_pd are listed in the following table.

======  =========  ===========================================================
Pin     Direction  Function
======  =========  ===========================================================
vdd     supply     1.08 to 1.32 V
vss     supply     ground and substrate
vinp    input      positive input, from a 50 ohm source at the level vcm
vinn    input      negative input, from a 50 ohm source at the level vcm
vholdp  output     positive held sample, read before the next track phase
vholdn  output     negative held sample, read before the next track phase
clk     input      80 MHz clock, high for track
iref    input      50 uA reference current, drawn from vdd
vcm     output     input level for both drivers, from the bias replica
======  =========  ===========================================================

10.2 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~

The conditions are those of section 3, with each input swinging 0.2 Vpp
about vcm in antiphase (0.4 Vpp differential) and the quantizer's
cap_cmim of 8.2 by 8.2 um on each held output. The sampling instant is the
fall of the bottom switches' phase, a delay after the clock's fall, and the
held samples are read 0.5 ns before the slices' track phase begins.

Start the clock together with the supply. A clock started on a circuit
already powered took each bootstrap's charge pump (xmba and xmbb) to
1.714 V at ff_hot, above the 1.65 V of the pd_boot_vgs row, and to 1.495 V
at tt (the pd_sfdr deck of the CI run on commit 91d8379, started from the
operating point, 300 ns, outside CI, schematic). No row covers that start
yet, and it stands in ``signoff/pending`` (design review, finding 28).

10.3 Performance
~~~~~~~~~~~~~~~~

The following table gives every row of the version at every corner, with the
margin of the worst value to its limit, from the same CI run. The mismatch
row ran 4 fixed seeds at ss_hot, where pd_sfdr is lowest. The stretch rows
hold the design targets and gate nothing.

.. include:: datasheet_pd_rows.rst

The design target of 70 dB of held SFDR is met at every corner without
mismatch (70.31 dB at ss_hot) and missed on two of the four seeds (69.53 and
68.95 dB), where one slice's third harmonic rises to -67.4 and -68.6 dBc.
The differential second harmonic is -106 dBc at ss_hot without mismatch.

10.4 Held common mode and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held common mode, the mean of (vholdp + vholdn)/2 over the record, and
the supply power with the clock running are given at the five corners in the
following table, from the pd_sfdr testbench of the same CI run.

=======  ====================  ==========  ===================
Corner   Held common mode (V)  Power (mW)  vout movement (mV)
=======  ====================  ==========  ===================
tt       0.7535                2.346       38.1
ss_hot   0.6215                1.983       28.7
ss_cold  0.6616                1.848       30.7
ff_cold  0.8905                2.726       48.6
ff_hot   0.8790                2.777       43.1
=======  ====================  ==========  ===================

The power row holds 2.6 mW at tt, and the fast corners draw more. The last
column is each slice's vout movement from the bottom switch's opening to the
input switch's, the worst over the record (design review P1).

10.5 Spectrum
~~~~~~~~~~~~~

.. figure:: pd_spectrum_ss_hot.png

   Held spectra at ss_hot, each relative to its fundamental: the
   single-ended circuit (extracted layout, 0.2 Vpp) and the
   pseudo-differential version (schematic, 0.4 Vpp differential), both from
   the CI run on a clean clone of commit d86a2b0 (``make datasheet-tables``).
   SFDR 61.48 dB against 70.31 dB, and HD2 -61.48 dBc against -106.26 dBc.
