* ----------------------------------------------------------------------------
* cacfol_switch.spice    bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt cacfol_switch d s g vss

* The body stays on the substrate because the kit's Magic technology has no
* isolated NMOS layers.
* 60 um rather than 100 um, because the gate charge and the track-start kick
* set the signal-dependent part of the held value. Narrower switches add Ron to
* the settling time constant at ss_hot.
xmsw d g s vss sg13_lv_nmos w=60u l=0.13u ng=12    $ Ron near 23 ohm at ss_cold

.ends cacfol_switch
