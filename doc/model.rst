Cacfol model of errors and noise
================================

1 Equation
----------

The package ``model`` predicts held samples of the track-and-hold from a few
parameters fitted to the transistors at one corner. A held sample is

    y[n] = Av x + P(x) + e[n],   with x = x(tn - tau(x(tn)))

where x(t) is the input about the held input level, tn is the falling edge
of phi_t, Av is the gain, P(x) is the static error (offset and pedestal in
its constant term, bending in its terms of order 2 to 4), tau(x) is the
signal-dependent delay of the held sample and e[n] is Gaussian noise. The
static error acts on the same late input as the gain, as it does in the
circuit. Each term is one function in ``model/equation.py``.

The parameters are listed in the following table.

=============  ================================================  ==========================================
Parameter      Meaning                                           Source
=============  ================================================  ==========================================
polynomial     c0 to c4 of held value against x, c1 is Av        held samples of a slow sweep
delay_s        d0, d1, d2 of tau(x) = d0 + d1 x + d2 x^2         phase of a 20 mV tone at three levels
noise_v        sigma of e[n], an estimate                        .noise integral of the core in track
=============  ================================================  ==========================================

The settling time constant, the pedestal, the sampled capacitance and its
kT/C are fitted as well and reported apart. The equation does not use them.

2 Fit
-----

The bench ``model`` of ``signoff/cacfol.toml`` runs ``python3 -m
model.bench`` once for each corner. It writes its decks from
``benches/model_transfer.sp`` and ``benches/model_noise.sp`` with the run's
header and netlist, so the core is the extracted one, runs them one after
another in the run folder, fits the parameters, writes them to ``model.json``
and reads that file back for the prediction. Nothing is shared with the other
benches.

The transfer deck drives the whole track-and-hold from a 50 ohm source, as
the sfdr bench does, with the input level held from 0.9 us on. Its stimulus
has four parts, all sampled at 80 MS/s, which are listed in the following
table.

===============  ===============  ===========================================================
Part             Time (us)        Stimulus
===============  ===============  ===========================================================
sine             0 to 2.5635      0.1 V at 36.875 MHz, the sfdr bench's stimulus and times
sweep            2.64 to 3.44     triangle from -0.12 V to +0.12 V and back, 32 samples each
tones            3.44 to 4.76     20 mV at 36.875 MHz on levels of -80, 0 and +80 mV,
                                  32 samples each after 40 ns of settling
steps            4.76 to 4.92     +20 mV and back, each 3.25 ns into a hold phase
===============  ===============  ===========================================================

The sine part is the transistor record that the model is compared with. Up to
its end the deck matches the sfdr bench in stimulus, start-up and breakpoints,
so the bench measures the transistor SFDR on the held samples of that part in
place of running the sfdr deck a second time. The sweep, tones and steps
start 1.6 us later than when the deck held its level at 1.0 us and had no
sine part. That is 128 clock periods and 59 periods of the tone, so every
segment keeps its phase against both. The transfer deck runs at a 20 ps
step, as the sfdr testbench does. At 20 ps the fitted HD3 moves by up to
2.5 dB at ff_hot against 10 ps while the transistor SFDR moves by 0.04 dB, so
the model's agreement is a little looser there: sfdr_error_db was 1.33 dB at
ff_hot against 0.98 dB, and 2.18 dB at ss_cold against 2.19 dB, on the drawn
top level (measurement document, section 3). The model is fitted to the
extraction of the drawn top cell, and its noise deck uses the drawn core's
own extraction.

The polynomial is fitted by least squares to the held samples of both halves
of the sweep, less the first two after the fast ramp to -0.12 V, each set
against the input at tn - tau(x). Without that
correction the sweep's slope of 0.6 V/us times a delay of about 0.2 ns moves
every sample by 0.1 mV, up on one half and down on the other. With it the
fit leaves about 5 uV rms (tt). Orders above 4 only follow that residue.

Each tone level's last sample is left out, because its hold phase holds the
next level step, which reaches vhold through the open switch (design
failures, note 4.1). The delay at each level is the phase of the held samples' fundamental behind
that of the input samples, both fitted at the known frequency, divided by
2 pi f. The parabola through the three delays is tau(x). A small tone is used
because tau must be the delay of a level, not the settling time constant. A
step's decay constant taken as a delay would add a harmonic that the circuit
does not make (design review, case 12).

