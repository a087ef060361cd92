cacfol model noise bench
* ----------------------------------------------------------------------------
* model_noise.sp    track-mode noise and held capacitance of the core
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ----------------------------------------------------------------------------
* Core in track
* ----------------------------------------------------------------------------

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

vsrc   src  0    dc 0 ac 1
rsrc   src  vin  50

xcore  vdd vss vin vhold iref vcm vout gate         cacfol_core
xquant vhold vss cap_cmim w=8.2u l=8.2u

* the boosted gate has no DC path in track, so a bench source holds it at k (vdd + vout)
bgate  gate 0    v = 0.93 * (v(vdd) + v(vout))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot  vout vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Second core in hold, for the sampled capacitance
* ----------------------------------------------------------------------------

iref2  vdd  iref2 50u
xhold  vdd vss vcm2 phold iref2 vcm2 vout2 vss      cacfol_core
xquant2 phold vss cap_cmim w=8.2u l=8.2u
iprobe 0    phold dc 0 ac 1
rprobe phold vcm2 1g
btemp  tc   0    v = temper

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
let level = v(vcm)
alter vsrc dc = $&level
set celsius = "$&v(tc)"

ac lin 1 36.875e6 36.875e6
let gain = mag(v(vhold))
let chold = 1 / (2 * pi * 36.875e6 * mag(v(phold)))
set gain = "$&gain"
set chold = "$&chold"

* the integral holds the switch's kT/C
noise v(vhold) vsrc dec 20 1e3 20e9 1
setplot noise2
let vn_uv = 1e6 * onoise_total
let chold_pf = 1e12 * $chold
let ktc_uv = 1e6 * sqrt(1.380649e-23 * ($celsius + 273.15) / $chold)
echo "noise_gain = $gain"
echo "noise_vn_uv = $&vn_uv"
echo "noise_chold_pf = $&chold_pf"
echo "noise_ktc_uv = $&ktc_uv"
.endc
.end
