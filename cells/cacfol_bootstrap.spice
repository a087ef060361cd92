* ----------------------------------------------------------------------------
* cacfol_bootstrap.spice    clock-boosted gate drive for the sampling switch
* ----------------------------------------------------------------------------

.subckt cacfol_bootstrap vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb

* ----------------------------------------------------------------------------
* Boost capacitor
* ----------------------------------------------------------------------------

* Top plate on the floating node, bottom plate on the driven one
xcb1 top bot cap_cmim w=20.4e-6 l=20.4e-6           $ 0.63 pF unit, 2.5 pF total
xcb2 top bot cap_cmim w=20.4e-6 l=20.4e-6           $ 0.63 pF unit
xcb3 top bot cap_cmim w=20.4e-6 l=20.4e-6           $ 0.63 pF unit
xcb4 top bot cap_cmim w=20.4e-6 l=20.4e-6           $ 0.63 pF unit

* ----------------------------------------------------------------------------
* Hold phase charge
* ----------------------------------------------------------------------------

* Charge switch gate boost
xcba  boost  phi_h  cap_cmim w=8e-6 l=8e-6          $ lifts boost near 2 vdd
xcbb  boostb phi_t  cap_cmim w=8e-6 l=8e-6          $ mirror of xcba
xmba  vdd boostb boost  vss sg13_lv_nmos w=1u l=0.13u ng=1   $ resets boost to vdd, small load
xmbb  vdd boost  boostb vss sg13_lv_nmos w=1u l=0.13u ng=1   $ mirror of xmba

xmchg vdd boost top vss sg13_lv_nmos w=5u l=0.13u ng=1   $ recharges 2.5 pF well inside 6 ns
xmbot bot phi_h vss vss sg13_lv_nmos w=20u l=0.13u ng=4  $ bottom plate falls ahead of the gate

* ----------------------------------------------------------------------------
* Track start sequencing
* ----------------------------------------------------------------------------

* Delayed track phase
xmtd1n tbn phi_tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, sets the delay
xmtd1p tbn phi_tb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ minimum, sets the delay
xmtd2n tbd tbn    vss vss sg13_lv_nmos w=3u   l=0.13u ng=1   $ drives the clamp gate
xmtd2p tbd tbn    vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=1   $ drives the clamp gate

* Bottom plate clamp
* phi_t and tbd are both high for about three inverter delays after phi_t
* rises. The clamp holds the bottom plate at vss while the gate charges from
* the top plate, so the plate does not dip below vss and the top-plate
* devices stay inside their voltage limits.
xmclt bot    phi_t vclamp vss sg13_lv_nmos w=40u l=0.13u ng=8   $ limits the bot undershoot at track start
xmclb vclamp tbd   vss    vss sg13_lv_nmos w=40u l=0.13u ng=8   $ series partner of xmclt

* Track enable
* enable is low from the end of the clamp window until phi_t falls. The
* input devices are then off before phi_h pulls the bottom plate down, so the
* input is never shorted to vss. xmenpa is wide because bot falling drags
* enable down through xmpin, and a sagging enable lets xmpin draw a
* level-dependent charge from vin_sw while the switch is still closing.
* enb gates the input NMOS, so that device stays off in the clamp window
* and cannot lift bot while the gate charges.
xmenna enable phi_t enmid vss sg13_lv_nmos w=4u l=0.13u ng=1   $ series NAND pull-down
xmennb enmid  tbn   vss   vss sg13_lv_nmos w=4u l=0.13u ng=1   $ series NAND pull-down
xcenmid enmid vss   cap_cmim w=4u l=4u                    $ 24 fF, keeps enmid near vss when tbn falls
xmenpa enable phi_t vdd   vdd sg13_lv_pmos w=24u l=0.13u ng=4   $ holds enable up as bot falls in hold
xmenpb enable tbn   vdd   vdd sg13_lv_pmos w=3u  l=0.13u ng=1   $ acts only in the clamp window
xmenbn enb    enable vss   vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ drives 12 um of NMOS gate
xmenbp enb    enable vdd   vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ drives 12 um of NMOS gate

* ----------------------------------------------------------------------------
* Track phase path
* ----------------------------------------------------------------------------

* The input PMOS has its well on vin_sw, so it has no body effect and its
* junctions stay reverse biased while the bottom plate sits at vss in hold.
* It is kept small and the NMOS beside it carries the low levels, because the
* gate and channel charge of the input pair reach vin_sw at the end of track
* and set most of the signal-dependent hold step.
xmpin    bot    enable vin_sw vin_sw sg13_lv_pmos w=16u l=0.13u ng=4   $ small, its kick into vin_sw bends the step
xmkin    vin_sw enb    bot    vss    sg13_lv_nmos w=12u l=0.13u ng=3   $ carries the low levels for xmpin
xmtop    gate   gtop   top    top    sg13_lv_pmos w=20u l=0.13u ng=4   $ gate tracks the top plate as bot falls
xmkick   gtop   phi_t  vclamp vss    sg13_lv_nmos w=6u  l=0.13u ng=2   $ turns xmtop on inside the clamp window
xmfollow gtop   gate   bot    vss    sg13_lv_nmos w=2u  l=0.13u ng=1   $ holds xmtop on, small load on gate
xmoff    gtop   phi_hb vdd    vdd    sg13_lv_pmos w=2u  l=0.13u ng=1   $ holds xmtop off in hold
xcgtop   gtop   vss    cap_cmim w=3.3u l=3.3u                   $ 16 fF, damps the kicks on gtop

* ----------------------------------------------------------------------------
* Gate pull-down
* ----------------------------------------------------------------------------

* mid sits at vdd in track, so the cascode sees at most the gate voltage
* less vdd. The bottom plate can only lower the gate to about k vdd, which at
* ss_cold is just below the level where the switch opens at the bottom of the
* swing. The cascode therefore pulls together with the bottom plate and sets
* the slope where the switch opens, which makes that instant nearly
* independent of the level. xmdn is no wider than needed for this, because a
* stronger pull drags the top plate and the bottom plate below vss at ff_cold.
xmcas gate vdd    mid vss sg13_lv_nmos w=40u l=0.13u ng=8   $ sets the slope where the switch opens
xmdn  mid  phi_h  vss vss sg13_lv_nmos w=28u l=0.13u ng=6   $ gate falls in 86 ps at ss_cold
xmup  mid  enable vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ small, its release kicks mid above vdd
xcmid mid   vss    cap_cmim w=7u l=7u                  $ 74 fF, holds mid below 1.45 V at ff_cold

.ends cacfol_bootstrap
