Cacfol measurement code
=======================

1 Held-sample measurements
--------------------------

The package ``measure`` turns the waveforms that the sfdr, trackbw and settle
testbenches write with ``wrdata`` into figures. Every entry point is run from
the project root as ``python3 -m measure.NAME`` after its bench, reads a
relative file name from the run folder named by ``SIGNOFF_DIR`` and prints each
figure on stdout as a line ``name = number``. A held sample is the value of
vhold, interpolated linearly, 0.5 ns before a rising edge of phi_t. The edge is
taken where phi_t crosses half the supply given in ``SIGNOFF_VDD``, or the level
given with ``--threshold``. A missing, garbled, NaN or too short record, time
columns that disagree, or a figure that cannot be decided stops the entry point
with a one-line error on stderr and a non-zero exit, and no figure is printed.

The entry points and their inputs are listed in the following table.

============  ==================  ==============================================  ==================================
Entry point   File columns        Arguments (defaults)                            Figures
============  ==================  ==============================================  ==================================
sfdr          time vhold time     ``--samples 128 --cycles 59 --amplitude 0.1``   sfdr_db, sndr_db, hd2_dbc,
              phi_t               ``--before 0.5e-9 [--threshold V]``             hd3_dbc, gain
                                  ``[--plot PNG] FILE``
trackbw       time vsrc time      ``--tones F1,F2,... --window T``                bw_mhz
              vhold               ``[--plot PNG] FILE``
settle        time vhold time     ``--steps T1,T2,... --before 0.5e-9``           error_pct,
              phi_t, and time     ``--after 1e-9 [--threshold V]``                feedthrough_pct
              vout time phi_t     ``[--vout FILE] FILE``
noise         ngspice ASCII raw   ``--group NAME=PREFIX[,PREFIX] ...``            vn_NAME_uv, vn_other_uv,
              of noise1           ``[--tolerance 0.01] FILE``                     vn_sum_uv
============  ==================  ==============================================  ==================================

The noise entry point reads the output noise densities of every device that
the noise testbench writes, integrates each over frequency with power-law
segments, as ngspice does for its own total, and adds the devices into groups
by the prefix of their instance path. It stops when a device falls in two
groups or when the groups and the rest miss onoise_spectrum's integral by
more than the tolerance. ngspice's own per-device totals of the PDK's OSDI
devices are not used, because they read wrong (design failures, note 3.8).

The figures are defined as follows.

===============  ====  ==========================================================================
Figure           Unit  Definition
===============  ====  ==========================================================================
sfdr_db          dB    Fundamental over the largest other bin, DC excluded. The spectrum is an
                       FFT of the last ``--samples`` held samples with a rectangular window, and
                       the fundamental sits in bin ``--cycles``.
sndr_db          dB    Fundamental over the sum of every other bin, DC excluded.
hd2_dbc          dBc   Second harmonic in its folded bin, relative to the fundamental.
hd3_dbc          dBc   Third harmonic in its folded bin, relative to the fundamental.
gain             V/V   Fundamental amplitude over ``--amplitude``.
bw_mhz           MHz   Frequency where the gain vhold/vsrc falls 3 dB below its value at the
                       lowest tone. Both signals are resampled uniformly over the last ``--window``
                       seconds, which must hold whole cycles of every tone, and the gain per tone
                       is found by correlation. The crossing is interpolated in dB against log
                       frequency between the two tones around it.
error_pct        %     Worst over all steps of abs(first - settled) / abs(settled - previous).
                       The first value is held after the first track phase that starts after the
                       step, the settled value is the last held sample before the next step or
                       the end of the record, and the previous value is the last held sample
                       before the step.
feedthrough_pct  %     Worst over all steps of abs(dvhold) / abs(dvout) in the hold phase that
                       holds the step, both taken from ``--after`` past the falling edge of
                       phi_t to ``--before`` ahead of the next rising edge. It is printed only
                       with ``--vout``, whose file must hold the same run's time and phi_t.
===============  ====  ==========================================================================

Settle requires at least three track phases after each step, a measured step
of at least 20 mV and steps that alternate in sign. For feedthrough_pct each
step must lie inside its hold window and vout must move by at least 20 mV
there. Trackbw fails when the gain
does not fall by 3 dB within the tones. The ``--plot`` option of sfdr writes a
600 by 400 pixel spectrum in dBFS, where full scale is a sine of amplitude
``--amplitude``. The ``--plot`` option of trackbw writes the gain of every
tone relative to the lowest one, in dB against log frequency, with the -3 dB
level and the interpolated crossing marked. A relative plot name is placed in
the run folder as well.

