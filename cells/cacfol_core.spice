* ----------------------------------------------------------------------------
* cacfol_core.spice    bias, buffer, switch and hold capacitor
* ----------------------------------------------------------------------------

.subckt cacfol_core vdd vss vin vhold iref vcm phi_t phi_tb phi_h phi_hb

* bias and buffer
xbias  vdd vss iref vbn vcn vcm                   cacfol_bias

* x and g2 are joined here so that the loop bench can open them
xfvf   vdd vss vin vout x x vbn vcn               cacfol_fvf

* sampling switch and its gate drive
xsw    vout vhold gate vss                        cacfol_switch
xboot  vdd vss vout gate phi_t phi_tb phi_h phi_hb cacfol_bootstrap

* hold capacitor
xhold  vhold vss                                  cacfol_hold_cap

* estimated wire load, switch to hold capacitor
xcw_vhold vhold vss cparasitic c=20f

.ends cacfol_core
