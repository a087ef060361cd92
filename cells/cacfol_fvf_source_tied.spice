* ----------------------------------------------------------------------------
* cacfol_fvf_source_tied.spice    source-tied buffer for comparison only
* ----------------------------------------------------------------------------

.subckt cacfol_fvf_source_tied vdd vss vin vout x g2 vbn vcn

* follower and shunt device
* M1 is the device of cacfol_fvf with its well on vout, so the loop sees gm
* alone. Every size matches cacfol_fvf for an equal comparison.
xm1   x     vin  vout  vout  sg13_lv_pmos w=300u l=0.5u  ng=52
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

* estimated wire loads
xcw_x     x     vss  cparasitic c=20f
xcw_vout  vout  vss  cparasitic c=30f

.ends cacfol_fvf_source_tied
