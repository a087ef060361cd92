cacfol core track bandwidth bench
* ----------------------------------------------------------------------------
* core_trackbw.sp    small-signal track bandwidth of the core alone
* ----------------------------------------------------------------------------

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

vsrc   src  0    dc 0 ac 1
rsrc   src  vin  50

xcore  vdd vss vin vhold iref vcm vout gate      cacfol_core

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

* the boosted gate has no DC path in track, so a bench source holds it at k (vdd + vout)
bgate  gate 0    v = 0.93 * (v(vdd) + v(vout))
* The bootstrap's track-mode input network on vout. The drawn bootstrap draws
* at most 274 fF (boot_load bench of datasheet/bootload.toml at ss_hot and
* ff_hot, 100 MHz, commit 63e751c), and the kit scales cparasitic by 0.9 at
* the ff corners, so 305 fF keeps that at every corner.
xboot  vout vss cparasitic c=305f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
option itl1=500
op
let level = v(vcm)
alter vsrc dc = $&level
op

ac dec 100 1e6 1e11
let gain = mag(v(vhold))
let edge = gain[0] / sqrt(2)
let peak_db = 20 * log10(vecmax(gain) / gain[0])

* a failed meas keeps its old value, so it starts from a value that flags it
let bw = -1
meas ac bw when gain = edge fall = last
if bw < 0
  echo "Error: -3 dB edge of the core not found"
  quit 1
end
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
.endc
.end
