* ----------------------------------------------------------------------------
* cacfol_hold_cap.spice    2 pF MIM hold capacitor
* ----------------------------------------------------------------------------

.subckt cacfol_hold_cap top vss

* Four equal 0.5 pF units, top plate on the held node
xc1 top vss cap_cmim w=18.2e-6 l=18.2e-6
xc2 top vss cap_cmim w=18.2e-6 l=18.2e-6
xc3 top vss cap_cmim w=18.2e-6 l=18.2e-6
xc4 top vss cap_cmim w=18.2e-6 l=18.2e-6

.ends cacfol_hold_cap
