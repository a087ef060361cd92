* ----------------------------------------------------------------------------
* cacfol_fvf.spice    gate-body driven flipped voltage follower
* ----------------------------------------------------------------------------

.subckt cacfol_fvf vdd vss vin vout x g2 vbn vcn

* follower and shunt device
* M1 has its own n-well on vin, so the loop sees gm + gmb. Its 0.5 um channel
* keeps gds1 near 1.5 % of G, which sets the static linearity of the buffer.
xm1   x     vin  vout  vin   sg13_lv_pmos w=300u l=0.5u  ng=52
* 0.25 um halves the corner spread of VSG2 against 0.13 um, Vov2 near 0.2 V
xm2   vout  g2   vdd   vdd   sg13_lv_pmos w=36u  l=0.25u ng=10

* cascoded sink
* 13 units of the bias reference, inversion coefficient near 2 for 0.2 V compliance
xmc   x     vcn  tail  vss   sg13_lv_nmos w=260u l=0.5u  ng=52
xmb   tail  vbn  vss   vss   sg13_lv_nmos w=260u l=0.5u  ng=52

* compensation
* 3.5 pF for 66 deg at ff_cold, where gm2/G is largest. Returned to vdd so that
* M2's gate follows supply ripple.
xcx   x     vdd  cap_cmim w=48u l=48u

* sink gate bypass
* x swings about 0.15 V at each track start and couples through the sink's
* gate capacitance into vbn and vcn, whose bias drivers recover in tens of ns.
* 1.35 pF on each holds the sink current through the kick.
xcbn  vbn   vss  cap_cmim w=30u l=30u
xcbc  vcn   vss  cap_cmim w=30u l=30u

* estimated wire loads
xcw_x     x     vss  cparasitic c=20f
xcw_vout  vout  vss  cparasitic c=30f

.ends cacfol_fvf
