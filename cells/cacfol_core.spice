* ----------------------------------------------------------------------------
* cacfol_core.spice    bias, buffer, switch and hold capacitor
* ----------------------------------------------------------------------------

.subckt cacfol_core vdd vss vin vhold iref vcm vout gate

* bias, with the reference loop closed here
xbias  vdd vss iref vbn vcn vcm vbn               cacfol_bias

* x and g2 are joined here so that the loop bench can open them
xfvf   vdd vss vin vout x x vbn vcn               cacfol_fvf

* sampling switch, its gate driven from the top level
xsw    vout vhold gate vss                        cacfol_switch

* hold capacitor
xhold  vhold vss                                  cacfol_hold_cap

.ends cacfol_core
