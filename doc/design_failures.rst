Cacfol design failures
======================

Each note gives a failure met while the first cut was designed, its cause and
its fix. All runs were schematic simulations in ngspice.

1 Buffer and bias
-----------------

1.1 M1 at minimum length
   Static HD2 of the buffer was -47 to -56 dBc. gds1 was about 5 % of G and
   varied by 1.5 times over the swing. M1 was lengthened to 0.5 um, which
   brought gds1 to about 1.5 % of G.

1.2 M2 at minimum length in the plain follower
   VSG2 spread by 0.28 V from ff_hot to ss_cold, more than the headroom
   window allows. M2 went to 0.25 um. The level-shifted buffer of note 1.8
   later returned it to 0.13 um, where the shift absorbs the spread.

1.3 M1 at 600 um by 1 um
   Its gate capacitance on vout dropped the track phase margin to 42 deg with
   2 pF of Cx. M1 was cut to 300 um by 0.5 um and Cx raised to 3.5 pF in the
   plain follower.

1.4 Replica sink without a cascode
   The replica current moved by 10 % over the corners and undid the corner
   tracking of the Vtop resistor. A cascode on vcn was added.

1.5 Sink at an inversion coefficient near 5
   The sink cascode went into triode at ss_hot and HD2 reached -39 dBc. The
   sink width was doubled.

1.6 Kick into the sink gates
   At each track start node x moved by about 0.15 V and coupled through the
   sink's gate capacitance into vcn (58 mV) and vbn (14 mV), whose bias
   drivers recover over tens of ns. Settling error was 1.97 % at tt. Bypass
   capacitors of 1.35 pF on vbn and vcn brought it to 0.66 %.

1.7 Plain follower with no headroom window
   In a scratch deck with the switch held on, HD2 of vhold was -39 dBc at tt and stayed
   near -53 dBc for every Vtop, at 9.2 MHz as at 37 MHz and at a 1.5 V
   supply, while the static transfer gave -75 dBc. M2 sat at a VSD of
   0.295 V against a saturation voltage of 0.312 V, so node x carried a
   harmonic 13 dB below its swing, and the x-node capacitance turned it into
   a harmonic current through M1. A larger Vtop only moved M1 into triode at
   the bottom of the swing. The plain follower leaves VSG2 - 2A for both
   devices, which is less than they need, so the level-shifted follower
   replaced it (note 1.8).

1.8 Fixed level shift
   A shift from a mirrored current put the sink drain at 0.08 V at ss_cold
   and the sink collapsed. The shift now follows V(g2) through a replica of
   M2, so it is 0.16 V at ss_cold and 0.27 V at ff_hot.

1.9 Slow shifter pole with a large M2
   With M2 at 72 um by 0.25 um, the shift resistor and M2's gate gave a pole
   near 300 MHz and the track phase margin fell to 47 deg. M2 at 0.13 um has
   a quarter of the gate area for the same saturation voltage.

1.10 Slow start-up of vcn
   With the bypass of note 1.6, vcn reached its final value within 0.5 mV
   only after about 500 ns, because its diode runs at 2.7 uA. The whole-circuit
   testbenches read vcm after a 600 ns start-up run and refuse to go on when
   vcm still moves by more than 0.5 mV over the last 50 ns.

1.11 Noise of the bias reference loop
   The first level-shifted cut gave 51.1 dB of SNR at ff_hot. The largest
   term (117 uV at vout) came from the bias reference, whose follower loop
   peaked near 100 MHz, and the 15 x sink copied it into the buffer's band.
   A 2.4 pF capacitor with a 7.8 kohm zero resistor on iref now makes iref
   the dominant node, and the term fell to 29 uV. Removing the vbn bypass to
   move the poles instead raised it to 130 uV.

1.12 Shifter noise in series with M2's gate
   The shifter current noise times Rls, and Rls itself, reached vout near the
   loop's unity gain (111 uV and 63 uV at ff_hot). A 1 pF bypass across Rls
   and source resistors on the shifter and its replica brought them to 23 uV
   and 20 uV. The bypass alone left SNR at 53.4 dB while the bias loop still
   peaked.

1.13 Longer M1 for static HD2
   M1 at 0.7 um and 1.0 um, with W/L kept, gave -64.3 and -66.1 dBc of
   static HD2 at ff_hot for twice and four times the gate area. The second
   harmonic follows M1's drain-source voltage at the bottom of the swing
   (-60.8 dBc at 0.27 V, -64.1 at 0.30 V, -70.2 at 0.41 V) more than its
   length, so M1 stays at 0.5 um.

