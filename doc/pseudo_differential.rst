Cacfol pseudo-differential version
==================================

1 Design
--------

cacfol_pd is two slices of the single-ended track-and-hold, one for each
input, that share one bias block and one phase generator and are read
differentially by the quantizer. Each input swings 0.2 Vpp about vcm in
antiphase, so each buffer sees the single-ended circuit's swing and the
differential input is 0.4 Vpp. Even-order terms of the two slices cancel to
the degree that they match.

Each slice samples on the bottom plate of its own hold capacitor. The
capacitor's second plate (bot) returns to vss through a bottom-plate switch
of its own, an sg13_lv_nmos whose source and drain sit at vss, so its turn-off
instant and charge do not depend on the signal. The fall of its gate phase
phi_b is the sampling instant. The input switch opens a lead later, while bot
floats, so its channel charge sees a high impedance on the hold side. phi_b
then rises again and returns bot to vss for the quantizer's read. The two
bottom plates are separate nodes, because a shared one would freeze only the
sum of the two charges.

The buffer, bias, switch, bootstrap, hold capacitor and clock generator are
the single-ended circuit's cells, instantiated unchanged. The version is
built on schematic blocks, and its core is not drawn yet. The blocks are
listed in the following table.

=====================  ==================================================  ==========================================
Block                  Ports                                               Content
=====================  ==================================================  ==========================================
cacfol_pd              vdd vss vinp vinn vholdp vholdn clk iref vcm        core, two bootstraps, phase generator
cacfol_pd_core         vdd vss vinp vinn vholdp vholdn iref vcm voutp      one bias, two buffers, switches, hold
                       voutn gatep gaten phi_b phi_bb                      capacitors and bottom switches
cacfol_bottom_switch   bot g gb vss                                        120 um switch, 60 um dummy on phi_bb
cacfol_pd_phases       vdd vss clk phi_tp phi_tbp phi_hp phi_hbp phi_tn    clock generator, slice buffers, phi_b path
                       phi_tbn phi_hn phi_hbn phi_b phi_bb
=====================  ==================================================  ==========================================

The phase generator has one set of track and hold phases for each slice,
because each slice's bootstrap has final phase buffers of its own.

2 Phases
--------

The sequence of one sample is given in the following table.

=================================  ===============  ===============  =============================================
Event                              Bottom switch    Input switch     Effect
=================================  ===============  ===============  =============================================
track                              on               on               the top plate follows vout, bot is at vss
phi_t falls                        on               on               the bootstrap's input devices kick vout
phi_b falls, after the kick        opens            on               the hold capacitor's charge is frozen
phi_h rises, a lead later          open             opens            bot floats while the channel charge leaves
phi_b rises, once both are open    closes           open             bot returns to vss, the top plate to the sample
hold                               on               open             the quantizer reads vholdp - vholdn
=================================  ===============  ===============  =============================================

The clock generator's phi_t and phi_h feed separate buffers for each slice.
A slice's track phase passes through a pre-inverter and an 8/16 um driver.
Its hold phase is phi_h gated with its own delayed copy and driven by a
10/20 um inverter, so it rises late and falls with phi_h, and the
hold-to-track edge is not delayed. Most of that delay is an RC section of
4.9 kohm of rppd and 9 fF, whose delay grows less from ff_cold to ss_hot than
an inverter chain's.

phi_b is a three-input NAND of phi_t delayed by seven minimum inverters, the
inverted clock and the output of a return latch, buffered by a 24/24 um
driver. The latch is set once both slices' hold phases and phi_bb are high,
and the inverted clock clears it in track. phi_b therefore falls from the
delayed phi_t, returns once both input switches have opened, and stays high
across the hold-to-track edge. phi_bb is phi_b inverted, so the dummies
switch just after the main switches.

3 Shared blocks
---------------

The bias block's vbn carries both buffers' sink gates and bypass
capacitors, which halved the reference loop's second pole. A follower load
in the core (xmdv), four times the bias block's own, raises the follower's
current and gm fivefold, puts that pole above where one buffer has it and
lets vbn settle from the start-up within 0.9 us (design failures, notes 6.1
and 6.5). The clock generator's own phases drive only the slice buffers and
the bottom-plate path.

4 Crossings
-----------

``make pd-crossings`` runs the version's short testbenches at ff, 85 C and
1.08 V and against the passives' corners, the sfdr testbench at ff, 85 C and
1.08 V, with 0.12 V on each input at ss_hot and ff_hot, and with both inputs
20 mV above vcm at ss_hot, one run each and outside CI
(``crossings/pd_crossings.toml``). The results on commit d86a2b0 are given
in the following table.

