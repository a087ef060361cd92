* ----------------------------------------------------------------------------
* cacfol_bottom_switch.spice    bottom-plate switch with its dummy
* ----------------------------------------------------------------------------

.subckt cacfol_bottom_switch bot g gb vss

* Sized for the track pole, at about a third of the input switch's Ron. A
* wider switch kicks bot, and through the hold capacitor vout, with more
* channel and overlap charge when it opens.
xmbs  bot g  vss vss sg13_lv_nmos w=120u l=0.13u ng=24   $ about 12 ohm, scaled from the input switch

* Half-size dummy on the inverse phase, source and drain both on bot, takes
* back the charge that the switch leaves on bot when it opens.
xmbd  bot gb bot vss sg13_lv_nmos w=60u  l=0.13u ng=12   $ half of xmbs

.ends cacfol_bottom_switch
