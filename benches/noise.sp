cacfol noise bench
* ----------------------------------------------------------------------------
* noise.sp    track-mode noise at vhold and SNR estimate
* ----------------------------------------------------------------------------

* the drawn core stands for these blocks in the sign-off list, so the bench
* brings their schematics itself
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Track network
* ----------------------------------------------------------------------------

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

vsrc   src  0    dc 0 ac 1
rsrc   src  vin  50

xbias  vdd vss iref vbn vcn vcm vbn                 cacfol_bias
xfvf   vdd vss vin vout x x vbn vcn             cacfol_fvf
xsw    vout vhold gate vss                      cacfol_switch
xhold  vhold vss                                cacfol_hold_cap
xquant vhold vss cap_cmim w=8.2u l=8.2u

* the boosted gate has no DC path in track, so a bench source holds it at k (vdd + vout)
bgate  gate 0    v = 0.93 * (v(vdd) + v(vout))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot  vout vss cparasitic c=305f

* wire loads of the drawn core, each net's total from its extraction
* (make extract, then layout/net_caps.py, layout of commit 2cf766b)
xcw_vout      vout      vss cparasitic c=114.7f
xcw_vhold     vhold     vss cparasitic c=29.6f
xcw_x         x         vss cparasitic c=27.2f
xcw_vbn       vbn       vss cparasitic c=88.4f
xcw_vcn       vcn       vss cparasitic c=89.9f
xcw_iref      iref      vss cparasitic c=26.6f
xcw_vcm       vcm       vss cparasitic c=6.8f

* ----------------------------------------------------------------------------
* Hold capacitance and temperature for the kT/C comparison
* ----------------------------------------------------------------------------

iprobe 0    cprobe dc 0 ac 1
xhold2 cprobe vss                               cacfol_hold_cap
xquant2 cprobe vss cap_cmim w=8.2u l=8.2u
rprobe cprobe 0  1g
btemp  tc   0    v = temper

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
let level = v(vcm)
alter vsrc dc = $&level
set celsius = "$&v(tc)"

* signal gain and hold capacitance at the test frequency
ac lin 1 36.875e6 36.875e6
let gain = mag(v(vhold))
let chold = 1 / (2 * pi * 36.875e6 * mag(v(cprobe)))
set gain = "$&gain"
set chold = "$&chold"

* the integral holds the switch's kT/C, so it is never added again
noise v(vhold) vsrc dec 20 1e3 20e9 1

* Per-device totals of ngspice's integrated plot are wrong for the kit's
* OSDI devices, so the densities are written and the post script integrates
* them by contributor.
setplot noise1
set filetype = ascii
write noise.raw
setplot noise2
let vn = onoise_total
let signal = $gain * 0.1 / sqrt(2)
let snr = 20 * log10(signal / vn)
let vn_uv = 1e6 * vn
let ktc_uv = 1e6 * sqrt(1.380649e-23 * ($celsius + 273.15) / $chold)

echo "snr_est_db = $&snr"
echo "vn_uv = $&vn_uv"
echo "ktc_uv = $&ktc_uv"
echo "signal_gain = $gain"
.endc
.end
