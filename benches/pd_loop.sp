cacfol pseudo-differential loop bench
* ----------------------------------------------------------------------------
* pd_loop.sp    shared bias and slice loop margins, two slices
* ----------------------------------------------------------------------------

* The loops are opened inside the bias and the buffers, which the
* pseudo-differential core joins, so the bench builds the core from its blocks.
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice
.include $ROOT/cells/cacfol_bottom_switch.spice

* ----------------------------------------------------------------------------
* One slice with its loads
* ----------------------------------------------------------------------------

* The switch gate and the bottom switch's phases come from the copy: the gate
* held at k (vdd + vout) or at vss, phi_b on vdd and phi_bb on vss.
.subckt pd_slice vdd vss src vout x g2 vbn vcn gate phi_b phi_bb
rsrc    src   vin   50
xfvf    vdd vss vin vout x g2 vbn vcn                cacfol_fvf
xsw     vout vhold gate vss                          cacfol_switch
xhold   vhold bot                                    cacfol_hold_cap
xbot    bot phi_b phi_bb vss                         cacfol_bottom_switch
xq      vhold vss cap_cmim w=8.2u l=8.2u

* The drawn bootstrap draws at most 274 fF from vout in track (boot_load
* bench of datasheet/bootload.toml, commit 63e751c), and the kit scales
* cparasitic by 0.9 at the ff corners, so 305 fF keeps that at every corner.
xboot   vout vss cparasitic c=305f

* wire loads of each slice, from the drawn single-ended core
* (make extract, then layout/net_caps.py, layout of commit 2cf766b)
xcw_vout  vout  vss cparasitic c=114.7f
xcw_vhold vhold vss cparasitic c=29.6f
xcw_x     x     vss cparasitic c=27.2f
.ends pd_slice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd     vdd  0     {vdd}
vss     vss  0     0

* ----------------------------------------------------------------------------
* Track loads, probes in both slices
* ----------------------------------------------------------------------------

iref_t  vdd  iref_t 50u
xbias_t vdd vss iref_t vbn_t vcn_t vcm_t vbn_t                    cacfol_bias
vsrc_t  src_t 0 dc 0

xp_t    vdd vss src_t voutp_t xp_t g2p_t vbn_t vcn_t gatep_t vdd vss pd_slice
xn_t    vdd vss src_t voutn_t xn_t g2n_t vbn_t vcn_t gaten_t vdd vss pd_slice
bgatep_t gatep_t 0 v = 0.93 * (v(vdd) + v(voutp_t))
bgaten_t gaten_t 0 v = 0.93 * (v(vdd) + v(voutn_t))

* Tian's probe in each slice, zero-volt source from x to g2, current into x
vzp_t   g2p_t xp_t dc 0 ac 0
izp_t   0     xp_t dc 0 ac 0
vzn_t   g2n_t xn_t dc 0 ac 0
izn_t   0     xn_t dc 0 ac 0

* ----------------------------------------------------------------------------
* Hold loads, probes in both slices
* ----------------------------------------------------------------------------

iref_h  vdd  iref_h 50u
xbias_h vdd vss iref_h vbn_h vcn_h vcm_h vbn_h                    cacfol_bias
vsrc_h  src_h 0 dc 0

xp_h    vdd vss src_h voutp_h xp_h g2p_h vbn_h vcn_h vss vdd vss   pd_slice
xn_h    vdd vss src_h voutn_h xn_h g2n_h vbn_h vcn_h vss vdd vss   pd_slice

vzp_h   g2p_h xp_h dc 0 ac 0
izp_h   0     xp_h dc 0 ac 0
vzn_h   g2n_h xn_h dc 0 ac 0
izn_h   0     xn_h dc 0 ac 0

* ----------------------------------------------------------------------------
* Bias reference loop, both slices in track
* ----------------------------------------------------------------------------

* the follower's output vbn_drive is the driving side, both buffers' sink
* gates on vbn the loaded side
iref_b  vdd  iref_b 50u
xbias_b vdd vss iref_b vbn_b vcn_b vcm_b vbnd_b                   cacfol_bias
vsrc_b  src_b 0 dc 0

xp_b    vdd vss src_b voutp_b xp_b xp_b vbn_b vcn_b gatep_b vdd vss pd_slice
xn_b    vdd vss src_b voutn_b xn_b xn_b vbn_b vcn_b gaten_b vdd vss pd_slice
bgatep_b gatep_b 0 v = 0.93 * (v(vdd) + v(voutp_b))
bgaten_b gaten_b 0 v = 0.93 * (v(vdd) + v(voutn_b))

