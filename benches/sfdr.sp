cacfol sfdr bench
* ----------------------------------------------------------------------------
* sfdr.sp    held-sample spectrum at 36.875 MHz, 80 MS/s
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* the supply and reference ramp together so that the bootstrap sees its worst start
.param ramp       = 50n
.param hold_at    = 0.9u
.param clock_stop = 1
.param fin        = 36.875e6
.param amp        = 0.1

* guard.ngs fits its windows to whole periods of the tone
.csparam tone     = {fin}

bsrc   src  0    v = v(lvl) + {amp} * sin(2 * pi * {fin} * time)
.include $ROOT/benches/drive.inc

.save v(xdut.phi_tb) v(xdut.phi_h) v(xdut.phi_hb) v(vin) v(vcm) v(vdd) v(vss)
.save v(xdut.vout) v(xdut.gate)
.save v(xdut.xboot.boost) v(xdut.xboot.boostb) v(xdut.xboot.bot) v(xdut.xboot.enable) v(xdut.xboot.enb) v(xdut.xboot.enmid) v(xdut.xboot.gtop) v(xdut.xboot.mid) v(xdut.xboot.tbd) v(xdut.xboot.tbn) v(xdut.xboot.top) v(xdut.xboot.vclamp)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* 0.9 us of start-up, then 128 clock periods
tran 10p 2.5635u 0 20p
source $ROOT/benches/guard.ngs
wrdata sfdr.dat v(vhold) v(xdut.phi_t)

* ----------------------------------------------------------------------------
* Bootstrap device voltages over the whole run, supply ramp included
* ----------------------------------------------------------------------------

set bp = xdut.xboot
let b_vdd    = v(vdd)
let b_vss    = v(vss)
let b_vin_sw = v(xdut.vout)
let b_gate   = v(xdut.gate)
let b_phi_t  = v(xdut.phi_t)
let b_phi_tb = v(xdut.phi_tb)
let b_phi_h  = v(xdut.phi_h)
let b_phi_hb = v(xdut.phi_hb)

* one pair of lines for each device of cacfol_bootstrap, drain-source first
let boot_vds = 0
let boot_vgs = 0
* xmchg
let boot_vds = max(boot_vds, vecmax(abs(b_vdd - v({$bp}.top))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.boost) - v({$bp}.top))), vecmax(abs(v({$bp}.boost) - b_vdd))))
* xmba
let boot_vds = max(boot_vds, vecmax(abs(b_vdd - v({$bp}.boost))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.boostb) - v({$bp}.boost))), vecmax(abs(v({$bp}.boostb) - b_vdd))))
* xmbb
let boot_vds = max(boot_vds, vecmax(abs(b_vdd - v({$bp}.boostb))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.boost) - v({$bp}.boostb))), vecmax(abs(v({$bp}.boost) - b_vdd))))
* xmbot
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.bot) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_h - b_vss)), vecmax(abs(b_phi_h - v({$bp}.bot)))))
* xmtd1n
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.tbn) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_tb - b_vss)), vecmax(abs(b_phi_tb - v({$bp}.tbn)))))
* xmtd1p
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.tbn) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_tb - b_vdd)), vecmax(abs(b_phi_tb - v({$bp}.tbn)))))
* xmtd2n
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.tbd) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.tbn) - b_vss)), vecmax(abs(v({$bp}.tbn) - v({$bp}.tbd)))))
* xmtd2p
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.tbd) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.tbn) - b_vdd)), vecmax(abs(v({$bp}.tbn) - v({$bp}.tbd)))))
* xmclt
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.bot) - v({$bp}.vclamp))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - v({$bp}.vclamp))), vecmax(abs(b_phi_t - v({$bp}.bot)))))
* xmclb
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.vclamp) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.tbd) - b_vss)), vecmax(abs(v({$bp}.tbd) - v({$bp}.vclamp)))))
* xmenna
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.enable) - v({$bp}.enmid))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - v({$bp}.enmid))), vecmax(abs(b_phi_t - v({$bp}.enable)))))
* xmennb
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.enmid) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.tbn) - b_vss)), vecmax(abs(v({$bp}.tbn) - v({$bp}.enmid)))))
* xmenpa
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.enable) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - b_vdd)), vecmax(abs(b_phi_t - v({$bp}.enable)))))
* xmenpb
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.enable) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.tbn) - b_vdd)), vecmax(abs(v({$bp}.tbn) - v({$bp}.enable)))))
* xmenbn
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.enb) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.enable) - b_vss)), vecmax(abs(v({$bp}.enable) - v({$bp}.enb)))))
* xmenbp
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.enb) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.enable) - b_vdd)), vecmax(abs(v({$bp}.enable) - v({$bp}.enb)))))
* xmpin
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.bot) - b_vin_sw)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.enable) - b_vin_sw)), vecmax(abs(v({$bp}.enable) - v({$bp}.bot)))))
* xmkin
let boot_vds = max(boot_vds, vecmax(abs(b_vin_sw - v({$bp}.bot))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.enb) - v({$bp}.bot))), vecmax(abs(v({$bp}.enb) - b_vin_sw))))
* xmtop
let boot_vds = max(boot_vds, vecmax(abs(b_gate - v({$bp}.top))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.gtop) - v({$bp}.top))), vecmax(abs(v({$bp}.gtop) - b_gate))))
* xmkick
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.gtop) - v({$bp}.vclamp))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - v({$bp}.vclamp))), vecmax(abs(b_phi_t - v({$bp}.gtop)))))
* xmfollow
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.gtop) - v({$bp}.bot))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_gate - v({$bp}.bot))), vecmax(abs(b_gate - v({$bp}.gtop)))))
* xmoff
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.gtop) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_hb - b_vdd)), vecmax(abs(b_phi_hb - v({$bp}.gtop)))))
* xmcas
let boot_vds = max(boot_vds, vecmax(abs(b_gate - v({$bp}.mid))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_vdd - v({$bp}.mid))), vecmax(abs(b_vdd - b_gate))))
* xmdn
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.mid) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_h - b_vss)), vecmax(abs(b_phi_h - v({$bp}.mid)))))
* xmup
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}.mid) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}.enable) - b_vdd)), vecmax(abs(v({$bp}.enable) - v({$bp}.mid)))))
* every node must exist, or the figures below are not printed as numbers
let boot_ok = vecmax(0*v({$bp}.boost) + 0*v({$bp}.boostb) + 0*v({$bp}.bot) + 0*v({$bp}.enable) + 0*v({$bp}.enb) + 0*v({$bp}.enmid) + 0*b_gate + 0*v({$bp}.gtop) + 0*v({$bp}.mid) + 0*b_phi_h + 0*b_phi_hb + 0*b_phi_t + 0*b_phi_tb + 0*v({$bp}.tbd) + 0*v({$bp}.tbn) + 0*v({$bp}.top) + 0*v({$bp}.vclamp) + 0*b_vdd + 0*b_vin_sw + 0*b_vss) + 1
let boot_vds_max_v = boot_vds * boot_ok
let boot_vgs_max_v = boot_vgs * boot_ok
echo boot_vds_max_v = $&boot_vds_max_v
echo boot_vgs_max_v = $&boot_vgs_max_v
.endc
.end