2 Testbench drive
-----------------

The bootstrap leaves nodes with no DC path, so the whole circuit has no
operating point, and every whole-circuit testbench starts from a supply and
reference ramp with the clock running. All of them include one driving stage,
``benches/drive.inc``, which holds the supply, the clock through 50 ohm, the
quantizer load and the input level. The level is taken from vcm through a
100 kohm, 0.2 pF filter and a bench switch that opens at 0.9 us and holds it
from then on. Without the hold, the steps and the sine would kick the replica
through the sink gates and return to the input through the filter. After the
transient, every whole-circuit testbench runs ``benches/guard.ngs``, which
compares the mean of vcm over two windows of 6 sine periods (13 clock periods)
before the hold and stops without a figure when they differ by more than
0.1 mV. The windows span whole sine periods because vcm carries the signal
from the sink gates. The sfdr testbench names its tone with ``.csparam tone``.
For a tone other than 36.875 MHz each window holds the whole number of its
periods nearest to 6 periods of 36.875 MHz (one period of 3.125 MHz, two of
9.375 MHz), and the windows still end 6 periods of 36.875 MHz apart, so they
overlap where a window is longer. The times are listed in the following table.

=========  ==========  =============  ===============  ==============================================
Testbench  Ramp        Level held at  Guard windows    Record
=========  ==========  =============  ===============  ==============================================
sfdr       50 ns       0.9 us         0.57 to 0.9 us   last 128 held samples, from 0.96 us
settle     20 ns       0.9 us         0.57 to 0.9 us   steps at 984.5 and 1084.5 ns, 3.25 ns into hold
trackbw    20 ns       0.9 us         0.57 to 0.9 us   clock held in track from 0.95 us, last 100 ns
power      20 ns       0.5 us         none             mean supply current from 0.55 to 0.65 us
offset     20 ns       0.9 us         0.57 to 0.9 us   last held sample before 1.15 us
boot_load  20 ns       0.9 us         0.57 to 0.9 us   clock held in track from 0.95 us, last 100 ns
=========  ==========  =============  ===============  ==============================================

3 Time step and start-up
------------------------

The whole-circuit testbenches run the transient with a largest time step of
20 ps (30 ps for settle) and hold the input level at 0.9 us (0.5 us for
power). They ran at 10 ps and 1.0 us
before, and the power testbench averaged over 16 clock periods. Each change
was kept only where the testbenches gave, at ss_hot and ff_hot, a held SFDR
within 0.3 dB, a settling error within 0.005 points and a track bandwidth
within 1 % of the earlier testbench. Every run was one ``signoff sim`` of one
corner on the extracted core with the bootstrap and clock generator as
schematics, and its CPU time is user plus sys of the whole command.

The start-up can be little shorter, because the guard needs two windows of
162.7 ns after vcm has settled. In a 1 us trace of the settle testbench at
ss_cold (commit 16f9091), vcm came within 0.1 mV of its final level at about
0.55 us, and the guard's windows would read 0.20 mV of drift for a level held
at 0.8 us, 0.048 mV at 0.85 us and 0.011 mV at 0.9 us. The sfdr testbench at
ss_cold with the level held at 0.9 us read 0.017 mV (commit e13d33c), against
0.1 mV allowed.

The trials are listed in the following table. The base runs are of commit
16f9091 with vout written by the settle testbench, which changes no figure.
Commit e13d33c holds the level at 0.9 us, and commit dafe513 adds the 20 ps
step. The 25 ps trial added a pulse source whose corners put breakpoints over
the switch opening, and it was no faster than 20 ps. The 30 ps trial gave
62.856 dB (158.4 s) at ss_hot and 68.979 dB (184.6 s) at ff_hot for the held
SFDR, within the limits, but it was not adopted, because trackbw, power and
the model were not run at 30 ps.

