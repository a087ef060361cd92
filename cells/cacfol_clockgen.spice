* ----------------------------------------------------------------------------
* cacfol_clockgen.spice    non-overlapping track and hold phases
* ----------------------------------------------------------------------------

.subckt cacfol_clockgen vdd vss clk phi_t phi_tb phi_h phi_hb

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

xmin1n clkb clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ small load on the 50 ohm clock
xmin1p clkb clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ small load on the 50 ohm clock
xmin2n clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives one NOR input
xmin2p clkd clkb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ drives one NOR input

* ----------------------------------------------------------------------------
* Cross-coupled NOR pair
* ----------------------------------------------------------------------------

* Each NOR takes the other phase from the output, so the non-overlap covers
* the buffers and their loads. The hold NOR sees phi_t through two more
* inverters, which widens only the gap from the fall of phi_t to the rise of
* phi_h. The phi_t edge and the turn-off of the bootstrap input devices kick
* vin_sw, and the source needs that time to restore it before the switch
* opens. At the other edge clkd already holds nh low, so the track phase is
* not shortened.
xmnta nt  clkb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ NOR pull-down
xmntb nt  phi_h vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ NOR pull-down
xmpta pt1 clkb  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ series pair, 4x for balance
xmptb nt  phi_h pt1 vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ series pair, 4x for balance

xmnha nh  clkd  vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ NOR pull-down
xmnhb nh  tlate vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ NOR pull-down
xmpha ph1 clkd  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ series pair, 4x for balance
xmphb nh  tlate ph1 vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ series pair, 4x for balance

* Late track phase for the hold NOR
* Twice the minimum, because the drawn wiring on tlateb and tlate stretched
* the gap to 486 ps at ss_hot, where the longer gap went with 2 dB less held
* SFDR. At this size it is 417 ps there and 168 ps at ff_cold.
xmtl1n tlateb phi_t  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ sets the extra gap
xmtl1p tlateb phi_t  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ sets the extra gap
xmtl2n tlate  tlateb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ drives one NOR input (two gates)
xmtl2p tlate  tlateb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ drives one NOR input (two gates)

* ----------------------------------------------------------------------------
* Track phase buffers
* ----------------------------------------------------------------------------

xmt1n t1     nt    vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ fan-out 4 from the NOR
xmt1p t1     nt    vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ fan-out 4 from the NOR
xmt2n phi_t  t1    vss vss sg13_lv_nmos w=8u  l=0.13u ng=2   $ about 0.15 pF of gates and boost cap
xmt2p phi_t  t1    vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   $ about 0.15 pF of gates and boost cap
xmt3n phi_tb phi_t vss vss sg13_lv_nmos w=2u  l=0.13u ng=1   $ light load, one inverter input
xmt3p phi_tb phi_t vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1   $ light load, one inverter input

* ----------------------------------------------------------------------------
* Hold phase buffers
* ----------------------------------------------------------------------------

xmh1n h1     nh    vss vss sg13_lv_nmos w=3u  l=0.13u ng=1   $ fan-out 4 from the NOR
xmh1p h1     nh    vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=1   $ fan-out 4 from the NOR
xmh2n phi_h  h1    vss vss sg13_lv_nmos w=10u l=0.13u ng=2   $ bottom plate and pull-down gates
xmh2p phi_h  h1    vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   $ bottom plate and pull-down gates
xmh3n phi_hb phi_h vss vss sg13_lv_nmos w=3u  l=0.13u ng=1   $ falls after phi_h rises
xmh3p phi_hb phi_h vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=2   $ falls after phi_h rises

.ends cacfol_clockgen