=========  ==================  ===============  =========  ===============  ===================  =============
bench      case                figure           value      limit            row                  status
=========  ==================  ===============  =========  ===============  ===================  =============
pd_timing  ff_hot_low          bp_lead_ps       110.9      at least 50 ps   bp_lead              met
pd_timing  ff_hot_low          bp_return_ps     355.3      at least 50 ps   bp_return            met
pd_loop    ff_hot_low          pd_pm_bias_deg   84.41      at least 55 deg  pd_pm_bias           met
pd_loop    ff_hot_low          pd_pm_track_deg  62.54      at least 55 deg  pd_pm_track          met
pd_loop    ff_hot_low          pd_pm_hold_deg   73.4       at least 55 deg  pd_pm_hold           met
pd_noise   ff_hot_low          pd_snr_db        58.92      at least 57 dB   pd_snr               met
pd_settle  ff_hot_low          error_pct        0.002022   at most 0.1 %    pd_settling          met
pd_settle  ff_hot_low          feedthrough_pct  2.935e-05  at most 1 %      pd_hold_feedthrough  met
pd_sfdr    ff_hot_low          sfdr_db          67.3       at least 60 dB   pd_sfdr              met
pd_timing  ss_bcs_cold         bp_lead_ps       144.3      at least 50 ps   bp_lead              met
pd_timing  ss_bcs_cold         bp_return_ps     554.9      at least 50 ps   bp_return            met
pd_loop    ss_bcs_cold         pd_pm_bias_deg   92.03      at least 55 deg  pd_pm_bias           met
pd_loop    ss_bcs_cold         pd_pm_track_deg  66.56      at least 55 deg  pd_pm_track          met
pd_loop    ss_bcs_cold         pd_pm_hold_deg   76.89      at least 55 deg  pd_pm_hold           met
pd_settle  ss_bcs_cold         error_pct        0.02009    at most 0.1 %    pd_settling          met
pd_settle  ss_bcs_cold         feedthrough_pct  3.572e-06  at most 1 %      pd_hold_feedthrough  met
pd_timing  ss_bcs_hot          bp_lead_ps       138.2      at least 50 ps   bp_lead              met
pd_timing  ss_bcs_hot          bp_return_ps     571.8      at least 50 ps   bp_return            met
pd_loop    ss_bcs_hot          pd_pm_bias_deg   85.42      at least 55 deg  pd_pm_bias           met
pd_loop    ss_bcs_hot          pd_pm_track_deg  64.73      at least 55 deg  pd_pm_track          met
pd_loop    ss_bcs_hot          pd_pm_hold_deg   75.3       at least 55 deg  pd_pm_hold           met
pd_settle  ss_bcs_hot          error_pct        0.01817    at most 0.1 %    pd_settling          met
pd_settle  ss_bcs_hot          feedthrough_pct  1.461e-05  at most 1 %      pd_hold_feedthrough  met
pd_timing  ff_wcs_cold         bp_lead_ps       130.6      at least 50 ps   bp_lead              met
pd_timing  ff_wcs_cold         bp_return_ps     227.6      at least 50 ps   bp_return            met
pd_loop    ff_wcs_cold         pd_pm_bias_deg   87.93      at least 55 deg  pd_pm_bias           met
pd_loop    ff_wcs_cold         pd_pm_track_deg  63.81      at least 55 deg  pd_pm_track          met
pd_loop    ff_wcs_cold         pd_pm_hold_deg   75.34      at least 55 deg  pd_pm_hold           met
pd_settle  ff_wcs_cold         error_pct        0.01048    at most 0.1 %    pd_settling          met
pd_settle  ff_wcs_cold         feedthrough_pct  1.229e-05  at most 1 %      pd_hold_feedthrough  met
pd_timing  ff_wcs_hot          bp_lead_ps       125.1      at least 50 ps   bp_lead              met
pd_timing  ff_wcs_hot          bp_return_ps     248        at least 50 ps   bp_return            met
pd_loop    ff_wcs_hot          pd_pm_bias_deg   88.56      at least 55 deg  pd_pm_bias           met
pd_loop    ff_wcs_hot          pd_pm_track_deg  63.11      at least 55 deg  pd_pm_track          met
pd_loop    ff_wcs_hot          pd_pm_hold_deg   74.88      at least 55 deg  pd_pm_hold           met
pd_settle  ff_wcs_hot          error_pct        0.03106    at most 0.1 %    pd_settling          met
pd_settle  ff_wcs_hot          feedthrough_pct  4.002e-05  at most 1 %      pd_hold_feedthrough  met
pd_sfdr    ss_hot amp=0.12     sfdr_db          67.78      at least 60 dB   pd_sfdr              met
pd_sfdr    ff_hot amp=0.12     sfdr_db          none       at least 60 dB   pd_sfdr              failed to run
pd_sfdr    ss_hot offset=0.02  sfdr_db          72.47      at least 60 dB   pd_sfdr              met
=========  ==================  ===============  =========  ===============  ===================  =============

Every row is met at the crossings. The run at ff_hot with 0.12 V on each
input is listed as failed, because it exited with status 1: signoff judged
the pd_power row, which is stated at tt, at that corner (2.78 mW). It
printed 68.44 dB of held SFDR, which meets the 60 dB row. The design
target of 70 dB is missed at three crossings: 67.30 dB at ff, 85 C and
1.08 V, 67.78 dB with 0.12 V on each input at ss_hot and 68.44 dB at ff_hot.
Each is set by the slices' third harmonic (-67.2 to -68.8 dBc), as design
review P3 expected. With both inputs 20 mV above vcm at ss_hot the held
SFDR is 72.47 dB, and the held common mode moves from 0.621 to 0.641 V.