=========  =======  ===========  ==========  ===============  ========  =======
Bench      Corner   Setting      Commit      Figure           Value     CPU s
=========  =======  ===========  ==========  ===============  ========  =======
sfdr       ss_hot   10 ps, 1 us  16f9091     sfdr_db          62.778    270.4
sfdr       ss_hot   10 ps        e13d33c     sfdr_db          62.763    248.8
sfdr       ss_hot   20 ps        dafe513     sfdr_db          62.790    184.3
sfdr       ff_hot   10 ps, 1 us  16f9091     sfdr_db          68.911    329.7
sfdr       ff_hot   10 ps        e13d33c     sfdr_db          68.971    292.2
sfdr       ff_hot   20 ps        dafe513     sfdr_db          68.974    189.5
settle     ss_hot   10 ps, 1 us  16f9091     error_pct        0.04614   130.5
settle     ss_hot   10 ps        e13d33c     error_pct        0.04615   124.8
settle     ss_hot   20 ps        dafe513     error_pct        0.04666   84.3
settle     ss_hot   25 ps, mark  e13d33c     error_pct        0.04734   87.0
settle     ss_hot   30 ps        dafe513     error_pct        0.04713   71.6
settle     ff_hot   10 ps, 1 us  16f9091     error_pct        0.01819   138.9
settle     ff_hot   10 ps        e13d33c     error_pct        0.01819   128.5
settle     ff_hot   20 ps        dafe513     error_pct        0.01789   87.6
settle     ff_hot   25 ps, mark  e13d33c     error_pct        0.01791   86.3
settle     ff_hot   30 ps        dafe513     error_pct        0.01616   81.2
trackbw    ss_hot   10 ps, 1 us  16f9091     bw_mhz           457.54    120.2
trackbw    ss_hot   20 ps        dafe513     bw_mhz           457.16    74.8
trackbw    ff_hot   10 ps, 1 us  16f9091     bw_mhz           525.55    133.1
trackbw    ff_hot   20 ps        dafe513     bw_mhz           525.00    84.2
power      ss_hot   10 ps, 1 us  16f9091     power_mw         0.9960    122.0
power      ss_hot   20 ps        dafe513     power_mw         0.9993    74.2
power      ff_hot   10 ps, 1 us  16f9091     power_mw         1.3687    138.2
power      ff_hot   20 ps        dafe513     power_mw         1.3729    83.1
=========  =======  ===========  ==========  ===============  ========  =======

The power rose by 0.3 % at both corners. With the mean taken over 16 clock
periods at 20 ps it read 0.9990 and 1.3723 mW (79.0 and 81.3 s), so the
shorter window accounts for less than 0.05 % of that.

The other figures of the sfdr testbench moved as follows between commits
16f9091 and dafe513: SNDR by +0.01 dB at ss_hot and +0.16 dB at ff_hot,
boot_vds_max_v by at most 0.3 mV and boot_vgs_max_v by at most 0.6 mV. The
SNDR at ff_hot moved with the start-up, which shifts the phase of the sine
against the clock, and not with the step.

The model testbench no longer runs the sfdr deck. The first part of its
transfer deck repeats the sfdr testbench's stimulus up to the end of its
record, and the transistor SFDR is measured there (the model document,
section 2). The trials of the model testbench are listed in the following
table. At 20 ps its fitted HD3 moved by 2.5 dB at ff_hot, so its transfer
deck kept 10 ps at first, and those runs are of commit 6d27879. The model's
SFDR also moved by 0.4 dB between two 20 ps runs that differ only in the
start-up and the deck's history before the sweep.

=======  =========================  ==============  ==============  =========  =======
Corner   Testbench                  model_sfdr_db   transistor dB   error dB   CPU s
=======  =========================  ==============  ==============  =========  =======
ss_hot   16f9091, 10 ps, sfdr deck  62.933          62.778          0.156      576.6
ss_hot   dafe513, 20 ps, sine part  62.898          62.790          0.109      368.5
ss_hot   6d27879, 10 ps, sine part  62.918          62.763          0.155      596.9
ff_hot   16f9091, 10 ps, sfdr deck  68.669          68.911          0.242      671.4
ff_hot   16f9091, 20 ps, sfdr deck  68.309          68.955          0.647      445.3
ff_hot   dafe513, 20 ps, sine part  68.150          68.974          0.824      363.5
ff_hot   6d27879 at 20 ps           67.915          68.974          1.060      354.3
ff_hot   6d27879, 10 ps, sine part  68.738          68.971          0.233      647.0
=======  =========================  ==============  ==============  =========  =======

