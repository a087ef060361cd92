* ----------------------------------------------------------------------------
* cacfol_switch.spice    bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt cacfol_switch d s g vss

* The body stays on the substrate because the kit's Magic technology has no
* isolated NMOS layers.
xmsw d g s vss sg13_lv_nmos w=100u l=0.13u ng=20    $ Ron 14 ohm at ss_cold, Ron alpha 7 ohm/V

.ends cacfol_switch
