* ----------------------------------------------------------------------------
* cacfol_switch.spice    bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt cacfol_switch d s g vss

* The body stays on the substrate because the kit's Magic technology has no
* isolated NMOS layers.
* 70 um rather than 100 um, because the gate charge sets the signal-dependent
* part of the hold step.
xmsw d g s vss sg13_lv_nmos w=70u l=0.13u ng=14    $ Ron 20 ohm and Ron alpha 10 ohm/V at ss_cold

.ends cacfol_switch