Once the top level was drawn, the first CI run on a clean clone (commit
61f071b) took 165.4 CPU-minutes and 32 min 8 s, with the model testbench at
51 CPU-minutes. Three more savings were then tried on the whole extracted
circuit against that run's figures, one run each on commit 61f071b with the
testbench changed. The model's transfer deck at 20 ps gave sfdr_error_db of
2.18 dB at ss_cold (2.19 dB at 10 ps) and 1.33 dB at ff_hot (0.98 dB), both
inside the row's 3 dB, and was kept. The settle testbench at 30 ps gave
0.0757, 0.0566 and 0.0129 % at ss_hot, ss_cold and ff_hot against 0.0762,
0.0612 and 0.0125 %, with the same feedthrough, and was kept. The power
testbench held at 0.5 us, with its mean over 0.55 to 0.65 us and no guard,
gave 1.1879 mW at tt against 1.1932 mW (-0.44 %), and was kept, because the
power does not depend on the last 0.1 mV of the input level. The sfdr
testbench at 30 ps gave 61.72 dB at ss_hot against 61.49 dB and 70.37 dB at
ff_hot against 69.86 dB, more than 0.3 dB, and stays at 20 ps.
The CI run on a clean clone of commit 4efafe5, which holds all three,
took 88.9 CPU-minutes and 15 min 23 s on 8 cores, on a faster machine than
the first run's, so the two counts do not compare.

The final model testbench simulates 0.51 million time points at ss_hot
against 0.62 million before (transfer and sfdr decks), so it needs about
0.82 of the CPU time. Its measured CPU time did not fall, because the
machine carried other simulations during those runs and the time of each
step rose by a quarter. The transistor SFDR of its sine part equals the sfdr
testbench's at the same step and start-up (62.763 dB at ss_hot, commit
e13d33c).

4 Bootstrap load in the block testbenches
-----------------------------------------

The block testbenches hold the switch gate at 0.93 (vdd + vout) with a bench
source, which draws nothing from vout. In track the bootstrap draws from
vout through its input devices onto the boost capacitor. The boot_load
testbench of ``datasheet/datasheet.toml`` places a zero-volt probe between
vout and the bootstrap in the whole circuit, stops the clock in track and
drives two 3 mV tones at 100 and 500 MHz. The admittance at each tone is the
probe current over vout, both correlated over the last 100 ns, and is given
as a capacitance and a conductance. The values are listed in the following
table (commit a1c2865, extracted core).

=========  ============  ============  ============  ============  =======
Corner     C at 100 MHz  C at 500 MHz  G at 100 MHz  G at 500 MHz  CPU s
=========  ============  ============  ============  ============  =======
tt         216.7 fF      172.2 fF      14.5 uS       163.3 uS      82.2
ss_hot     225.0 fF      156.8 fF      19.2 uS       273.0 uS      73.0
ss_cold    172.0 fF      149.1 fF      9.9 uS        170.3 uS      80.7
ff_cold    186.5 fF      161.4 fF      18.6 uS       69.2 uS       84.7
ff_hot     219.2 fF      209.5 fF      5.2 uS        117.5 uS      84.7
=========  ============  ============  ============  ============  =======

No single resistor and capacitor network fits every corner, so each
stand-in carries the largest capacitance, 225 fF, as cparasitic on vout.
The kit scales cparasitic by 0.9 at the ff corners and 1.1 at the ss
corners, so the value is given as 250 fF, which is at least 225 fF at every
corner. The core's track bandwidth with that load is compared with the whole
circuit's in the following table. The core before the load is from the CI
run on commit a065b47, whose core testbench was the same, and after it from
commit e2b3d37 (``signoff sim signoff/core.toml trackbw``). The whole circuit
is from the trackbw testbench at commits dafe513 (ss_hot, ff_hot) and
a1c2865, which hold the same testbench.

=========  ===========  ===========  =============  ==========
Corner     Core before  Core after   Whole circuit  Difference
=========  ===========  ===========  =============  ==========
tt         588.9 MHz    563.4 MHz    551.5 MHz      +2.2 %
ss_hot     486.0 MHz    466.7 MHz    457.2 MHz      +2.1 %
ss_cold    587.4 MHz    564.9 MHz    557.9 MHz      +1.3 %
ff_cold    716.7 MHz    684.4 MHz    670.4 MHz      +2.1 %
ff_hot     565.1 MHz    540.3 MHz    525.0 MHz      +2.9 %
=========  ===========  ===========  =============  ==========

