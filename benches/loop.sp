cacfol loop bench
* ----------------------------------------------------------------------------
* loop.sp    FVF and bias loop gain and phase margin
* ----------------------------------------------------------------------------

* the drawn core stands for these blocks in the sign-off list, so the bench
* brings their schematics itself
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Track load
* ----------------------------------------------------------------------------

vdd     vdd  0     {vdd}
vss     vss  0     0

iref_t  vdd  iref_t 50u
xbias_t vdd vss iref_t vbn_t vcn_t vcm_t vbn_t            cacfol_bias
vsrc_t  src_t 0    dc 0
rsrc_t  src_t vin_t 50
xfvf_t  vdd vss vin_t vout_t x_t g2_t vbn_t vcn_t   cacfol_fvf

* Tian's probe: zero-volt source from x to g2, current injected into x
vz_t    g2_t x_t   dc 0 ac 1
iz_t    0    x_t   dc 0 ac 0

xsw_t   vout_t vhold_t gate_t vss                   cacfol_switch
xhold_t vhold_t vss                                 cacfol_hold_cap
xq_t    vhold_t vss cap_cmim w=8.2u l=8.2u

* the boosted gate has no DC path in track, so a bench source holds it at k (vdd + vout)
bgate_t gate_t 0   v = 0.93 * (v(vdd) + v(vout_t))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot_t vout_t vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Hold load
* ----------------------------------------------------------------------------

iref_h  vdd  iref_h 50u
xbias_h vdd vss iref_h vbn_h vcn_h vcm_h vbn_h            cacfol_bias
vsrc_h  src_h 0    dc 0
rsrc_h  src_h vin_h 50
xfvf_h  vdd vss vin_h vout_h x_h g2_h vbn_h vcn_h   cacfol_fvf

vz_h    g2_h x_h   dc 0 ac 1
iz_h    0    x_h   dc 0 ac 0

xsw_h   vout_h vhold_h vss vss                      cacfol_switch
xhold_h vhold_h vss                                 cacfol_hold_cap
xq_h    vhold_h vss cap_cmim w=8.2u l=8.2u

* ----------------------------------------------------------------------------
* Bias reference loop, track load
* ----------------------------------------------------------------------------

* the follower's output vbn_drive is the driving side, the sink gates on vbn
* the loaded side
iref_b  vdd  iref_b 50u
xbias_b vdd vss iref_b vbn_b vcn_b vcm_b vbnd_b           cacfol_bias
vsrc_b  src_b 0    dc 0
rsrc_b  src_b vin_b 50
xfvf_b  vdd vss vin_b vout_b x_b x_b vbn_b vcn_b    cacfol_fvf

vz_b    vbn_b vbnd_b dc 0 ac 1
iz_b    0    vbnd_b  dc 0 ac 0

xsw_b   vout_b vhold_b gate_b vss                   cacfol_switch
xhold_b vhold_b vss                                 cacfol_hold_cap
xq_b    vhold_b vss cap_cmim w=8.2u l=8.2u
bgate_b gate_b 0   v = 0.93 * (v(vdd) + v(vout_b))
xboot_b vout_b vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Start-up from a supply ramp, loop closed
* ----------------------------------------------------------------------------

* the reference current and the driving stage follow the ramp, as on a board
vramp   vddr 0     pwl(0 0 1u {vdd})
iref_r  vddr iref_r pwl(0 0 1u 50u)
xbias_r vddr vss iref_r vbn_r vcn_r vcm_r vbn_r           cacfol_bias
bsrc_r  src_r 0    v = v(vcm_r)
rsrc_r  src_r vin_r 50
xfvf_r  vddr vss vin_r vout_r x_r x_r vbn_r vcn_r   cacfol_fvf
xsw_r   vout_r vhold_r vss vss                      cacfol_switch
xhold_r vhold_r vss                                 cacfol_hold_cap

