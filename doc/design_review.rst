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
     - The model takes tau(x) from the phase of held samples of a 20 mV,
       36.875 MHz tone at -80, 0 and +80 mV, reports the settling constant
       apart (0.70 ns at tt, not used as a delay) and prints sfdr_error_db
       as an absolute value. It was 0.79 dB at tt and 0.16 dB at ss_hot
       (signoff sim of the model bench on commit 9b96a9a).
     - model bench and model_sfdr row at every corner

3 Review of the first circuit
-----------------------------

The first circuit was read as netlists and waveforms, its CI was run on a
clean clone, and the sfdr testbench was run at cases outside the locked
corners. The findings and their outcome are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - R1
     - Settling and track phase margin were judged at tt only, because a row
       with samples runs only at its own corners.
     - serious
     - The locked rows now hold at all five corners, with settling_mismatch
       and pm_track_mismatch carrying the 8 seeds at tt.
     - settle and loop testbenches at every corner
   * - R2
     - Held SFDR had about 1 dB of margin at low supply (61.1 dB at ss_cold,
       60.9 dB at ff, 85 C and 1.08 V), and sfdr_mismatch gave 59.35 dB at
       its sixth seed at ss_cold.
     - serious
     - Fixed. The sink's cascode ran short of room when hot and its lower
       device when cold, so xmcn was widened to lower vcn (design failures,
       note 1.25), and the switch is 60 um (note 2.17). M2 stays at 72 um,
       because 84 um gave 58.7 dB at ff, 85 C and 1.08 V (note 1.27). On the
       extracted core (CI run on commit 29d7d0d) held SFDR is 62.78 dB at
       worst (ss_hot) and sfdr_mismatch 63.42 dB at worst. The 63 dB design
       target is missed by 0.2 dB at ss_hot.
     - sfdr and sfdr_mismatch rows on the extracted core; crossing runs
   * - R3
     - SNR had 0.36 dB of margin at ff_hot.
     - serious
     - Fixed. The noise testbench prints its total by contributor
       (measure.noise, because ngspice's own per-device totals are wrong
       for the PDK's OSDI devices). M1 and M2 led, and both follow the loop's
       damping, so Cx and the shift bypass went to 3.7 pF and the vbn bypass
       to 42 um. SNR at ff_hot is 58.00 dB (CI run on commit 29d7d0d),
       with M1 52.6 uV, M2 40.7 uV, bias 31.4 uV and source 31.5 uV.
     - noise testbench (snr row) at every corner, with its breakdown
   * - R4
     - The stability of the bias reference loop was not shown.
     - serious
     - Fixed. The loop testbench opens the reference loop between
       vbn_drive and vbn and prints pm_bias_deg, held at 55 deg by a row of
       the project's own at every corner: 64.67 deg at worst (ff_hot, CI
       run on commit 29d7d0d).
     - loop testbench, row pm_bias at every corner
   * - R5
     - The shift source and its replica, and their source resistors, were
       ratioed by unequal units.
     - minor
     - xmls and xmrep are 7 and 2 fingers of 1.1 um, and their source
       resistors 7 and 2 equal rppd segments in one array.
     - sfdr_mismatch at ss_cold; LVS of the drawn core
   * - R6
     - The source-tied buffer is a copy of the product buffer, so a resize
       of one could break the comparison unseen.
     - minor
     - M1's well tie stays inside cacfol_fvf. A test checks that the two
       netlists differ only in M1's well terminal.
     - tests/test_source_tied.py; the bw_ratio fault
   * - R7
     - Five whole-circuit testbenches repeated the driving stage, and two
       had no start-up guard.
     - minor
     - One included driving stage and one guard script serve all of them.
       The start-up was cut from 1.45 to 1.0 us with a 20 ns level filter
       (design failures, note 3.7).
     - every whole-circuit testbench
   * - R8
     - The drawn core held the bootstrap, which the specification does not
       name.
     - minor
     - The core is bias, buffer, switch and hold capacitor, with vout and
       the switch gate as ports; the bootstrap moved to the top level.
     - signoff/core.toml (DRC, LVS, extracted track bandwidth)
   * - R9
     - CI time: 127 CPU-minutes for the schematic alone, with extraction,
       a 2-core machine and a 120-minute limit ahead.
     - serious
     - Start-up shortened (R7), extracted fingers merged back into one
       device each (298 to 41 devices), so an extracted whole-circuit run
       takes about as long as a schematic one. The whole CI took 16 min 47 s
       and 108 CPU-minutes on 8 cores (clean clone of commit c1d518e).
     - ``time`` of .ci/run, recorded in the README
   * - R10
     - A bandwidth cut for noise breaks settling at ss_hot before track_bw.
     - serious
     - No bandwidth was cut. The noise came down through the
       loop's damping and the bias filters, and settling on the extracted
       core is 0.063 % at worst (ss_cold) and 0.046 % at ss_hot (CI run on
       commit 29d7d0d), against 0.080 % at ss_hot before the resize.
     - settling row at every corner on the extracted core
   * - R11
     - A hold-capacitor fault in the schematic alone would move no model
       figure once the core is drawn.
     - serious
     - The fault hold_cap_quarter patches the schematic and the layout
       script alike and rebuilds the extraction. At tt it moves the model's
       sampled capacitance from 2.16 to 0.65 pF, its kT/C from 43.8 to
       80.0 uV and its settling constant from 0.70 to 0.46 ns (signoff sim
       of the model bench on commit 9b96a9a, with and without the patch).
     - the hold_cap_quarter fault, caught by snr
   * - R12
     - A well port in the core would hide the first fault.
     - serious
     - As R6. The first fault still patches cacfol_fvf and is caught by
       bw_ratio.
     - the fvf_well_on_vout fault
   * - R13
     - The core's own wire load on vhold would be an extra device in LVS.
     - minor
     - Every wire load left the four drawn blocks and the core. The block
       testbenches carry the extracted capacitance of their ports.
     - LVS of the drawn core
   * - R14
     - The kit's deck was read as having no LU.b.
     - minor
     - Checked: the deck run by signoff's DRC has LU.b and catches the
       planted dropped tie. The project's script counts it too.
     - the switch_tie_dropped fault; ``make rules``
   * - R15
     - Opening the bias reference loop needs two ports where vbn was one.
     - minor
     - cacfol_bias has the port vbn_drive (the follower's output), joined
       to vbn in the core.
     - loop testbench
   * - R16
     - The plan's area line was out of date.
     - minor
     - The drawn core is 151.0 by 144.8 um (21,865 um2 from signoff).
     - core layout document, section 1

4 Findings of the corner and layout work
----------------------------------------

The corner, crossing and layout work raised the cases in the following
table, each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - 13
     - M2 at 84 um met 63 dB at every corner but gave 58.7 dB of held SFDR
       at ff, 85 C and 1.08 V, a point inside the specified ranges.
     - serious
     - M2 stays at 72 um (design failures, note 1.27). The case is kept as
       the row sfdr_low_supply: 62.07 dB on the extracted core.
     - sfdr_low_supply row; crossing runs
   * - 14
     - The drawn core puts 115 fF on vout against the 30 fF that the
       schematic's estimate carried, so margins judged with the estimate
       were optimistic.
     - serious
     - Every whole-circuit row runs on the extracted core, and the block
       testbenches load their ports with the extracted totals.
     - sfdr, settling and track_bw rows on the extracted core
   * - 15
     - ngspice's per-device noise totals read 164 uV for M1 against a
       95.5 uV circuit total, so a breakdown taken from them would point at
       the wrong device.
     - serious
     - measure.noise integrates the written densities itself and fails
       when the groups miss the total by more than 1 %.
     - noise testbench; tests of measure.noise
   * - 16
     - signoff runs no command testbench that leaves $SIGNOFF_NETLIST
       unread, so the project's LU.b and wide-metal counts cannot be rows
       that it measures.
     - serious
     - The rows stay open with a reason that starts with 'tool:', and
       ``make rules`` fails CI on any count. The PDK's deck in the DRC check
       covers LU.b as well.
     - ``make rules`` in CI; the switch_tie_dropped fault
   * - 17
     - The static HD2 of the buffer is -56.9 dBc at ff, 85 C and 1.08 V,
       6 dB worse than at its own corner.
     - minor
     - Kept as the row buffer_static_hd2_low_supply, listed as unmet with
       the row it follows. Held SFDR there is 62.07 dB.
     - buffer_static_hd2_low_supply row
   * - 18
     - Settling at ss with bcs passives and -40 C is 0.098 % against
       0.1 %.
     - minor
     - Met. Recorded with the crossing runs, where it is rerun.
     - ``make crossings``

5 Review of the drawn core, the model and the datasheet
-------------------------------------------------------

The landed project was read as netlists, testbenches, layout scripts and
waveforms, and its CI was run on a clean clone. The findings R17 to R26 and
the plan finding P5, with their outcome, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - R17
     - The held-sample figures cannot tell a track-and-hold from a buffer: a
       switch that never opened would pass sfdr, settling and function.
     - serious
     - The settle testbench prints feedthrough_pct, vhold's movement from
       1 ns after the switch opens to the read over vout's, the worse of its
       two steps, and the row hold_feedthrough holds it at most 1 % at every
       corner: 0.423 to 0.514 % with the bootstrap as a schematic (commit
       a1c2865) and 0.464 % at tt on the drawn top level (the tree of commit 63e751c).
       The planted fault bootstrap_gate_held puts xmdn's gate on vss in the
       schematic and the layout script alike, so the switch keeps conducting
       in hold. Rebuilt and extracted, it read 54.18 % at tt while settling
       still met its row (0.0304 %). The 10.1 fF of vout-to-vhold coupling
       is the switch's own (finding 20).
     - hold_feedthrough row; bootstrap_gate_held fault
   * - R18
     - The two 'tool:' rows were not true of signoff: a command bench with
       no cell runs in a configuration of kind models without reading
       $SIGNOFF_NETLIST.
     - serious
     - The rules bench and its twelve rows moved to signoff/cacfol.toml as a
       command bench with no cell and no_corners, counting the drawn top
       cell, which holds every drawn cell. The 'tool:' rows and the claim
       that the kit's deck covers LU.b left the pending list. Finding 16 of
       section 4 is withdrawn by this.
     - rules bench of signoff/cacfol.toml; the switch_tie_dropped fault
   * - R19
     - Block testbenches stood an ideal source in for the bootstrap and left
       out its load on vout.
     - serious
     - The seven block testbenches that drive the switch gate from a source
       carry the bootstrap's track-mode load on vout as 305 fF of cparasitic.
       The drawn bootstrap draws 226 to 274 fF at 100 MHz over the corners
       (``make boot-load`` on the drawn leaf cells, commit 63e751c), and the
       kit scales cparasitic by 0.9 at ff. The core's track_bw against the
       whole-circuit trackbw is given in the datasheet, section 4.
     - core track_bw, pm_track and snr rows
   * - R20
     - The mismatch rows and crossings missed the worst cases.
     - serious
     - ``make review-runs`` on commit da4d9c9 (extracted core, bootstrap and
       clock generator as schematics). Met: sfdr over 8 seeds at ss_hot
       (61.01 to 63.70 dB), settle over 8 seeds at ss_cold (worst
       0.0858 %), sfdr at ff_wcs_hot (64.44 dB), noise at ss_bcs_hot
       (58.31 dB) and at ff_hot_low (58.15 dB). Missed: sfdr over 8 seeds at
       ff_hot_low (59.47 dB on seed 2), settle over 8 seeds at ss_bcs_cold
       (0.1243 % worst, three seeds over 0.1 %) and sfdr at ff_wcs_hot_low
       (48.02 dB). The ss_bcs_cold error is a slow tail of the bias nodes
       vcn and vbn after the step (design failures, note 5.4). The three
       misses stand in signoff/pending.
     - make review-runs; signoff/pending
   * - R21
     - CI had no room for the drawn top level and the pseudo-differential
       version.
     - serious
     - The whole-circuit testbenches run at a largest step of 20 ps (30 ps
       for settle) with the input level held at 0.9 us (0.5 us for power),
       the model's sine part replaces its own sfdr run, and the model's
       transfer deck runs at 20 ps, each kept only within the asked
       tolerances at ss_hot and ff_hot (measurement code document, section 3).
       The first CI run with the drawn top level (clean clone of commit
       61f071b) took 165.4 CPU-minutes and 32 min 8 s. The CI run on a clean
       clone of commit 4efafe5, on the machine of this session, took
       88.9 CPU-minutes (user 87.9 plus sys 1.0) and 15 min 23 s on 8 cores.
       The two machines differ: its sfdr run at ss_hot took 167 s of wall
       time, where runs of that testbench took 184 s of CPU time alone on the
       earlier one, so the two counts do not measure the saving.
     - ``time`` of .ci/run, in the README
   * - R22
     - The input level is handed to the buffer exactly, so a driver's level
       error is nowhere reported.
     - minor
     - Held SFDR over the driver's level at ss_hot and at ff_hot_low,
       ``make review-runs`` on commit da4d9c9: at least 60 dB from about
       -45 to +35 mV about vcm at ss_hot and from about -15 to +45 mV at
       ff_hot_low, so about -15 to +35 mV at both. The datasheet gives the
       sweep and the output level at every corner.
     - datasheet, sections 3 and 4
   * - R23
     - The offset was given only against the replica node, and vhold - vin
       nowhere.
     - minor
     - The offset bench prints the held output and vhold - vin as well:
       354.4 mV at tt with a sigma of 1.21 mV over 30 fixed seeds, 274 to
       420 mV over the corners (drawn top level, commit 898feac).
     - make offset-seeds, make iin-corners
   * - R24
     - The device-voltage rows did not cite their source and left out the
       switch.
     - minor
     - The rows cite the SG13G2 process specification, section 2.1, and
       take the switch's gate-source, gate-drain and drain-source voltages
       into the same maxima, in the sfdr bench and in the bootstrap's own
       bench.
     - boot_vds and boot_vgs rows in signoff/cacfol.toml and
       signoff/bootstrap.toml
   * - R25
     - The rule tests' GDS cases were committed.
     - minor
     - ``tests/cases/make_rule_cases.py`` draws them into a temporary folder
       at test time, and the GDS files left the repository. The README's
       main command now installs the Python packages and builds the layout
       and its extraction on a fresh clone. Tried once so, on a fresh clone
       of commit 4efafe5 with an empty HOME: ``make sfdr`` drew and extracted
       every cell and printed 65.62 dB of SFDR at tt in 5 min 10 s. The
       other command, ``make test``, ran so in the CI run on the same
       commit.
     - pytest (tests/test_rules.py)
   * - R26
     - The datasheet left out three conditions of its figures: the driver's
       level filtered from vcm, steps 3.25 ns into hold, and the
       finger-merged extraction.
     - serious
     - Stated in the datasheet, sections 1, 3 and 4.
     - none
   * - P5
     - Listing the top cell would hide cacfol_core from testbenches that
       instantiate it alone, and the flat extraction renames inner nets.
     - serious
     - cacfol_core stays listed with its own extraction beside the top cell
       cacfol in signoff/cacfol.toml, so the model's noise deck still finds
       it. Inner probes use the flat names (xdut.xboot_top,
       xdut.xcore_xbias_vtop), and the top cell labels vout, gate and the
       four phases.
     - sfdr, offset and model benches on the drawn top level

6 Findings of the drawn top level
---------------------------------

The work that drew the bootstrap, the clock generator and the top level
raised the cases in the following table, each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - 19
     - Held SFDR at ff, 85 C and 1.08 V with wcs passives is 48.02 dB: Vtop
       follows the rppd corner and closes M1's headroom.
     - serious
     - Not mended; open in signoff/pending (design failures, note 5.8).
     - make review-runs
   * - 20
     - The vout-to-vhold coupling of 10.1 fF sits inside the switch: the
       switch drawn alone with its combs extracts 10.06 fF from source to
       drain, from the interleaved source and drain contacts of its 12
       fingers.
     - minor
     - Left as it is, because it scales with the switch's width. The
       feedthrough row holds it.
     - hold_feedthrough row
   * - 21
     - The bootstrap's k taken as V(gate) - V(vin_sw) over vdd is 0.88 at
       tt on the schematic, under the 0.9 that was asked, because the gate
       reaches k (vdd + vin_sw).
     - minor
     - The bootstrap's row judges k as V(gate) / (vdd + V(vin_sw)), as in
       architecture section 4, at least 0.9; the bench also prints the other
       ratio.
     - boot_k row of signoff/bootstrap.toml
   * - 22
     - With the bootstrap and clock generator drawn, held SFDR fell from
       62.78 to 60.90 dB at ss_hot (one run at 10 ps, commit 7817724).
       Neither drawn cell alone lowers it
       much (62.28 dB with only the bootstrap drawn, 63.20 dB with only the
       clock generator, 20 ps), both together give 60.93 dB. The drawn
       clock generator stretched the gap from phi_t's fall to phi_h's rise
       from 381 to 486 ps at ss_hot.
     - serious
     - The late-phase inverters of the clock generator are twice the
       minimum, which brings the gap to 417 ps at ss_hot and 168 ps at
       ff_cold (at least 150 ps), and held SFDR to 61.49 dB at ss_hot and
       62.02 dB at ff_hot with 1.08 V (from 60.69 dB), one run each on
       commit 61f071b. Design failures, note 5.9.
     - sfdr rows; gap rows of signoff/clockgen.toml


7 Review of the plan for the pseudo-differential version
--------------------------------------------------------

The plan review's findings that concern the pseudo-differential version
are given in the following table with their outcome. Its fifth finding, P5,
concerns the single-ended top level and is given in section 5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - P1
     - The bottom switch and the bootstrap kick vout inside the sampling
       window, and a level-dependent part of that kick stays in the held
       value.
     - serious
     - The bottom switch is 120 um with a 60 um dummy on phi_bb. phi_b falls
       from phi_t delayed by seven inverters (206 to 481 ps over the
       corners), after the phi_t kick, and the slices' phi_h rise a lead
       later (93 to 190 ps). The sfdr testbench prints vout_move_mv, vout's
       movement from phi_b's fall to the input switch's opening: 28.6 to
       48.6 mV on commit 70589ef. Fitted as a fixed kick, the input's slope
       and a term in the level, it leaves 0.3 mV peak to peak, so it does
       not limit the SFDR. Differential HD2 is -106 dBc or lower at every
       corner without mismatch (CI run on a clean clone of commit d86a2b0).
     - pd_sfdr, bp_lead and bp_return rows
   * - P2
     - The shared bias and clock generator were sized for one slice.
     - serious
     - A second follower load on vbn restores the reference loop's margin
       (design failures, note 6.1). Each slice has its own track and hold
       phase buffers in cacfol_pd_phases, behind the unchanged clock
       generator. The gaps are taken at each slice's bootstrap and the
       device voltages of both bootstraps and all four switches in the
       sfdr testbench, each a row of signoff/cacfol_pd.toml.
     - pd_pm_bias, pd_gap_track_hold, pd_gap_hold_track, pd_boot_vds and
       pd_boot_vgs rows
   * - P3
     - The 70 dB target needs each slice's third harmonic at or below
       -71 dBc.
     - serious
     - Each slice's HD3 is -70.37 and -70.22 dBc at ss_hot on the schematic,
       so the difference gives 70.31 dB there, the target met by 0.31 dB,
       and the 72 dB stretch row is missed at ss_hot. The other corners give
       72.17 to 85.46 dB. Under mismatch at ss_hot two of four seeds miss
       the target (69.53 and 68.95 dB), and so do three crossings (67.30 to
       68.44 dB). CI run on a clean clone of commit d86a2b0 and make
       pd-crossings on that commit; listed in signoff/pending.
     - pd_sfdr and pd_sfdr_stretch rows
   * - P4
     - The pseudo-differential rows alone nearly fill CI, and the planned
       fault could not be seen by a row.
     - serious
     - A pd_sfdr run took about 8.3 CPU-minutes and a pd_settle run about
       4.2 with the level held at 1.4 us, and CI took 207.9 CPU-minutes
       (commit 0edff78). The mismatch row runs 4 seeds in place of 8, with
       that reason in the row, pd_power is read from the pd_sfdr run, and
       the level is held at 1.0 us for sfdr and 0.9 us for settle (design
       failures, note 6.5). CI on a clean clone of commit d86a2b0 took
       184.6 CPU-minutes and 26 min 27 s on 8 cores. The timing
       rows come from a short transient of the phase generator and both
       bootstraps (about 17 s a corner). The fault pd_bottom_from_phi_hb
       feeds the bottom-plate delay's last stage from the slice's phi_hb
       and fails bp_lead at every corner (-162 to -369 ps, commit 19fbf41).
     - ``time`` of .ci/run; the fault's entry

8 Findings of the pseudo-differential version
---------------------------------------------

The work that built the pseudo-differential version raised the cases in the
following table, each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - 23
     - With two buffers on vbn the bias reference loop had 50.5 deg of
       phase margin at ff_hot (pd_loop on commit 96a3fa9).
     - serious
     - Mended by a second follower load in the pseudo-differential core,
       four times the bias block's own (design failures, notes 6.1 and
       6.5), which gives 84.3 deg at ff_hot.
     - pd_pm_bias row
   * - 24
     - In hold, each bottom switch's thermal noise reaches its floating top
       plate through the hold capacitor, 43 to 69 uV differential over the
       corners (pd_noise on commit 1fd2e06), which the single-ended circuit
       does not have.
     - minor
     - The SNR estimate includes it, and it is why the 60 dB target is
       missed at ss_hot and ff_hot while the 57 dB row is met. The noise is
       integrated to 20 GHz, so a quantizer with a narrower input bandwidth
       sees less.
     - pd_snr and pd_snr_stretch rows
   * - 25
     - The shared bias settled with a tail of about 130 ns at ss_hot, and
       the input level was not settled at 0.9 us.
     - serious
     - The testbenches held the level at 1.4 us at first, which took CI
       past 200 CPU-minutes. The larger follower load lets vbn settle, and
       the level is held at 0.9 us in the settle testbench, as in the
       single-ended testbenches, and at 1.0 us in the sfdr testbench, where
       one mismatch seed drifted at 0.9 us (design failures, note 6.5).
     - the level check of every whole-circuit testbench
   * - 26
     - phi_bb rises about 30 ps after phi_b falls, so the dummies' charge
       reaches vout through the floating bottom plate while the input
       switch still conducts, part of the 18 to 42 mV fixed kick of P1.
     - minor
     - Left as it is, because the kick does not depend on the level. A
       phi_bb that rises after the input switches open would remove it.
     - vout_move_mv of the pd_sfdr testbench
   * - 27
     - Supply power is 2.72 to 2.77 mW at the fast corners (commit
       70589ef), above the 2.6 mW that the row holds at tt.
     - minor
     - The row is stated at tt, as the single-ended one, where it is met.
       The datasheet gives the power at every corner.
     - pd_power row
   * - 28
     - A clock started on a circuit already powered overstresses the
       bootstraps' charge pump. The pd_sfdr deck of the CI run on commit
       91d8379 at ff_hot, changed to start from the operating point with
       vdd and iref at their final values and run for 300 ns outside CI,
       gives 1.714 V between boostb (2.43 V) and boost (0.72 V) on xmba and
       xmbb 0.44 ns after the clock starts, against the 1.65 V that the
       pd_boot_vgs row holds; 1.495 V at tt. The single-ended sfdr deck of
       the same run, on the extracted top cell, started so at ff_hot,
       gives 1.548 V, against 1.432 V
       with the supply ramp. At ff_cold that operating point did not
       converge. Every testbench ramps the supply with the clock running,
       so no row has seen this start.
     - serious
     - Not mended. From the operating point both boost nodes sit at vdd,
       and the first edges pull one below vdd and lift the other to 2.43 V
       before xmba and xmbb restore them (design failures, note
       6.6). It stands in signoff/pending as pd_clock_start_stress.
     - none yet
   * - 29
     - On the machine of this run, CI on a clean clone of commit 91d8379
       took 35 min 7 s and 246.5 CPU-minutes (35 min 31 s and 247.1 on
       commit d4f9551), against 26 min 27 s and
       184.6 CPU-minutes for commit d86a2b0 on the machine before, with
       the same figures. One pd_sfdr run at ss_hot took 501 s of CPU on
       this machine with seven other runs beside it on 8 cores, against
       the 7 to 8 CPU-minutes that the pd_sfdr_mismatch row's reason gives
       for the machine before.
     - serious
     - Not mended. The savings tried on the pd_sfdr testbench (measurement
       code document, section 5) either moved the held SFDR by more than
       0.3 dB or changed what the row measures. It stands in
       signoff/pending as ci_time_budget.
     - the CI time in the README