1.14 Larger level shift for static HD2
   Rls at 1.5 times gave -70.2 dBc at ff_hot, but the shift scales at every
   corner and leaves the sink no room at ss_cold. A shift that grows faster
   than V(g2) (a 50 kohm resistor from vdd into the replica node, Rls at
   3.4 kohm) met -71.0 dBc at ff_hot with SNR, phase margin, bandwidth ratio
   and power held, but held-sample SFDR at tt fell to 58.7 dB with HD2 at
   -58.7 dBc. The cause inside the held samples was not found, and the
   change was taken out. The static HD2 row stays unmet.

1.15 Held SFDR at the slow corners with the 36 um M2
   With M2 at 36 um the held samples gave 57.3 dB at ss_hot and 57.5 dB at
   ss_cold, although the buffer's static and track HD2 were near -63 dBc.
   Near Nyquist the hold capacitor pulls vout by up to 0.2 V at track start,
   M2 must supply the recharge, x dips by about 0.11 V and drags d1 down,
   and the sink's cascode falls to about 0.05 V. M2's output conductance
   also rises from 0.32 to 0.48 mS over the swing and puts a quadrature
   harmonic on x. M2 at 72 um with the shift retuned (Rls 2.1 kohm) and d1
   kept at its old level gives 62.5 dB at ss_hot and 61.1 dB at ss_cold.

1.16 Larger shift with the 36 um M2
   Rls at 16 um with the narrow M2 brought static HD2 at ss_hot to
   -75.4 dBc, but held SFDR in a scratch deck fell from 57.3 to 55.9 dB,
   because d1 sat 0.05 V lower and the sink had no room when x dipped at
   track start. M2 was widened first, and d1 kept where it was.

1.17 Longer M2
   M2 at 56 um by 0.2 um has a lower threshold, which cut VSG2 by 18 mV and
   VSD1 with it (static HD2 -61.9 dBc at ss_hot), and x kept its harmonic.
   M2 stays at 0.13 um.

1.18 Wide M2 with the whole shifter doubled
   Doubling the shifter with M2 took about 100 uA of Ils from Ib (525 uA
   left at ss_hot), and held SFDR was 59.0 dB in a scratch deck. The shifter
   source stays at 7.7 um and the shift is set by Rls.

1.19 Wide M2 with the first bypass and Cx
   With the 1 pF bypass and 2.4 pF Cx the wider M2's larger gm brought SNR
   at ff_hot to 56.85 dB. A 1.9 pF bypass and 2.9 pF Cx give 57.36 dB and
   bring the track phase margin back above 60 deg. With Rls at 18 um, d1 was
   too low at ss_cold (59.9 dB), so Rls is 16 um.

1.20 Vtop moved for the slow cold corner
   Held SFDR at ss_cold rose from 60.9 to 62.0 dB with xrtop at 60 um, but
   fell to 59.5 dB at ss_hot, and xrtop at 72 um gave 59.1 dB at ss_cold and
   61.9 dB at ss_hot. The two slow corners want opposite shifts of Vtop, and
   the rppd resistor has almost no temperature coefficient to separate them.
   xrtop stays at 66 um and the sink's cascode gate was moved instead
   (note 1.25).

1.21 Sink current changed by the mirror ratio
   With 54 sink fingers (10 % less current) held SFDR at ss_cold was 63.0 dB,
   but the settling error at ss_hot grew from 0.078 to 0.123 %. SFDR fell to
   60.4 dB at ss_hot with 66 fingers and to 60.4 dB at ss_cold with 72,
   because the larger VSG2 lowers d1 and squeezes the sink. The ratio stays
   at 15.

1.22 Wider sink fingers
   Sink, reference and replica fingers at 7 um raised held SFDR at ss_cold by
   0.8 dB, but the larger gate load slowed vcn, and the whole-circuit
   testbenches stopped with vcm still moving by 0.33 mV at ss_hot. The
   fingers stay at 5 um.

1.23 Level shift changed at ss_hot
   Rls at 17.6 um and 14.4 um gave 61.6 and 62.3 dB of held SFDR at ss_hot
   against 62.5 dB at 16 um. The larger shift lowers d1 into the sink's
   cascode, the smaller one takes drain-source voltage from M1. Rls stays at
   16 um.

