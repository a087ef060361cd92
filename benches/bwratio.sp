cacfol bwratio bench
* ----------------------------------------------------------------------------
* bwratio.sp    gate-body against source-tied buffer bandwidth
* ----------------------------------------------------------------------------

* the drawn core stands for these blocks in the sign-off list, so the bench
* brings their schematics itself
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Gate-body buffer
* ----------------------------------------------------------------------------

vdd      vdd  0     {vdd}
vss      vss  0     0

iref_gb  vdd  iref_gb 50u
xbias_gb vdd vss iref_gb vbn_gb vcn_gb vcm_gb vbn_gb               cacfol_bias
vsrc_gb  src_gb 0   dc 0 ac 1
rsrc_gb  src_gb vin_gb 50
xfvf_gb  vdd vss vin_gb vout_gb x_gb x_gb vbn_gb vcn_gb     cacfol_fvf
xsw_gb   vout_gb vhold_gb gate_gb vss                       cacfol_switch
xhold_gb vhold_gb vss                                       cacfol_hold_cap
xq_gb    vhold_gb vss cap_cmim w=8.2u l=8.2u
bgate_gb gate_gb 0  v = 0.93 * (v(vdd) + v(vout_gb))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot_gb vout_gb vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Source-tied buffer, same bias, load and input level
* ----------------------------------------------------------------------------

iref_st  vdd  iref_st 50u
xbias_st vdd vss iref_st vbn_st vcn_st vcm_st vbn_st               cacfol_bias
vsrc_st  src_st 0   dc 0 ac 1
rsrc_st  src_st vin_st 50
xfvf_st  vdd vss vin_st vout_st x_st x_st vbn_st vcn_st     cacfol_fvf_source_tied
xsw_st   vout_st vhold_st gate_st vss                       cacfol_switch
xhold_st vhold_st vss                                       cacfol_hold_cap
xq_st    vhold_st vss cap_cmim w=8.2u l=8.2u
bgate_st gate_st 0  v = 0.93 * (v(vdd) + v(vout_st))
xboot_st vout_st vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Source-tied buffer at the output level of the gate-body one
* ----------------------------------------------------------------------------

* for information only, because the row compares equal input levels
iref_so  vdd  iref_so 50u
xbias_so vdd vss iref_so vbn_so vcn_so vcm_so vbn_so               cacfol_bias
vsrc_so  src_so 0   dc 0 ac 1
rsrc_so  src_so vin_so 50
xfvf_so  vdd vss vin_so vout_so x_so x_so vbn_so vcn_so     cacfol_fvf_source_tied
xsw_so   vout_so vhold_so gate_so vss                       cacfol_switch
xhold_so vhold_so vss                                       cacfol_hold_cap
xq_so    vhold_so vss cap_cmim w=8.2u l=8.2u
bgate_so gate_so 0  v = 0.93 * (v(vdd) + v(vout_so))
xboot_so vout_so vss cparasitic c=305f


* wire loads of the drawn core, each net's total from its extraction
* (make extract, then layout/net_caps.py, layout of commit 2cf766b)
xcw_vout_gb   vout_gb   vss cparasitic c=114.7f
xcw_vhold_gb  vhold_gb  vss cparasitic c=29.6f
xcw_x_gb      x_gb      vss cparasitic c=27.2f
xcw_vbn_gb    vbn_gb    vss cparasitic c=88.4f
xcw_vcn_gb    vcn_gb    vss cparasitic c=89.9f
xcw_iref_gb   iref_gb   vss cparasitic c=26.6f
xcw_vcm_gb    vcm_gb    vss cparasitic c=6.8f
xcw_vout_st   vout_st   vss cparasitic c=114.7f
xcw_vhold_st  vhold_st  vss cparasitic c=29.6f
xcw_x_st      x_st      vss cparasitic c=27.2f
xcw_vbn_st    vbn_st    vss cparasitic c=88.4f
xcw_vcn_st    vcn_st    vss cparasitic c=89.9f
xcw_iref_st   iref_st   vss cparasitic c=26.6f
xcw_vcm_st    vcm_st    vss cparasitic c=6.8f
xcw_vout_so   vout_so   vss cparasitic c=114.7f
xcw_vhold_so  vhold_so  vss cparasitic c=29.6f
xcw_x_so      x_so      vss cparasitic c=27.2f
xcw_vbn_so    vbn_so    vss cparasitic c=88.4f
xcw_vcn_so    vcn_so    vss cparasitic c=89.9f
xcw_iref_so   iref_so   vss cparasitic c=26.6f
xcw_vcm_so    vcm_so    vss cparasitic c=6.8f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
let level = v(vcm_gb)
alter vsrc_gb dc = $&level
alter vsrc_st dc = $&level
alter vsrc_so dc = $&level

op
let shifted = v(vcm_gb) - (v(vout_so) - v(vout_gb))
alter vsrc_so dc = $&shifted

op
let vsd2_gb = v(vdd) - v(vout_gb)
let vsd2_st = v(vdd) - v(vout_st)
let vsd2_so = v(vdd) - v(vout_so)
echo "vsd2_gb_v = $&vsd2_gb"
echo "vsd2_st_v = $&vsd2_st"
echo "vsd2_so_v = $&vsd2_so"
let gmb_over_gm = @n.xfvf_gb.xm1.nsg13_lv_pmos[gmb] / @n.xfvf_gb.xm1.nsg13_lv_pmos[gm]
let ib_gb_ua = 1e6 * @n.xfvf_gb.xm1.nsg13_lv_pmos[ids]
let ib_st_ua = 1e6 * @n.xfvf_st.xm1.nsg13_lv_pmos[ids]
echo "gmb_over_gm = $&gmb_over_gm"
echo "ib_gb_ua = $&ib_gb_ua"
echo "ib_st_ua = $&ib_st_ua"

ac dec 100 1e6 1e11
let gain_gb = mag(v(vhold_gb))
let gain_st = mag(v(vhold_st))
let gain_so = mag(v(vhold_so))
let edge_so = gain_so[0] / sqrt(2)
let edge_gb = gain_gb[0] / sqrt(2)
let edge_st = gain_st[0] / sqrt(2)
let peak_gb_db = 20 * log10(vecmax(gain_gb) / gain_gb[0])
let peak_st_db = 20 * log10(vecmax(gain_st) / gain_st[0])

* a failed meas keeps its old value, so each starts from a value that flags it
let bw_gb = -1
let bw_st = -1
let bw_so = -1
meas ac bw_gb when gain_gb = edge_gb fall = last
meas ac bw_st when gain_st = edge_st fall = last
meas ac bw_so when gain_so = edge_so fall = last
if bw_gb < 0 or bw_st < 0 or bw_so < 0
  echo "Error: -3 dB edge of a buffer not found"
  quit 1
end

let ratio = bw_gb / bw_st
let bw_gb_mhz = bw_gb / 1e6
let bw_st_mhz = bw_st / 1e6
let ratio_same_vout = bw_gb / bw_so
echo "ratio = $&ratio"
echo "bw_gb_mhz = $&bw_gb_mhz"
echo "bw_st_mhz = $&bw_st_mhz"
echo "ratio_same_vout = $&ratio_same_vout"
echo "peak_gb_db = $&peak_gb_db"
echo "peak_st_db = $&peak_st_db"
.endc
.end
