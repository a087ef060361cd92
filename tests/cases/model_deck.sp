model deck case
.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice
xdut vdd vss vin vhold clk iref vcm cacfol
.end
