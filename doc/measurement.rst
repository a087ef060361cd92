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
trackbw       time vsrc time      ``--tones F1,F2,... --window T FILE``           bw_mhz
              vhold
settle        time vhold time     ``--steps T1,T2,... --before 0.5e-9``           error_pct
              phi_t               ``[--threshold V] FILE``
============  ==================  ==============================================  ==================================

The figures are defined as follows.

===========  ====  ==========================================================================
Figure       Unit  Definition
===========  ====  ==========================================================================
sfdr_db      dB    Fundamental over the largest other bin, DC excluded. The spectrum is an
                   FFT of the last ``--samples`` held samples with a rectangular window, and
                   the fundamental sits in bin ``--cycles``.
sndr_db      dB    Fundamental over the sum of every other bin, DC excluded.
hd2_dbc      dBc   Second harmonic in its folded bin, relative to the fundamental.
hd3_dbc      dBc   Third harmonic in its folded bin, relative to the fundamental.
gain         V/V   Fundamental amplitude over ``--amplitude``.
bw_mhz       MHz   Frequency where the gain vhold/vsrc falls 3 dB below its value at the
                   lowest tone. Both signals are resampled uniformly over the last ``--window``
                   seconds, which must hold whole cycles of every tone, and the gain per tone
                   is found by correlation. The crossing is interpolated in dB against log
                   frequency between the two tones around it.
error_pct    %     Worst over all steps of abs(first - settled) / abs(settled - previous).
                   The first value is held after the first track phase that starts after the
                   step, the settled value is the last held sample before the next step or
                   the end of the record, and the previous value is the last held sample
                   before the step.
===========  ====  ==========================================================================

Settle requires at least three track phases after each step, a measured step
of at least 20 mV and steps that alternate in sign. Trackbw fails when the gain
does not fall by 3 dB within the tones. The ``--plot`` option of sfdr writes a
600 by 400 pixel spectrum in dBFS, where full scale is a sine of amplitude
``--amplitude``. A relative plot name is placed in the run folder as well.

2 Testbench drive
-----------------

The bootstrap leaves nodes with no DC path, so the whole circuit has no
operating point, and every whole-circuit testbench starts from a 20 ns supply
and reference ramp with the clock running. The driving stage takes its level
from vcm through a 100 kohm, 1 pF filter and a bench switch that opens before
the record and holds the level from then on. Without the hold, the steps and
the sine would kick the replica through the sink gates and return to the input
through the filter. The sfdr, settle and trackbw testbenches compare the mean
of vcm over two windows before the hold and stop without a figure when they
differ by more than 0.1 mV. The power and offset testbenches have no such
guard yet. The windows are 16 clock periods long, or 6 periods of the sine
(13 clock periods) in the sfdr testbench, because vcm carries the signal
from the sink gates and a window of part periods reads it as drift. The times are listed in the following table.

=========  =============  ===============  ==============================================
Testbench  Level held at  Guard windows    Record
=========  =============  ===============  ==============================================
sfdr       1.45 us        1.12 to 1.45 us  last 128 held samples, from 1.51 us
settle     1.45 us        1.05 to 1.45 us  steps at 1534.5 and 1634.5 ns, 3.25 ns into hold
trackbw    1.45 us        1.05 to 1.45 us  clock held in track from 1.5 us, last 100 ns
power      0.95 us        none             mean supply current from 1.0 to 1.2 us
offset     1.45 us        none             last held sample before 1.7 us
=========  =============  ===============  ==============================================