1.24 M2 at 96 um
   Held SFDR at ss_hot fell to 62.0 dB with HD3 at -67.1 dBc. M2 at 84 um
   gave 62.8 dB there before the cascode gate was moved.

1.25 Sink cascode short of room when hot
   At ss_hot the sink's cascode had 0.11 V while its lower device had
   0.14 V, and at ss_cold the lower device had 0.074 V while the cascode had
   0.14 V. Mcn's strong-inversion overdrive raises vcn with temperature faster
   than the sink's gate voltage falls. Mcn at 1.5 um wide lowers vcn, and held
   SFDR went from 62.5 to 64.7 dB at ss_hot and from 60.9 to 63.6 dB at
   ss_cold (with M2 at 84 um), while the settling error at ss_hot fell to
   0.054 %.

1.26 Loop damping and bias filters for noise
   Cx and the shift bypass at 56 um and 50 um, the vbn bypass at 42 um and
   Ci at 56 um gave 58.1 dB of SNR at ff_hot but cost about 2 dB of held SFDR
   at ss_hot, and the larger Ci and vbn bypass slowed the reference loop until
   the start-up guard stopped the sfdr testbench at ss_hot (vcm moving by
   0.13 mV). Cx and the shift bypass are at 50 um, the vbn bypass at 42 um
   and Ci is kept at 40 um.

1.27 M2 at 84 um at the fast hot crossing
   With M2 at 84 um and the changes of notes 1.25 and 1.26, held SFDR met
   63 dB at every corner (63.2 dB worst, ss_hot), but at ff, 85 C and 1.08 V,
   inside the specified ranges, it was 58.7 dB against 61.1 dB with 72 um.
   The wider M2 lowers VSG2 and takes drain-source voltage from M1, which has
   least room at the fast hot corner. M2 is back at 72 um, which gave 61.7 dB
   at that crossing and 62.7 dB at ss_hot (schematic with estimated loads).

2 Switch, bootstrap and clock generator
---------------------------------------

2.1 Cascode pull-down alone at the hold edge
   At the ff corners the gate sits near 2.3 V in track, so the cascode saw up
   to 1.6 V from drain to source when it pulled first. The bottom plate is now
   pulled down first on phi_h, so the gate has dropped before the cascode
   pulls.

2.2 Bottom-plate NMOS gated by the switch gate
   It stayed on while the bottom plate was pulled down, shorted vin_sw and
   gave a 200 mV hold step. A PMOS with its well on vin_sw replaced it.

2.3 Bottom plate below vss at track start
   When the gate charged from the top plate, the bottom plate went to
   -0.45 V and overstressed two devices. A series clamp on phi_t and a delayed
   phi_tb holds it at vss for three gate delays.

2.4 Floating middle node of the pull-down
   It was coupled 0.2 V above vdd. It is now driven from the enable node and
   phi_h.

2.5 Short clock chain
   With two inverters in the clock generator, the bottom-plate PMOS turned off
   after phi_h, and HD2 reached -50 dBc. A local NAND enable turns it off
   directly on the fall of phi_t.

2.6 Booster clocked from phi_h and phi_hb
   Both booster nodes were high together and the cross-coupled devices reached
   1.63 V gate to source. The second booster capacitor is clocked by phi_t,
   which never overlaps phi_h.

2.7 Kick from the bottom-plate PMOS
   Its gate and channel charge reached vin_sw as the switch closed, and the
   sagging enable let it conduct again, so the hold step depended on the
   signal (SFDR 59 dB at tt with an ideal source). The PMOS was cut to 16 um,
   a wider NMOS carries the low levels, and the enable pull-up was widened.

2.8 Bottom-plate NMOS gated by phi_t
   Once widened, it lifted the bottom plate inside the clamp window and the
   top-plate PMOS reached 1.56 V from drain to source at ff_cold. It is now
   gated by the inverse of the enable.

2.9 Bottom-plate undershoot after 2.8
   The bottom plate went to -0.19 V at track start and the input PMOS saw
   1.56 V from gate to drain. The clamp devices were doubled.

2.10 Middle node kicked above vdd
   Releasing the pull-up of the middle node on the phi_h edge coupled it to
   1.58 V. A 4 um pull-up and 74 fF on the node hold it below 1.5 V.

