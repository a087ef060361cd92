* ----------------------------------------------------------------------------
* cacfol_bootstrap.spice    clock-boosted bootstrap for the sampling switch
* ----------------------------------------------------------------------------

.subckt cacfol_bootstrap vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb

* ----------------------------------------------------------------------------
* Boost capacitor
* ----------------------------------------------------------------------------

* Top plate on the floating node to keep the bottom-plate parasitic off it
xcb1 top bot cap_cmim w=20.4e-6 l=20.4e-6
xcb2 top bot cap_cmim w=20.4e-6 l=20.4e-6
xcb3 top bot cap_cmim w=20.4e-6 l=20.4e-6
xcb4 top bot cap_cmim w=20.4e-6 l=20.4e-6

* ----------------------------------------------------------------------------
* Hold: charge the capacitor to vdd
* ----------------------------------------------------------------------------

* Charge switch gate boost
xcba boost  phi_h  cap_cmim w=8e-6 l=8e-6
xcbb boostb phi_t  cap_cmim w=8e-6 l=8e-6
xmba vdd boostb boost  vss sg13_lv_nmos w=1u l=0.13u ng=1
xmbb vdd boost  boostb vss sg13_lv_nmos w=1u l=0.13u ng=1

xmchg vdd boost top vss sg13_lv_nmos w=5u l=0.13u ng=1
xmbot bot phi_h vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* ----------------------------------------------------------------------------
* Track: capacitor between vin_sw and the gate
* ----------------------------------------------------------------------------

xmin   vin_sw gate bot  vss sg13_lv_nmos w=10u l=0.13u ng=2
xmkin  vin_sw phi_t bot vss sg13_lv_nmos w=4u l=0.13u ng=1
xmtop  gate   gtop top  top sg13_lv_pmos w=10u l=0.13u ng=2
xmkick gtop   phi_t bot vss sg13_lv_nmos w=2u l=0.13u ng=1
xmfollow gtop gate bot  vss sg13_lv_nmos w=2u l=0.13u ng=1
xmoff  gtop   phi_hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Gate pull-down
* ----------------------------------------------------------------------------

* The upper device takes the boosted gate voltage, and mid is held at vdd in
* track so that neither device sees more than vdd across it.
xmcas gate vdd   mid vss sg13_lv_nmos w=20u l=0.13u ng=4
xmdn  mid  late  vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xmup  mid  phi_tb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmlaten late phi_hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmlatep late phi_hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xcw_gate gate vss cparasitic c=20f
xcw_top  top  vss cparasitic c=10f
xcw_bot  bot  vss cparasitic c=10f

.ends cacfol_bootstrap
