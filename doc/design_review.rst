Cacfol design review
====================

1 Findings on the plan
----------------------

The plan was read against the specification before design work, by hand
calculation at the worst corner of each case. Every finding that could be
shown with a failing case is listed below with its fix and the bench or run
of this project that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Settling at ss_hot: with Cx on x the closed-loop poles have a real part
       of G/(2 CL), so the error decays with 2 CL/G. At G = 4.5 mS and
       CL = 2.3 pF a 0.19 V step needs 6.8 to 7.6 ns against 5.9 ns of track.
     - serious
     - G at least 7 mS at ss_hot, Ib about 650 uA, M1 at an inversion
       coefficient of 1 to 3.
     - settle bench (settling row) at every corner and 8 mismatch seeds
   * - 2
     - Headroom: a long M2 has low \|VT\| in this process, so VSG2 fell to
       about 0.38 V at ff_hot and M1 left saturation at the negative peak.
     - serious
     - Short M2 in strong inversion, M1 at an inversion coefficient of 1 to 3,
       wide-swing cascoded sink, window 0.60 to 0.88 V for VSG2 checked first.
     - window bench at ff_hot and ss_cold (buffer window note); sfdr bench at
       every corner
   * - 3
     - Bootstrap charge sharing: with Cb = 5 Cp at ss_cold and 1.08 V the
       switch overdrive at vout + A is 0.02 to 0.16 V and Ron exceeds 75 ohm.
     - serious
     - Cb of 2 to 3 pF so that k is at least 0.93 with the gate node's
       capacitance, overdrive checked at vout + A.
     - trackbw and sfdr benches at ss_cold (switch and bootstrap note)
   * - 4
     - Bootstrap device voltages: the gate node reaches k (vdd + vout), up to
       2.5 V during a supply ramp, so a single pull-down sees 2.15 V drain to
       source and a top-plate PMOS with its well on vdd forward-biases.
     - serious
     - Cascoded pull-down with its upper gate on vdd, top-plate PMOS wells on
       the top plate.
     - sfdr bench from a supply ramp, rows boot_vds and boot_vgs of the
       project's configuration (1.5 V and 1.65 V)
   * - 5
     - Switch distortion: Ron modulation and the sampling-instant shift add in
       amplitude, giving -56 to -61 dBc at 45 ohm and 0.23 V overdrive.
     - serious
     - Ron alpha at most 12 ohm/V, a switch near 100 um wide, gate fall under
       0.1 ns, Vtop as large as the window allows.
     - sfdr bench at every corner
   * - 6
     - Buffer distortion: the FVF output impedance at 37 MHz with G = 4.5 mS
       swings x by 29 mV and gives HD2 near -64 dBc.
     - serious
     - The G of finding 1.
     - sfdr bench (hd2_dbc) at every corner
   * - 7
     - Bandwidth ratio: gmb/gm of this PMOS is 0.15 to 0.2, so an underdamped
       loop gives a ratio of 1.13 to 1.19 against 1.15.
     - serious
     - gmb/gm measured first, a well-damped loop, comparison at equal sizes,
       Cx, Ib and input level.
     - bwratio bench (bw_ratio row at tt); the planted fault with M1's well
       on vout
   * - 8
     - Cx sized at the wrong load: with wcs loading the phase margin is worst
       at the ss corners (52.5 deg), not ff_cold.
     - minor
     - Cx sized at the wcs load.
     - loop bench at every corner and 8 mismatch seeds
   * - 9
     - Noise allowance: M1 and the sink alone give about 75 uV, and adding the
       switch's kT/C on top of a .noise integral counts it twice.
     - minor
     - Whole track network budgeted, the switch's noise counted once.
     - noise bench (snr row) at every corner, printing the kT/C share apart
   * - 10
     - Input current counted twice: a pnpMPA in parallel with the MOS model's
       own source junction overstates it by about 2.3 times.
     - minor
     - The model's junction current is split by the pnpMPA gain at
       temperature.
     - iin bench, for the datasheet

2 Cases from a second reading of the plan
-----------------------------------------

Two further cases were raised by reading the plan and the specification. The
shortest simulation that could show each was run, and the table gives the
outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - 11
     - The headroom window of the plan accepts a buffer with M1 at 0.15 V of
       VSD at the bottom of the swing at ff_hot, where its reverse current
       gives HD2 near -47 dBc.
     - serious
     - The case held in a stronger form. The first cut passed a static
       check at ff_hot (-74.6 dBc), yet in continuous track at tt the plain
       follower gave -39 dBc because M2 sat at the edge of triode and the
       window could not hold both devices (design failures, note 1.7). The
       level-shifted follower that the plan names as fallback replaced it.
       Its static HD2 at ff_hot is -62.4 dBc after three recorded attempts
       (design failures, notes 1.13, 1.14 and 1.16), so the static row is
       listed as unmet. The SFDR of held samples meets 60 dB at every corner
       (61.1 dB worst, ss_cold, schematic) since M2 was widened to 72 um.
     - window bench, row buffer_static_hd2 at ff_hot; sfdr bench at every
       corner
   * - 12
     - The model applies the settling time constant as a signal delay, which
       adds about -55 dBc of HD2 that the transistors do not have, and a
       signed sfdr_error_db lets an 8 dB error pass a maximum of 3.
     - serious
     - Not built yet. The model must take tau(x) from the phase delay of held
       samples of a small 36.875 MHz tone at three input levels, report the
       settling constant apart, and print sfdr_error_db as an absolute value.
     - model bench and model_sfdr row, listed as not built in the pending
       list