2.11 Dummy switch on vhold
   A half-size NMOS dummy driven by phi_h made HD2 1.7 dB worse, because it
   sits near threshold and adds curvature of the same sign. It was removed.

2.12 Gate left to the bottom plate at the slow corners
   The bottom plate can only pull the gate down to about k vdd, which at
   ss_cold lies just below the level where the switch opens at the bottom of
   the swing. The switch then opened in the slow tail of the fall, 5.7 ps
   earlier at the top of the swing than at the bottom, and held-sample HD2
   with an ideal source was -64 dBc. The lower cascode device was widened to
   28 um so that the cascode sets the gate slope at the opening instant, and
   the gate now falls in 65 to 75 ps at the slow corners.

2.13 Cascode pull-down too strong
   With a 40 um lower device the cascode dragged the top plate, and through
   the boost capacitor the bottom plate, below vss through the top-plate
   PMOS, so its gate node fell to -0.18 V and a device reached 1.499 V at
   ff_cold. 28 um was kept.

2.14 Floating NAND and top-plate gate nodes
   The middle node of the enable NAND was pulled to -0.16 V by the fall of
   the delayed phase, which put 1.48 V across one device, and the gate of the
   top-plate PMOS overshot vdd at track start. 24 fF and 16 fF on the two
   nodes hold them, and every bootstrap device now keeps at least 40 mV of
   margin on a supply ramp at ff_cold.

2.15 Short gap from phi_t to phi_h at the fast corners
   At ff_hot the bottom-plate devices kick vin_sw when phi_t falls, and the
   114 ps before phi_h rose were too short for the source to recover, so the
   held value depended on the level (-64.9 dBc with an ideal source). Two
   inverters in the phi_t input of the hold NOR widen only that gap, to
   171 ps at ff_hot, and HD2 there is -69.0 dBc.

2.16 Wider switch at ss_cold
   A 110 um switch gave -64.2 dBc at ss_cold instead of an improvement,
   because the limit there is the opening with a moving input and not the
   change of Ron over the swing. The switch stays at 70 um.

2.17 Switch width and the track-start kick
   Narrower switches raised held SFDR at ss_cold (62.7 dB at 50 um and
   63.6 dB at 40 um, from 60.9 dB at 70 um) but cost 0.4 dB at ss_hot, and
   40 um took the settling error at ss_hot from 0.078 to 0.108 %, because Ron
   adds to the settling time constant. The switch is 60 um.

3 Testbenches
-------------

3.1 No operating point for the whole circuit
   The bootstrap leaves nodes with no DC path, and the first sfdr run at
   tt found vcm at 0 V after every gmin and source stepping failed. The
   whole-circuit testbenches now start from a supply ramp and take the input
   level from a start-up transient.

3.2 Plot scope in ngspice
   Each analysis opens a new plot, so a vector made after one analysis is gone
   after the next, and references by plot name shift as analyses are added.
   Values that cross analyses are kept as ngspice variables.

3.3 Input level set once from a start-up run
   The sine was moved to the vcm level read at the end of a 600 ns start-up
   run, then started again from a new supply ramp. At ss_cold vcm had not
   settled by then, so the input sat off the level the buffer expected. The
   driving stage now follows vcm through a 100 ns RC filter in a single run.

3.4 Start-up guard on point values of vcm
   The first guard of the tracking driver compared vcm at two instants and
   stopped the sfdr run at tt with a 0.19 mV difference. Most of it was
   signal ripple that the sink gates carry into the replica, not drift. The
   level of vin, which follows vcm through the filter, still settled by
   0.24 mV during the first 16 samples of a record started at 1 us, and the
   held samples showed this as a ramp with bin 1 at -60.6 dBc. The record
   now starts at 1.5 us, and the guard compares the mean of vcm over two
   windows before the level is held (note 3.5). Windows of 16 clock periods
   still stopped the run at ss_hot with 117 uV, which a saved trace showed
   to be signal ripple again. Windows of 6 sine periods (13 clock periods)
   read 4.6 uV on the same trace.

3.5 Input steps returned through the level filter
   With the level filter closed during the record, the settle testbench at
   tt with 8 mismatch seeds gave 0.085 to 0.204 % of error. Each step of x
   kicked the replica through the sink's cascode gate, vcm moved, and the
   filter carried the move back to the input within the 100 ns between the
   step and the settled sample. A bench switch now opens the filter before
   the record and holds the level. The same seeds, with the buffer of notes
   1.11 and 1.12, give 0.004 to 0.018 %.