5 Pseudo-differential testbenches
---------------------------------

The pseudo-differential testbenches drive each input of cacfol_pd from its
own 50 ohm source at the level of vcm (``benches/pd_drive.inc``), with the
supply, reference, clock and level hold of the single-ended drive. Each held
output carries the quantizer's cap_cmim of 8.2 by 8.2 um. The level is held
at 0.9 us in the settle testbench and at 1.0 us in the sfdr testbench
(design failures, note 6.5), and the same level check runs before the hold.

The sfdr testbench drives 0.1 V on each input in antiphase at 36.875 MHz,
which is 0.4 Vpp differential, and reads the held samples of vholdp - vholdn
0.5 ns before each slice's phi_t rises. ``measure.sfdr`` takes a record of
three vectors as a pair and its difference, gives the difference's figures,
each slice's own HD2 and HD3 against its own fundamental and the held common
mode, and fails when the two fundamentals are not in antiphase. The supply
power is the mean of vdd times its current over the 128 clock periods of the
record. ``measure.opening`` gives vout_move_mv, the largest movement of
either slice's vout from phi_b's crossing of 90 % of vdd to the input
switch's opening, taken where the switch's gate falls to 0.5 V above vout,
the switch's threshold at the signal level (419 to 595 mV over the corners
and levels in the timing testbench).

The settle testbench steps each input by 0.2 V in antiphase at the
single-ended testbench's two instants and judges vholdp - vholdn. The feedthrough window starts 1 ns after the slices' phi_h
rises, because the input switches open then and not when phi_t falls.

The timing testbench (``benches/pd_timing.sp``) simulates the phase
generator with both bootstraps, their switches, hold capacitors, bottom
switches and the quantizer loads, with each slice's vout held by a 50 ohm
source at vdd - 0.42 V, the p slice 0.1 V above and the n slice 0.1 V below.
A copy of the switch device at each slice's level, with 50 mV across it and
its gate ramped, gives the threshold as the gate-source voltage at
0.1 uA W/L. bp_lead is the time from phi_b's fall through vdd/2 to the input
switch's gate falling through its source plus that threshold, and bp_return
the time from there to phi_b's rise through vdd/2, each the worse slice. A
crossing that is not found stops the testbench before any figure is
printed.

On the machine of the CI run on commit 91d8379, CI took 246.5 CPU-minutes,
and the pd_sfdr testbench's nine runs are the largest part. The savings in
the following table were tried on it, each one run of the deck that CI wrote
at that corner, changed as named, with ngspice on one thread and eight runs
beside each other on 8 cores. CPU s is user plus sys of the ngspice run.
None was adopted. Looser tolerances moved the held SFDR by more than the
0.3 dB allowed for a saving (section 3). A record of 64 samples needs a tone
of 29 periods in 64 samples, 36.25 MHz, so it measures at another frequency
than the single-ended testbench, with whose spectrum the datasheet compares
it. A start from the operating point with the supply at its final value
changes the start that the device-voltage rows see, and showed the clock-start
stress of design review finding 28 (boot_vgs_max_v 1.714 V at ff_hot, with the
level held at 0.5 us). In a first trial at ss_hot, with ngspice on two
threads, a maximum step of 30 ps saved 4 % of the CPU time, 40 ps with the
KLU solver 7 %, and the KLU solver alone cost 8 % more; it was not repeated.

=========================  ========  =========  =========  =======
Setting                    Corner    sfdr_db    sndr_db    CPU s
=========================  ========  =========  =========  =======
as in CI                   ss_hot    70.307     70.136     501.3
as in CI                   ff_hot    72.172     72.106     551.3
reltol 3e-4                ss_hot    70.426     70.284     418.7
reltol 3e-4                ff_hot    72.492     72.361     462.2
reltol 1e-3                ss_hot    70.827     70.623     329.9
reltol 1e-3                ff_hot    72.038     71.967     364.9
64 samples, 36.25 MHz      ss_hot    70.515     70.368     389.0
64 samples, 36.25 MHz      ff_hot    72.426     72.363     394.5
=========================  ========  =========  =========  =======

