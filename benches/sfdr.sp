cacfol sfdr bench
* ----------------------------------------------------------------------------
* sfdr.sp    held-sample spectrum at 36.875 MHz, 80 MS/s
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* the supply and reference ramp together with the clock running, as at power-up;
* a clock started on a circuit already powered stresses the bootstrap more
* (design review, finding 28) and is not simulated here
.param ramp       = 50n
.param hold_at    = 0.9u
.param clock_stop = 1
.param fin        = 36.875e6
.param amp        = 0.1
.param offset     = 0

* guard.ngs fits its windows to whole periods of the tone
.csparam tone     = {fin}

bsrc   src  0    v = v(lvl) + {offset} + {amp} * sin(2 * pi * {fin} * time)
.include $ROOT/benches/drive.inc

.save v(xdut.phi_tb) v(xdut.phi_h) v(xdut.phi_hb) v(vin) v(vcm) v(vdd) v(vss)
.save v(xdut.vout) v(xdut.gate)
* the top level is extracted flat, so the bootstrap's nodes are xboot_NAME
.save v(xdut.xboot_boost) v(xdut.xboot_boostb) v(xdut.xboot_bot) v(xdut.xboot_enable) v(xdut.xboot_enb) v(xdut.xboot_enmid) v(xdut.xboot_gtop) v(xdut.xboot_mid) v(xdut.xboot_tbd) v(xdut.xboot_tbn) v(xdut.xboot_top) v(xdut.xboot_vclamp)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* 0.9 us of start-up, then 128 clock periods
tran 10p 2.5635u 0 20p
source $ROOT/benches/guard.ngs
wrdata sfdr.dat v(vhold) v(xdut.phi_t)

* ----------------------------------------------------------------------------
* Bootstrap and switch device voltages over the whole run, supply ramp included
* ----------------------------------------------------------------------------

set bp = xdut.xboot_
let b_vdd    = v(vdd)
let b_vss    = v(vss)
let b_vin_sw = v(xdut.vout)
let b_gate   = v(xdut.gate)
let b_phi_t  = v(xdut.phi_t)
let b_phi_tb = v(xdut.phi_tb)
let b_phi_h  = v(xdut.phi_h)
let b_phi_hb = v(xdut.phi_hb)
let b_vhold  = v(vhold)
source $ROOT/benches/boot_stress.ngs
let boot_vds_max_v = stress_vds_v
let boot_vgs_max_v = stress_vgs_v
echo boot_vds_max_v = $&boot_vds_max_v
echo boot_vgs_max_v = $&boot_vgs_max_v
.endc
.end
