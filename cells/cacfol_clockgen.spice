* ----------------------------------------------------------------------------
* cacfol_clockgen.spice    non-overlapping track and hold phases
* ----------------------------------------------------------------------------

.subckt cacfol_clockgen vdd vss clk phi_t phi_tb phi_h phi_hb

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

xmin1n clkb clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmin1p clkb clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmin2n clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmin2p clkd clkb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Cross-coupled NOR pair
* ----------------------------------------------------------------------------

* Each NOR takes the other side's buffered output, so the non-overlap
* includes the output buffers and their loads.
xmnta nt clkb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmntb nt phi_h vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpta pt1 clkb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xmptb nt phi_h pt1 vdd sg13_lv_pmos w=2u   l=0.13u ng=1

xmnha nh clkd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnhb nh phi_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpha ph1 clkd vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xmphb nh phi_t ph1 vdd sg13_lv_pmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Track phase chain
* ----------------------------------------------------------------------------

xmt1n t1 nt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt1p t1 nt vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmt2n t2 t1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmt2p t2 t1 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xmt3n t3 t2 vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
xmt3p t3 t2 vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1
xmt4n phi_t t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmt4p phi_t t3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmt5n phi_tb phi_t vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmt5p phi_tb phi_t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Hold phase chain
* ----------------------------------------------------------------------------

xmh1n h1 nh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh1p h1 nh vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmh2n h2 h1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xmh2p h2 h1 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xmh3n h3 h2 vss vss sg13_lv_nmos w=3u   l=0.13u ng=1
xmh3p h3 h2 vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=1
xmh4n phi_h h3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmh4p phi_h h3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmh5n phi_hb phi_h vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmh5p phi_hb phi_h vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xcw_phi_t  phi_t  vss cparasitic c=20f
xcw_phi_tb phi_tb vss cparasitic c=20f
xcw_phi_h  phi_h  vss cparasitic c=20f
xcw_phi_hb phi_hb vss cparasitic c=20f

.ends cacfol_clockgen