3.6 Operating point of the loop bench at ss_cold
   With the 72 um M2 the loop bench at ss_cold found no operating point by
   gmin or source stepping within ngspice's default 100 iterations, and
   fell back to a transient operating point, which signoff notes as a node
   that may float. With 500 iterations, dynamic gmin stepping reaches the
   operating point directly, and the phase margins are the same (63.86 deg
   track, 77.20 deg hold, ``signoff sim signoff/cacfol.toml loop --corner
   ss_cold``, schematic).

3.7 Slow level filter with a short start-up
   With the input level held at 0.95 us in place of 1.45 us, the guard
   stopped the power testbench at tt (0.38 mV of drift) and the sfdr
   testbench at ss_cold (0.51 mV). The level filter's capacitor starts at
   0 V, and the loop from the input level through the buffer's kicks into
   vcm and back through the filter stretched the 100 ns filter to about
   135 ns per e-fold, so the drift fell below 0.1 mV only after 1.1 us (a
   1.45 us trace of the power testbench, tt and ss_cold, schematic). A
   20 ns filter (0.2 pF) settles with vcm itself: 0.03 mV of drift at
   ss_cold with the level held at 0.95 us. Every whole-circuit testbench now
   holds it at 1.0 us.

3.8 Per-device noise of the kit's OSDI devices
   The integrated plot (noise2) of ngspice-45 gave M1 a device total of
   164 uV at ff_hot against 95.5 uV for the whole circuit. For OSDI devices
   the device total shares its storage with the input-referred integral of
   the device's first noise source, so it holds neither figure. The densities
   of the noise1 plot are correct, so the noise testbench writes them to
   noise.raw and measure.noise integrates them by contributor. The groups add
   up to the .noise total within 0.03 %.

3.9 Bench wire loads written as plain elements
   The extracted loads first went into the block testbenches as ``cw_vout
   vout vss cparasitic c=...``, and every block testbench stopped with
   ngspice's "unknown parameter (cparasitic)", because the PDK's cparasitic
   is a subcircuit. The instances now start with x. A single loop, noise,
   bwratio and window run at one corner each found it before CI.

3.10 Replica node probed by its schematic path
   With the core simulated from its extraction, the offset testbench stopped
   with "no such vector as v(xdut.xcore.xbias.vtop)", because the extracted
   netlist is flat and names that node xbias_vtop. The testbench now probes
   v(xdut.xcore.xbias_vtop); at tt it gives -24.2 mV between the held value
   and the replica's prediction (extracted core, one run, not a row).

3.11 Level guard at other input frequencies
   The start-up guard compared the mean of vcm over two windows of six
   periods of 36.875 MHz. At 9.375 MHz those windows held no whole number of
   the tone's periods, its ripple moved the two means apart, and the sfdr
   testbench stopped with vcm "still moving by 0.17 mV". Windows of whole
   tone periods placed back to back then failed at 3.125 MHz, because one
   320 ns period reached back into the start-up. The sfdr testbench now
   declares its tone (.csparam tone), each window holds whole periods of it,
   and the windows stay 163 ns apart. With no tone, or at 36.875 MHz, the
   guard is as before. Found by the held-SFDR runs against input frequency
   (make sfdr-frequency), one run a frequency at tt.

4 Model
-------

4.1 Tone window ending in a level step
   The first model bench read each tone level's samples up to the moment the
   level changed. The last sample's hold phase then held the 80 mV level
   step, which reached vhold through the open switch (about 0.3 mV) and
   pulled the phase fit at the 0 and +80 mV levels by up to 3 ps. The model
   then predicted 74.5 dB of SFDR at ff_hot against 68.9 dB from the
   transistors, 5.6 dB apart (one signoff sim run of the model bench at each
   corner). Each window now ends 10 ns before its level changes, and the
   same waveforms refitted give errors of 0.2 to 2.1 dB over the five
   corners.

4.2 Static error applied to the undelayed input
   The first equation added P(x(tn)) to Av x(tn - tau). The fit of a
   synthetic record made with the same equation then missed d1 by 5 %,
   because P's linear share at a tone level has no delay while Av's has.
   In the circuit the static error acts on the delayed signal, so P now takes
   the same late input as the gain.

5 Drawn bootstrap, clock generator and top level
------------------------------------------------

