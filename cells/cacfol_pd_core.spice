* ----------------------------------------------------------------------------
* cacfol_pd_core.spice    two slices on one bias, bottom-plate sampled
* ----------------------------------------------------------------------------

.subckt cacfol_pd_core vdd vss vinp vinn vholdp vholdn iref vcm voutp voutn
+ gatep gaten phi_b phi_bb

* ----------------------------------------------------------------------------
* Shared bias
* ----------------------------------------------------------------------------

* vbn carries both buffers' sink gates and bypass capacitors
xbias   vdd vss iref vbn vcn vcm vbn                cacfol_bias

* Second follower load. Two buffers double vbn's capacitance, and with the
* follower's 2 uA the reference loop's second pole halved and its margin fell
* to 50.5 deg at ff_hot. Four times the bias block's own load raises the
* follower's current and gm fivefold, which puts that pole above where one
* buffer has it, and lets vbn settle from the start-up within 0.9 us. A load
* equal to the bias block's own left a 130 ns tail at ss_hot.
xmdv    vbn     vbn     vss  vss  sg13_lv_nmos w=4u l=0.5u ng=1   $ four times xbias.xmd

* ----------------------------------------------------------------------------
* Slices
* ----------------------------------------------------------------------------

xfvfp   vdd vss vinp voutp xp xp vbn vcn            cacfol_fvf
xswp    voutp vholdp gatep vss                      cacfol_switch
xholdp  vholdp botp                                 cacfol_hold_cap
xbotp   botp phi_b phi_bb vss                       cacfol_bottom_switch

xfvfn   vdd vss vinn voutn xn xn vbn vcn            cacfol_fvf
xswn    voutn vholdn gaten vss                      cacfol_switch
xholdn  vholdn botn                                 cacfol_hold_cap
xbotn   botn phi_b phi_bb vss                       cacfol_bottom_switch

.ends cacfol_pd_core
