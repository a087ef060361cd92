cacfol pseudo-differential noise bench
* ----------------------------------------------------------------------------
* pd_noise.sp    differential held noise and SNR estimate
* ----------------------------------------------------------------------------

* Both slices run in one core on its shared bias, so the bias noise reaches
* vholdp and vholdn through the real paths and cancels only as far as they
* match.
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice
.include $ROOT/cells/cacfol_bottom_switch.spice
.include $ROOT/cells/cacfol_pd_core.spice

vdd    vdd  0    {vdd}
vss    vss  0    0

* ----------------------------------------------------------------------------
* Track network
* ----------------------------------------------------------------------------

iref   vdd  iref 50u

* inputs in antiphase, each from its own 50 ohm source
vsrcp  srcp 0    dc 0 ac 1
rsrcp  srcp vinp 50
vsrcn  srcn 0    dc 0 ac 1 180
rsrcn  srcn vinn 50

* bottom switches on: phi_b on vdd, phi_bb on vss
xcore  vdd vss vinp vinn vholdp vholdn iref vcm voutp voutn gatep gaten vdd vss
+      cacfol_pd_core
xqp    vholdp vss cap_cmim w=8.2u l=8.2u
xqn    vholdn vss cap_cmim w=8.2u l=8.2u

* the boosted gates have no DC path in track, so bench sources hold them at k (vdd + vout)
bgatep gatep 0   v = 0.93 * (v(vdd) + v(voutp))
bgaten gaten 0   v = 0.93 * (v(vdd) + v(voutn))
* The drawn bootstrap draws at most 274 fF from vout in track (boot_load
* bench of datasheet/bootload.toml, commit 63e751c), and the kit scales
* cparasitic by 0.9 at the ff corners, so 305 fF keeps that at every corner.
xbootp voutp vss cparasitic c=305f
xbootn voutn vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Hold network
* ----------------------------------------------------------------------------

* Input switches off, bottom switches back on. A test current into each held
* node gives that slice's hold capacitance for its kT/C, and the .noise run
* at the held nodes gives what the quantizer sees while it reads.
iref_h  vdd  iref_h 50u
vsrcp_h srcp_h 0 dc 0
rsrcp_h srcp_h vinp_h 50
vsrcn_h srcn_h 0 dc 0
rsrcn_h srcn_h vinn_h 50
xcore_h vdd vss vinp_h vinn_h vholdp_h vholdn_h iref_h vcm_h voutp_h voutn_h vss vss vdd vss
+       cacfol_pd_core
xqp_h   vholdp_h vss cap_cmim w=8.2u l=8.2u
xqn_h   vholdn_h vss cap_cmim w=8.2u l=8.2u
xbootp_h voutp_h vss cparasitic c=305f
xbootn_h voutn_h vss cparasitic c=305f
iprobep 0 vholdp_h dc 0 ac 1
iproben 0 vholdn_h dc 0 ac 1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Each slice's nets carry the drawn single-ended core's extraction (make
* extract, then layout/net_caps.py, layout of commit 2cf766b). vbn and vcn run
* to two buffers, so they carry twice its figure. ngspice names an inner net
* of the core xcore.NET, so a bench element can load it.
xcw_voutp  voutp      vss cparasitic c=114.7f
xcw_vholdp vholdp     vss cparasitic c=29.6f
xcw_xp     xcore.xp   vss cparasitic c=27.2f
xcw_voutn  voutn      vss cparasitic c=114.7f
xcw_vholdn vholdn     vss cparasitic c=29.6f
xcw_xn     xcore.xn   vss cparasitic c=27.2f
xcw_vbn    xcore.vbn  vss cparasitic c=176.8f
xcw_vcn    xcore.vcn  vss cparasitic c=179.8f
xcw_iref   iref       vss cparasitic c=26.6f
xcw_vcm    vcm        vss cparasitic c=6.8f

