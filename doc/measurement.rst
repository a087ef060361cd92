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
power      20 ns       0.9 us         0.57 to 0.9 us   mean supply current from 0.95 to 1.05 us
offset     20 ns       0.9 us         0.57 to 0.9 us   last held sample before 1.15 us
boot_load  20 ns       0.9 us         0.57 to 0.9 us   clock held in track from 0.95 us, last 100 ns
=========  ==========  =============  ===============  ==============================================