5.1 Metal2 notches beside the bootstrap's vdd via stacks
   The first build of the bootstrap failed DRC on M2.b with a 0.2 um Metal2
   space at (89.355, 44.2). Via stacks placed every 4 um on the vdd ring
   left notches beside the PMOS source combs. Stacks now stand only at the
   ring's corners, and Via2 lands straight on the vdd source combs.

5.2 Risers one pitch apart taken as crossing
   The bootstrap script's riser allocator compared riser positions exactly
   and refused two risers one pitch apart, because of floating-point
   rounding. The comparison now allows 0.01 um.

5.3 No operating point in the clock generator's bench
   With the supply ramp starting at 0 V the bootstrap that loads the
   generator leaves floating nodes, so ngspice fell back to a transient
   operating point. The bench now starts from 0 V with uic, and the ff_cold
   gaps did not change.

5.4 Slow tail of the held value at ss with bcs passives and -40 C
   Over 8 fixed seeds the settling error at this crossing reached 0.1243 %
   (seed 6), and three seeds exceeded 0.1 % (make review-runs on commit
   da4d9c9, extracted core). The held samples after the step on seed 3 read
   -0.103, -0.017, +0.004, +0.005 and +0.002 % of the step, so the error is
   a tail over about five periods, not the loop's settling. The step moves
   d1 by 17 mV, and vcn moves by -1.07 mV and vbn by +0.48 mV. By hand,
   about 90 fF of gate-drain capacitance of the 300 um sink cascode on the
   1.35 pF of the vcn bypass gives 1.1 mV, so that coupling is the likely
   path; it was not isolated in a run. Both nodes recover over about 40 ns,
   vbn through the reference loop with an overshoot. The sink
   current follows them and moves vout by 0.11 mV. With wcs passives at
   ss_cold the tail is smaller and has no overshoot (worst seed 0.0858 %).
   Not mended: a larger vcn bypass or a stiffer vcn source would cut the
   kick or its recovery time, and is left open in ``signoff/pending``.

5.5 Held SFDR under mismatch at ff, 85 C and 1.08 V
   One of 8 fixed seeds gave 59.47 dB of held SFDR, with HD2 as the
   largest spur, against 62.07 dB for the nominal run (make review-runs on
   commit da4d9c9). The cause is M1's headroom at the bottom of the swing,
   as for buffer_static_hd2_low_supply. Not mended, and left open in
   ``signoff/pending``.

5.6 Top-level placement lost its selection
   The first top-level script left the bootstrap at the bottom edge, where
   it overlapped the clock generator, and LVS then shorted vdd to vss and
   clk. The move that raises the bootstrap was given its target through a
   procedure that cleared the selection before the move ran. The target is
   now computed first.

5.7 Labels looked up in read-only cells
   Loading each read-only leaf cell and searching it for a label returned
   the box of an earlier search for two of the three cells. The top script
   now finds every pin by its path from the top cell (xboot/gate), after
   the cells are placed.

5.8 Buffer window closed by wcs resistors at ff and 1.08 V
   Held SFDR at ff, 85 C and 1.08 V with wcs passives was 48.02 dB
   (HD2 -48.02 dBc), against 62.07 dB with bcs passives at the same point and
   64.44 dB with wcs passives at 1.32 V (make review-runs on commit da4d9c9,
   extracted core). The window bench at that crossing gives Vtop 0.463 V
   against 0.386 V with bcs passives, and 0.156 V of drain-source voltage on
   M1 at the bottom of the swing against 0.224 V. Vtop is 12.5 uA, copied from
   the reference, in the rppd resistor xrtop, so it follows the
   resistor corner while M2's gate voltage, which sets the other side of the
   window, follows the transistors. Not mended: the window needs a Vtop that
   does not ride on the resistor corner, or more supply. The case is left
   open in ``signoff/pending``.

5.9 Held SFDR lost to the drawn clock generator's gap
   The whole extracted top level gave 60.90 dB of held SFDR at ss_hot
   against 62.78 dB with the bootstrap and clock generator as schematics,
   and 60.69 dB at ff, 85 C and 1.08 V against 62.07 dB. The extracted clock
   generator alone gave 63.20 dB at ss_hot and the extracted bootstrap alone
   62.28 dB, so neither wiring by itself explains the loss. The drawn clock
   generator's wiring on tlateb and tlate, driven by minimum inverters,
   stretches the gap from phi_t's fall to phi_h's rise from 381 to 486 ps at
   ss_hot. Doubling both late-phase inverters brings it to 417 ps there and
   168 ps at ff_cold, and the held SFDR to 61.49 and 62.02 dB (one run each,
   commit 61f071b). The mechanism in the gap, where the switch gate no longer
   follows vout, was not isolated in a run.


