* ----------------------------------------------------------------------------
* cacfol_hold_cap.spice    2 pF MIM hold capacitor
* ----------------------------------------------------------------------------

.subckt cacfol_hold_cap top vss

* Top plate on the held node
xc1 top vss cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit, 2.0 pF total
xc2 top vss cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit
xc3 top vss cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit
xc4 top vss cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit

.ends cacfol_hold_cap
