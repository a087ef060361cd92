cacfol_pd sfdr bench
* ----------------------------------------------------------------------------
* pd_sfdr.sp    differential held-sample spectrum at 36.875 MHz
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_pd.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* the supply and reference ramp together with the clock running, as at power-up;
* a clock started on a circuit already powered stresses the bootstraps more
* (design review, finding 28) and is not simulated here
.param ramp       = 50n

* 0.1 us later than the single-ended testbench, because one mismatch seed at
* ss_hot still drifted by 0.14 mV over the guard's windows at 0.9 us
.param hold_at    = 1.0u

.param clock_stop = 1
.param fin        = 36.875e6
.param amp        = 0.1
.param offset     = 0

* guard.ngs fits its windows to whole periods of the tone
.csparam tone     = {fin}

bsrcp  srcp 0    v = v(lvl) + {offset} + {amp} * sin(2 * pi * {fin} * time)
bsrcn  srcn 0    v = v(lvl) + {offset} - {amp} * sin(2 * pi * {fin} * time)
.include $ROOT/benches/pd_drive.inc

* the record is the 128 clock periods from 5 periods after the level is held
.csparam record_from = {hold_at + 5 * period}
.csparam record_to   = {hold_at + 133 * period}

.save i(vdd) v(vdd) v(vss) v(vinp) v(vinn)
.save v(xdut.voutp) v(xdut.voutn) v(xdut.gatep) v(xdut.gaten) v(xdut.phi_b) v(xdut.phi_bb)
.save v(xdut.phi_tbp) v(xdut.phi_hp) v(xdut.phi_hbp)
.save v(xdut.phi_tn) v(xdut.phi_tbn) v(xdut.phi_hn) v(xdut.phi_hbn)
.save v(xdut.xcore.botp) v(xdut.xcore.botn)
.save v(xdut.xbootp.boost) v(xdut.xbootp.boostb) v(xdut.xbootp.bot) v(xdut.xbootp.enable) v(xdut.xbootp.enb) v(xdut.xbootp.enmid) v(xdut.xbootp.gtop) v(xdut.xbootp.mid) v(xdut.xbootp.tbd) v(xdut.xbootp.tbn) v(xdut.xbootp.top) v(xdut.xbootp.vclamp)
.save v(xdut.xbootn.boost) v(xdut.xbootn.boostb) v(xdut.xbootn.bot) v(xdut.xbootn.enable) v(xdut.xbootn.enb) v(xdut.xbootn.enmid) v(xdut.xbootn.gtop) v(xdut.xbootn.mid) v(xdut.xbootn.tbd) v(xdut.xbootn.tbn) v(xdut.xbootn.top) v(xdut.xbootn.vclamp)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* start-up to hold_at, then 128 clock periods and the last read
let stop = record_to + 1n
tran 10p $&stop 0 20p
source $ROOT/benches/guard.ngs
wrdata pd_sfdr.dat v(vholdp) v(vholdn) v(xdut.phi_tp)
wrdata pd_opening.dat v(xdut.voutp) v(xdut.voutn) v(xdut.gatep) v(xdut.gaten) v(xdut.phi_b)

* ----------------------------------------------------------------------------
* Supply power over the 128 clock periods of the record
* ----------------------------------------------------------------------------

meas tran isupply avg i(vdd) from=$&record_from to=$&record_to
meas tran vsupply avg v(vdd) from=$&record_from to=$&record_to

* a source current of the wrong sign would read as negative power, so none is printed
if isupply < 0
  let power = -1e3 * isupply * vsupply
  echo "power_mw = $&power"
else
  echo "error: supply current has the wrong sign"
end

* ----------------------------------------------------------------------------
* Bootstrap and switch device voltages of both slices, supply ramp included
* ----------------------------------------------------------------------------

let b_vdd    = v(vdd)
let b_vss    = v(vss)

* a slice's vectors are cleared first, so that a missing node is not read from the other slice
unlet b_vin_sw b_gate b_phi_t b_phi_tb b_phi_h b_phi_hb b_vhold
set bp = xdut.xbootp.
let b_vin_sw = v(xdut.voutp)
let b_gate   = v(xdut.gatep)
let b_phi_t  = v(xdut.phi_tp)
let b_phi_tb = v(xdut.phi_tbp)
let b_phi_h  = v(xdut.phi_hp)
let b_phi_hb = v(xdut.phi_hbp)
let b_vhold  = v(vholdp)
source $ROOT/benches/boot_stress.ngs
let positive_vds = stress_vds_v
let positive_vgs = stress_vgs_v

unlet b_vin_sw b_gate b_phi_t b_phi_tb b_phi_h b_phi_hb b_vhold
set bp = xdut.xbootn.
let b_vin_sw = v(xdut.voutn)
let b_gate   = v(xdut.gaten)
let b_phi_t  = v(xdut.phi_tn)
let b_phi_tb = v(xdut.phi_tbn)
let b_phi_h  = v(xdut.phi_hn)
let b_phi_hb = v(xdut.phi_hbn)
let b_vhold  = v(vholdn)
source $ROOT/benches/boot_stress.ngs
let negative_vds = stress_vds_v
let negative_vgs = stress_vgs_v

* bottom-plate switches (xmbs) and their dummies (xmbd, drain and source on bot)
let b_phi_b  = v(xdut.phi_b)
let b_phi_bb = v(xdut.phi_bb)
let b_botp   = v(xdut.xcore.botp)
let b_botn   = v(xdut.xcore.botn)
let bottom_vds = max(vecmax(abs(b_botp - b_vss)), vecmax(abs(b_botn - b_vss)))
let bottom_vgs = max(vecmax(abs(b_phi_b - b_vss)), vecmax(abs(b_phi_b - b_botp)))
let bottom_vgs = max(bottom_vgs, vecmax(abs(b_phi_b - b_botn)))
let bottom_vgs = max(bottom_vgs, max(vecmax(abs(b_phi_bb - b_botp)), vecmax(abs(b_phi_bb - b_botn))))
let bottom_ok  = vecmax(0*b_phi_b + 0*b_phi_bb + 0*b_botp + 0*b_botn) + 1

let boot_vds_max_v = max(max(positive_vds, negative_vds), bottom_vds) * bottom_ok
let boot_vgs_max_v = max(max(positive_vgs, negative_vgs), bottom_vgs) * bottom_ok
echo boot_vds_max_v = $&boot_vds_max_v
echo boot_vgs_max_v = $&boot_vgs_max_v
.endc
.end
