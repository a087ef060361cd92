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
capacitors, which halved the reference loop's second pole. A copy of the
bias block's follower load in the core (xmdv) doubles the follower's current
and gm and puts that pole back where one buffer has it (design failures,
note 6.1). The clock generator's own phases drive only the slice buffers and
the bottom-plate path.