xcw_voutp_h  voutp_h     vss cparasitic c=114.7f
xcw_vholdp_h vholdp_h    vss cparasitic c=29.6f
xcw_xp_h     xcore_h.xp  vss cparasitic c=27.2f
xcw_voutn_h  voutn_h     vss cparasitic c=114.7f
xcw_vholdn_h vholdn_h    vss cparasitic c=29.6f
xcw_xn_h     xcore_h.xn  vss cparasitic c=27.2f
xcw_vbn_h    xcore_h.vbn vss cparasitic c=176.8f
xcw_vcn_h    xcore_h.vcn vss cparasitic c=179.8f
xcw_iref_h   iref_h      vss cparasitic c=26.6f
xcw_vcm_h    vcm_h       vss cparasitic c=6.8f

btemp  tc   0    v = temper

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
option itl1=500
op
let level = v(vcm)
let level_h = v(vcm_h)
alter vsrcp dc = $&level
alter vsrcn dc = $&level
alter vsrcp_h dc = $&level_h
alter vsrcn_h dc = $&level_h
op
set celsius = "$&v(tc)"

* differential gain and each slice's hold capacitance at the test frequency
ac lin 1 36.875e6 36.875e6
let gain = mag(v(vholdp) - v(vholdn)) / 2
let chold_p = 1 / (2 * pi * 36.875e6 * mag(v(vholdp_h)))
let chold_n = 1 / (2 * pi * 36.875e6 * mag(v(vholdn_h)))
set gain = "$&gain"
set chold_p = "$&chold_p"
set chold_n = "$&chold_n"

* Track noise of the difference. The integral holds both switches' noise up
* to the instant phi_b falls. Each run's densities are written for the post
* script, because ngspice's per-device totals are wrong for the kit's OSDI
* devices; its own total is right.
noise v(vholdp, vholdn) vsrcp dec 20 1e3 20e9 1
set dens_diff = $curplot
setplot previous
set filetype = ascii
write pd_noise.raw
setplot $dens_diff
let vn_track = onoise_total

* the p slice alone, for the bias noise that the difference cancels
noise v(vholdp) vsrcp dec 20 1e3 20e9 1
set dens_single = $curplot
setplot previous
write pd_noise_p.raw
setplot $dens_single
let vn_single = onoise_total

* hold noise of the difference, read by the quantizer
noise v(vholdp_h, vholdn_h) iprobep dec 20 1e3 20e9 1
set dens_hold = $curplot
setplot previous
write pd_noise_hold.raw
setplot $dens_hold
let vn_hold = onoise_total

* The track integral holds the noise that phi_b freezes, both switches
* included. The hold integral is the bottom switches' noise on the floating
* top plates, which the quantizer reads and the track run cannot see. Each
* slice's kT/C is added for the input switch opening while bot floats, which
* no small-signal run holds; it counts the switches' share twice, so the
* estimate errs low.
let kt = 1.380649e-23 * ($celsius + 273.15)
let ktc_p = sqrt(kt / $chold_p)
let ktc_n = sqrt(kt / $chold_n)
let vn = sqrt({$dens_diff}.vn_track ^ 2 + {$dens_hold}.vn_hold ^ 2 + ktc_p ^ 2 + ktc_n ^ 2)
let signal = $gain * 0.4 / (2 * sqrt(2))
let snr = 20 * log10(signal / vn)
let snr_track = 20 * log10(signal / {$dens_diff}.vn_track)

let vn_uv = 1e6 * vn
let vn_track_uv = 1e6 * {$dens_diff}.vn_track
let vn_single_uv = 1e6 * {$dens_single}.vn_single
let vn_hold_uv = 1e6 * {$dens_hold}.vn_hold
let ktc_p_uv = 1e6 * ktc_p
let ktc_n_uv = 1e6 * ktc_n
let chold_p_pf = 1e12 * $chold_p
let chold_n_pf = 1e12 * $chold_n

echo "pd_snr_db = $&snr"
echo "pd_snr_track_db = $&snr_track"
echo "pd_vn_uv = $&vn_uv"
echo "pd_vn_track_uv = $&vn_track_uv"
echo "pd_vn_single_uv = $&vn_single_uv"
echo "pd_vn_hold_uv = $&vn_hold_uv"
echo "pd_ktc_p_uv = $&ktc_p_uv"
echo "pd_ktc_n_uv = $&ktc_n_uv"
echo "pd_chold_p_pf = $&chold_p_pf"
echo "pd_chold_n_pf = $&chold_n_pf"
echo "pd_signal_gain = $gain"
.endc
.end