vz_b    vbn_b vbnd_b dc 0 ac 0
iz_b    0     vbnd_b dc 0 ac 0

* ----------------------------------------------------------------------------
* Second follower load of the core
* ----------------------------------------------------------------------------

* cacfol_pd_core's xmdv, one for each copy of the bias
xmdv_t  vbn_t vbn_t vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmdv_h  vbn_h vbn_h vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmdv_b  vbn_b vbn_b vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Shared bias wire loads
* ----------------------------------------------------------------------------

* The pseudo-differential core is not drawn. vbn and vcn run to two buffers,
* so each carries twice the single-ended core's extracted net; iref and vcm
* stay at the single-ended figures.
xcw_vbn_t  vbn_t  vss cparasitic c=176.8f
xcw_vcn_t  vcn_t  vss cparasitic c=179.8f
xcw_iref_t iref_t vss cparasitic c=26.6f
xcw_vcm_t  vcm_t  vss cparasitic c=6.8f
xcw_vbn_h  vbn_h  vss cparasitic c=176.8f
xcw_vcn_h  vcn_h  vss cparasitic c=179.8f
xcw_iref_h iref_h vss cparasitic c=26.6f
xcw_vcm_h  vcm_h  vss cparasitic c=6.8f
xcw_vbn_b  vbn_b  vss cparasitic c=176.8f
xcw_vcn_b  vcn_b  vss cparasitic c=179.8f
xcw_iref_b iref_b vss cparasitic c=26.6f
xcw_vcm_b  vcm_b  vss cparasitic c=6.8f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* as in loop.sp, 500 iterations keep ss_cold off the transient fallback
option itl1=500
op
let level_t = v(vcm_t)
let level_h = v(vcm_h)
let level_b = v(vcm_b)
alter vsrc_t dc = $&level_t
alter vsrc_h dc = $&level_h
alter vsrc_b dc = $&level_b
op

* Each injection runs alone, so a probe never drives the other slice's loop
* through the shared vbn and vcn. The bias copy is a circuit of its own and
* runs with the p slices.

* p slices and bias, voltage injection
alter vzp_t ac = 1
alter vzp_h ac = 1
alter vz_b ac = 1
ac dec 40 1e5 1e11
set plot_pv = $curplot
let vx_pt = v(xp_t)
let vy_pt = v(g2p_t)
let vx_ph = v(xp_h)
let vy_ph = v(g2p_h)
let vx_b = v(vbnd_b)
let vy_b = v(vbn_b)

* p slices and bias, current injection
alter vzp_t ac = 0
alter vzp_h ac = 0
alter vz_b ac = 0
alter izp_t ac = 1
alter izp_h ac = 1
alter iz_b ac = 1
ac dec 40 1e5 1e11
set plot_pi = $curplot
let iy_pt = -i(vzp_t)
let iy_ph = -i(vzp_h)
let iy_b = -i(vz_b)

* n slices, voltage injection
alter izp_t ac = 0
alter izp_h ac = 0
alter iz_b ac = 0
alter vzn_t ac = 1
alter vzn_h ac = 1
ac dec 40 1e5 1e11
set plot_nv = $curplot
let vx_nt = v(xn_t)
let vy_nt = v(g2n_t)
let vx_nh = v(xn_h)
let vy_nh = v(g2n_h)

* n slices, current injection
alter vzn_t ac = 0
alter vzn_h ac = 0
alter izn_t ac = 1
alter izn_h ac = 1
ac dec 40 1e5 1e11
let iy_nt = -i(vzn_t)
let iy_nh = -i(vzn_h)