The settling time constant is taken from the envelope of the error in the
first track phase after each small step, the error being the difference from
the same clock phase three periods later. The envelope's fall from 10 % to
0.3 % of the step, divided by ln(33), is the constant, and the slower of the
two steps is reported. The pedestal is the mean over the sweep of the held
value minus the tracked value 0.5 ns before phi_t falls.

The noise deck runs .noise on the core in track, with its gate held at
0.93 (vdd + vout) as in the noise bench, from 1 kHz to 20 GHz. The integral at
vhold already holds the switch's kT/C. A second core in hold gives the sampled
capacitance at 36.875 MHz, and kT/C is reported from it. The noise of a clocked
circuit is only estimated this way, because ngspice has no periodic noise
analysis.

3 Prediction
------------

``model/predict.py`` computes two records from the parameters:

* 128 samples of a 0.1 V sine in bin 59 (36.875 MHz), with no e[n], which is
  the transistor record of the sine part. Its transistor transient has no noise
  sources, so e[n] is left out of this comparison.
* 4096 samples in bin 1889 (36.8945 MHz, the odd bin nearest the same
  frequency), with e[n] from a generator seeded by the run's seed (1 when
  unset), for sndr_long_db and sfdr_long_db.

The bench prints model_sfdr_db, transistor_sfdr_db from the sine part of its
transfer deck, and sfdr_error_db = abs(model_sfdr_db - transistor_sfdr_db), which
the row model_sfdr holds at 3 dB at every corner. ``python3 -m model.predict
[--plot PNG] model.json`` prints the model figures of a saved parameter file.

4 Results
---------

In the CI run of ``.ci/run`` on a clean clone of commit 4efafe5, with the
model fitted to the extracted top cell, the model's SFDR was within 0.15 dB
(tt) to 2.18 dB (ss_cold) of the transistors', against at most 3 dB, and its
4096-sample SNDR was 57.06 to 58.82 dB. The model's figures at every corner
are tabled in the datasheet, section 8.

The planted fault hold_cap_quarter builds the hold capacitor from one of its
four units, in the schematic and the layout alike. The following table gives
the model's figures at tt with and without it, each from one run of
``signoff sim signoff/cacfol.toml model --corner tt --samples 0`` on commit
9b96a9a (extracted core), the faulted one in a copy with the patch applied and
``make extract`` run.

=======================  ==========  ==========  ========
Figure                   Clean       Fault       Unit
=======================  ==========  ==========  ========
chold_pf                 2.159       0.648       pF
ktc_uv                   43.8        80.0        uV
noise_est_uv             77.1        109.8       uV
settling_tau_ps          702         457         ps
pedestal_mv              -21.4       -65.3       mV
gain                     0.9816      0.9621
delay_mid_ps             -163.8      -262.2      ps
model_sfdr_db            64.40       64.47       dB
transistor_sfdr_db       65.20       64.27       dB
sfdr_error_db            0.79        0.20        dB
sndr_long_db             57.85       55.22       dB
=======================  ==========  ==========  ========

The quarter capacitor triples the pedestal and nearly doubles kT/C, which
takes 2.6 dB from the long-record SNDR. The snr row fails under it at four
of the five corners, which is how CI catches it.

5 Limits
--------

The model holds a level-dependent delay but no slope-dependent one. Split
into the part in phase with a static bend and the part in quadrature, the
transistors' HD2 and the model's agree in quadrature within 6 % at tt,
ss_hot, ff_cold and ff_hot, and the model's in-phase part is the larger at
every corner but ss_hot (the runs above, and one signoff sim run at each
other corner on commit 8680ac9, whose decks are those of 9b96a9a, refitted
with the fit of 9b96a9a). A term in the square of the input's slope, such as
a switch that opens earlier on a falling input, would cancel part of the
static bend in the circuit. No such term was fitted, so this cause is not
shown. The model tends to predict less SFDR than the transistors give. At ss_cold it also predicts
more quadrature HD2 than the transistors make.

A one-off run of the transfer deck at tt with a 10 mV tone at -90, 0 and
+90 mV (outside CI) gave delays within 0.4 ps of the 20 mV tone's and a model
SFDR of 64.95 dB, so the choice of tone is not critical.

The noise term is the .noise integral of the core in track up to 20 GHz,
which is the variance that the switch samples, kT/C included. It is an
estimate, because ngspice has no periodic noise analysis. The model has no
jitter term, because the bench clock has none.