6 Pseudo-differential version
-----------------------------

6.1 Bias reference loop with two buffers on vbn
   With both buffers' sink gates and bypass capacitors on the shared vbn,
   the reference loop's phase margin fell to 50.5 deg at ff_hot, 55.7 deg
   at ss_hot and 56.7 deg at tt (pd_loop bench on commit 96a3fa9, one run a
   corner). vbn's capacitance doubled while the reference follower still ran
   at about 2 uA, so its second pole halved. A copy of the bias block's
   follower load in the pseudo-differential core (xmdv) doubled the
   follower's current and gm and restored 64.8 deg at ff_hot and 70.3 to
   76.3 deg elsewhere (commit 1fd2e06), with no shared cell changed. Note
   6.5 then made that load four times the bias block's own.

6.2 Planted phase fault with no figure
   The first phase generator returned phi_b from a delayed copy of phi_h.
   With the planted fault applied, phi_b then never fell, and the timing
   bench stopped on a missing crossing, which signoff counts as no catch.
   phi_b now returns from a latch that is set only once both slices' hold
   phases and phi_bb are high, so phi_b always falls and returns, and the
   fault reads as a negative lead (-162 to -369 ps, commit 19fbf41).

6.3 Lead spread of a plain inverter delay
   With an inverter chain delaying the slices' phi_h, the lead from the
   bottom switch's opening to the input switches' was 71 ps at ff_cold and
   175 ps at ss_hot, because the chain's delay grows by 2.5 times from
   ff_cold to ss_hot. Most of that delay is now an RC section of rppd and
   MIM, whose delay grows less, and the lead is 100 to 190 ps.

6.4 Slow track edge of the slices
   Driving each slice's phi_t from the clock generator's phi_tb, a small
   inverter at a fan-out of eight, gave a fall time of about 130 ps. Each
   slice now has its own pre-inverter ahead of its track driver.

6.5 Input level not settled at 0.9 us
   Every pseudo-differential sfdr and settle run stopped on the level check
   with the level held at 0.9 us (0.34 mV of drift at tt), and at 1.2 us
   still at ss_hot (0.67 mV, commit 472a22e). The shared bias block's vbn
   and iref settled with a tail of about 130 ns at ss_hot, because the
   follower's small current discharges vbn's doubled capacitance after the
   start-up. Holding the level at 1.4 us passed, but took CI to
   207.9 CPU-minutes (clean clone of commit 0edff78). xmdv at four times the
   bias block's load (w=4u) raises the follower's current fivefold, and with
   the level held at 0.9 us the drift is at most 0.05 mV at the five corners
   (pd_settle, one run a corner on commit 0edff78 with that change, against
   1.0 mV at ss_hot with the earlier load). The bias loop's margin rose to
   84.3 deg at ff_hot and more elsewhere. One mismatch seed at ss_hot then
   still drifted by 0.14 mV in CI (commit 1354397), so the sfdr testbench
   holds the level at 1.0 us, where all four seeds pass (commit d86a2b0).

6.6 Charge pump overstress when the clock starts on a powered circuit
   The pd_sfdr deck of the CI run on commit 91d8379, started from the
   operating point with vdd and iref at their final values in place of the
   supply ramp, gave boot_vgs_max_v of 1.714 V at ff_hot, against 1.65 V
   allowed and 1.451 V with the ramp. The run of 300 ns that printed each
   device's largest voltage put it on xmba and xmbb 0.44 ns after the clock
   starts, between boostb at 2.43 V and boost at 0.72 V; after 100 ns it is
   at most 1.333 V. At the operating point the clock is still, and both
   boost nodes sit at 1.32 V, the supply. The first edges pull boost below
   vdd through xcba and lift boostb through xcbb, before xmba and xmbb can
   restore either node. With the ramp both nodes rise with the supply and
   the clock, and never start so far apart. The single-ended circuit's
   extracted top cell, started the same way, gives 1.548 V at ff_hot,
   within the limit; why the pseudo-differential slices reach 1.714 V was
   not traced. Not mended yet: a fix changes the drawn bootstrap, which the
   single-ended circuit shares (design review, finding 28).