* Middlebrook's combination of both return ratios gives the loop gain T
let tv_pt = -{$plot_pv}.vx_pt / {$plot_pv}.vy_pt
let ti_pt = (1 - {$plot_pi}.iy_pt) / {$plot_pi}.iy_pt
let t_pt = (tv_pt * ti_pt - 1) / (tv_pt + ti_pt + 2)
let tv_ph = -{$plot_pv}.vx_ph / {$plot_pv}.vy_ph
let ti_ph = (1 - {$plot_pi}.iy_ph) / {$plot_pi}.iy_ph
let t_ph = (tv_ph * ti_ph - 1) / (tv_ph + ti_ph + 2)
let tv_b = -{$plot_pv}.vx_b / {$plot_pv}.vy_b
let ti_b = (1 - {$plot_pi}.iy_b) / {$plot_pi}.iy_b
let t_b = (tv_b * ti_b - 1) / (tv_b + ti_b + 2)
let tv_nt = -{$plot_nv}.vx_nt / {$plot_nv}.vy_nt
let ti_nt = (1 - iy_nt) / iy_nt
let t_nt = (tv_nt * ti_nt - 1) / (tv_nt + ti_nt + 2)
let tv_nh = -{$plot_nv}.vx_nh / {$plot_nv}.vy_nh
let ti_nh = (1 - iy_nh) / iy_nh
let t_nh = (tv_nh * ti_nh - 1) / (tv_nh + ti_nh + 2)

let mag_pt = mag(t_pt)
let mag_ph = mag(t_ph)
let mag_nt = mag(t_nt)
let mag_nh = mag(t_nh)
let mag_b = mag(t_b)
let ph_pt = 180 / pi * cph(t_pt)
let ph_ph = 180 / pi * cph(t_ph)
let ph_nt = 180 / pi * cph(t_nt)
let ph_nh = 180 / pi * cph(t_nh)
let ph_b = 180 / pi * cph(t_b)

* unity-gain crossings; a failed meas keeps its old value, so each starts
* from one that flags it
let fu_pt = -1
let fu_ph = -1
let fu_nt = -1
let fu_nh = -1
let fu_b = -1
meas ac fu_pt when mag_pt = 1 fall = 1
meas ac fu_ph when mag_ph = 1 fall = 1
meas ac fu_nt when mag_nt = 1 fall = 1
meas ac fu_nh when mag_nh = 1 fall = 1
meas ac fu_b when mag_b = 1 fall = 1
if fu_pt < 0
  echo "Error: unity-gain frequency of the p slice's track loop not found"
  quit 1
end
if fu_ph < 0
  echo "Error: unity-gain frequency of the p slice's hold loop not found"
  quit 1
end
if fu_nt < 0
  echo "Error: unity-gain frequency of the n slice's track loop not found"
  quit 1
end
if fu_nh < 0
  echo "Error: unity-gain frequency of the n slice's hold loop not found"
  quit 1
end
if fu_b < 0
  echo "Error: unity-gain frequency of the bias reference loop not found"
  quit 1
end

* phase at each crossing
let phase_pt = -1000
let phase_ph = -1000
let phase_nt = -1000
let phase_nh = -1000
let phase_b = -1000
meas ac phase_pt find ph_pt at = fu_pt
meas ac phase_ph find ph_ph at = fu_ph
meas ac phase_nt find ph_nt at = fu_nt
meas ac phase_nh find ph_nh at = fu_nh
meas ac phase_b find ph_b at = fu_b
if phase_pt < -999 or phase_ph < -999 or phase_nt < -999 or phase_nh < -999 or phase_b < -999
  echo "Error: loop phase at a unity-gain frequency not found"
  quit 1
end

* worst slice of each mode
let pm_pt = 180 + phase_pt
let pm_ph = 180 + phase_ph
let pm_nt = 180 + phase_nt
let pm_nh = 180 + phase_nh
let pm_track = min(pm_pt, pm_nt)
let pm_hold = min(pm_ph, pm_nh)
let pm_bias = 180 + phase_b
let fu_track_p_mhz = fu_pt / 1e6
let fu_track_n_mhz = fu_nt / 1e6
let fu_hold_p_mhz = fu_ph / 1e6
let fu_hold_n_mhz = fu_nh / 1e6
let fu_bias_mhz = fu_b / 1e6

echo "pd_pm_bias_deg = $&pm_bias"
echo "pd_fu_bias_mhz = $&fu_bias_mhz"
echo "pd_pm_track_deg = $&pm_track"
echo "pd_pm_track_p_deg = $&pm_pt"
echo "pd_pm_track_n_deg = $&pm_nt"
echo "pd_fu_track_p_mhz = $&fu_track_p_mhz"
echo "pd_fu_track_n_mhz = $&fu_track_n_mhz"
echo "pd_pm_hold_deg = $&pm_hold"
echo "pd_pm_hold_p_deg = $&pm_ph"
echo "pd_pm_hold_n_deg = $&pm_nh"
echo "pd_fu_hold_p_mhz = $&fu_hold_p_mhz"
echo "pd_fu_hold_n_mhz = $&fu_hold_n_mhz"
.endc
.end
