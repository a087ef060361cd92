* ----------------------------------------------------------------------------
* cacfol_switch.spice    bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt cacfol_switch d s g vss

* Minimum length for the lowest Ron per unit of gate charge. 100 um keeps
* Ron near 14 ohm at ss_cold with the bootstrapped gate. The body stays on
* the substrate because the kit has no isolated NMOS in its Magic layers.
xmsw d g s vss sg13_lv_nmos w=100u l=0.13u ng=20

.ends cacfol_switch
