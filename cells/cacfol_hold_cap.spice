* ----------------------------------------------------------------------------
* cacfol_hold_cap.spice    2 pF MIM hold capacitor
* ----------------------------------------------------------------------------

.subckt cacfol_hold_cap top bot

* The top plate (the MIM's upper plate) is the held node. bot is the
* Metal5 plate, tied to vss in the single-ended core and switched to vss in
* the pseudo-differential core.
xc1 top bot cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit, 2.0 pF total
xc2 top bot cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit
xc3 top bot cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit
xc4 top bot cap_cmim w=18.2e-6 l=18.2e-6            $ 0.5 pF unit

.ends cacfol_hold_cap