* wire loads of the drawn core, each net's total from its extraction
* (make extract, then layout/net_caps.py, layout of commit 2cf766b)
xcw_vout_t    vout_t    vss cparasitic c=114.7f
xcw_vhold_t   vhold_t   vss cparasitic c=29.6f
xcw_x_t       x_t       vss cparasitic c=27.2f
xcw_vbn_t     vbn_t     vss cparasitic c=88.4f
xcw_vcn_t     vcn_t     vss cparasitic c=89.9f
xcw_iref_t    iref_t    vss cparasitic c=26.6f
xcw_vcm_t     vcm_t     vss cparasitic c=6.8f
xcw_vout_h    vout_h    vss cparasitic c=114.7f
xcw_vhold_h   vhold_h   vss cparasitic c=29.6f
xcw_x_h       x_h       vss cparasitic c=27.2f
xcw_vbn_h     vbn_h     vss cparasitic c=88.4f
xcw_vcn_h     vcn_h     vss cparasitic c=89.9f
xcw_iref_h    iref_h    vss cparasitic c=26.6f
xcw_vcm_h     vcm_h     vss cparasitic c=6.8f
xcw_vout_b    vout_b    vss cparasitic c=114.7f
xcw_vhold_b   vhold_b   vss cparasitic c=29.6f
xcw_x_b       x_b       vss cparasitic c=27.2f
xcw_vbn_b     vbn_b     vss cparasitic c=88.4f
xcw_vcn_b     vcn_b     vss cparasitic c=89.9f
xcw_iref_b    iref_b    vss cparasitic c=26.6f
xcw_vcm_b     vcm_b     vss cparasitic c=6.8f
xcw_vout_r    vout_r    vss cparasitic c=114.7f
xcw_vhold_r   vhold_r   vss cparasitic c=29.6f
xcw_x_r       x_r       vss cparasitic c=27.2f
xcw_vbn_r     vbn_r     vss cparasitic c=88.4f
xcw_vcn_r     vcn_r     vss cparasitic c=89.9f
xcw_iref_r    iref_r    vss cparasitic c=26.6f
xcw_vcm_r     vcm_r     vss cparasitic c=6.8f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* at ss_cold the default 100 iterations end gmin stepping early and ngspice
* falls back to a transient operating point; 500 reach the same point directly
option itl1=500
op
let level_t = v(vcm_t)
let level_h = v(vcm_h)
let level_b = v(vcm_b)
alter vsrc_t dc = $&level_t
alter vsrc_h dc = $&level_h
alter vsrc_b dc = $&level_b
op

* voltage injection
ac dec 40 1e5 1e11
set acpl = $curplot
let vx_t = v(x_t)
let vy_t = v(g2_t)
let vx_h = v(x_h)
let vy_h = v(g2_h)
let vx_b = v(vbnd_b)
let vy_b = v(vbn_b)

* current injection
alter vz_t ac = 0
alter iz_t ac = 1
alter vz_h ac = 0
alter iz_h ac = 1
alter vz_b ac = 0
alter iz_b ac = 1
ac dec 40 1e5 1e11

* Middlebrook's combination of both return ratios gives the loop gain T
let tv_t = -{$acpl}.vx_t / {$acpl}.vy_t
let iy_t = -i(vz_t)
let ti_t = (1 - iy_t) / iy_t
let t_t = (tv_t * ti_t - 1) / (tv_t + ti_t + 2)
let tv_h = -{$acpl}.vx_h / {$acpl}.vy_h
let iy_h = -i(vz_h)
let ti_h = (1 - iy_h) / iy_h
let t_h = (tv_h * ti_h - 1) / (tv_h + ti_h + 2)
let tv_b = -{$acpl}.vx_b / {$acpl}.vy_b
let iy_b = -i(vz_b)
let ti_b = (1 - iy_b) / iy_b
let t_b = (tv_b * ti_b - 1) / (tv_b + ti_b + 2)

let mag_t = mag(t_t)
let mag_h = mag(t_h)
let ph_t = 180 / pi * cph(t_t)
let ph_h = 180 / pi * cph(t_h)
let mag_b = mag(t_b)
let ph_b = 180 / pi * cph(t_b)
let dc_gain_t = mag_t[0]
let dc_gain_h = mag_h[0]

* a failed meas keeps its old value, so each starts from a value that flags it
let fu_t = -1
let fu_h = -1
let phase_t = -1000
let phase_h = -1000
let fu_b = -1
let phase_b = -1000
meas ac fu_t when mag_t = 1 fall = 1
meas ac fu_h when mag_h = 1 fall = 1
meas ac fu_b when mag_b = 1 fall = 1
if fu_t < 0
  echo "Error: unity-gain frequency of the track loop not found"
  quit 1
end
if fu_h < 0
  echo "Error: unity-gain frequency of the hold loop not found"
  quit 1
end
if fu_b < 0
  echo "Error: unity-gain frequency of the bias reference loop not found"
  quit 1
end
meas ac phase_t find ph_t at = fu_t
meas ac phase_h find ph_h at = fu_h
meas ac phase_b find ph_b at = fu_b

let pm_track = 180 + phase_t
let pm_hold = 180 + phase_h
let fu_track_mhz = fu_t / 1e6
let fu_hold_mhz = fu_h / 1e6
let pm_bias = 180 + phase_b
let fu_bias_mhz = fu_b / 1e6
let loop_gain_db = 20 * log10(dc_gain_t)

echo "pm_track_deg = $&pm_track"
echo "pm_hold_deg = $&pm_hold"
echo "fu_track_mhz = $&fu_track_mhz"
echo "fu_hold_mhz = $&fu_hold_mhz"
echo "pm_bias_deg = $&pm_bias"
echo "fu_bias_mhz = $&fu_bias_mhz"
echo "loop_gain_db = $&loop_gain_db"

* start-up: supply current and output level 1 us after the ramp ends
tran 1n 2u
let last = length(time) - 1
let startup_supply_ua = -1e6 * i(vramp)[last]
let startup_vtop_v = v(vddr)[last] - v(vout_r)[last]
echo "startup_supply_ua = $&startup_supply_ua"
echo "startup_vtop_v = $&startup_vtop_v"
.endc
.end
