* ----------------------------------------------------------------------------
* cacfol.spice    track-and-hold top level
* ----------------------------------------------------------------------------

.subckt cacfol vdd vss vin vhold clk iref vcm

xclk   vdd vss clk phi_t phi_tb phi_h phi_hb            cacfol_clockgen
xcore  vdd vss vin vhold iref vcm vout gate             cacfol_core
xboot  vdd vss vout gate phi_t phi_tb phi_h phi_hb      cacfol_bootstrap

.ends cacfol
