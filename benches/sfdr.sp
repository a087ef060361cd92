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
let boot_vds = max(boot_vds, vecmax(abs(b_vdd - v({$bp}_top))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_boost) - v({$bp}_top))), vecmax(abs(v({$bp}_boost) - b_vdd))))
* xmba
let boot_vds = max(boot_vds, vecmax(abs(b_vdd - v({$bp}_boost))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_boostb) - v({$bp}_boost))), vecmax(abs(v({$bp}_boostb) - b_vdd))))
* xmbb
let boot_vds = max(boot_vds, vecmax(abs(b_vdd - v({$bp}_boostb))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_boost) - v({$bp}_boostb))), vecmax(abs(v({$bp}_boost) - b_vdd))))
* xmbot
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_bot) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_h - b_vss)), vecmax(abs(b_phi_h - v({$bp}_bot)))))
* xmtd1n
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_tbn) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_tb - b_vss)), vecmax(abs(b_phi_tb - v({$bp}_tbn)))))
* xmtd1p
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_tbn) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_tb - b_vdd)), vecmax(abs(b_phi_tb - v({$bp}_tbn)))))
* xmtd2n
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_tbd) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_tbn) - b_vss)), vecmax(abs(v({$bp}_tbn) - v({$bp}_tbd)))))
* xmtd2p
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_tbd) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_tbn) - b_vdd)), vecmax(abs(v({$bp}_tbn) - v({$bp}_tbd)))))
* xmclt
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_bot) - v({$bp}_vclamp))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - v({$bp}_vclamp))), vecmax(abs(b_phi_t - v({$bp}_bot)))))
* xmclb
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_vclamp) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_tbd) - b_vss)), vecmax(abs(v({$bp}_tbd) - v({$bp}_vclamp)))))
* xmenna
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_enable) - v({$bp}_enmid))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - v({$bp}_enmid))), vecmax(abs(b_phi_t - v({$bp}_enable)))))
* xmennb
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_enmid) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_tbn) - b_vss)), vecmax(abs(v({$bp}_tbn) - v({$bp}_enmid)))))
* xmenpa
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_enable) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - b_vdd)), vecmax(abs(b_phi_t - v({$bp}_enable)))))
* xmenpb
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_enable) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_tbn) - b_vdd)), vecmax(abs(v({$bp}_tbn) - v({$bp}_enable)))))
* xmenbn
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_enb) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_enable) - b_vss)), vecmax(abs(v({$bp}_enable) - v({$bp}_enb)))))
* xmenbp
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_enb) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_enable) - b_vdd)), vecmax(abs(v({$bp}_enable) - v({$bp}_enb)))))
* xmpin
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_bot) - b_vin_sw)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_enable) - b_vin_sw)), vecmax(abs(v({$bp}_enable) - v({$bp}_bot)))))
* xmkin
let boot_vds = max(boot_vds, vecmax(abs(b_vin_sw - v({$bp}_bot))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_enb) - v({$bp}_bot))), vecmax(abs(v({$bp}_enb) - b_vin_sw))))
* xmtop
let boot_vds = max(boot_vds, vecmax(abs(b_gate - v({$bp}_top))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_gtop) - v({$bp}_top))), vecmax(abs(v({$bp}_gtop) - b_gate))))
* xmkick
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_gtop) - v({$bp}_vclamp))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_t - v({$bp}_vclamp))), vecmax(abs(b_phi_t - v({$bp}_gtop)))))
* xmfollow
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_gtop) - v({$bp}_bot))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_gate - v({$bp}_bot))), vecmax(abs(b_gate - v({$bp}_gtop)))))
* xmoff
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_gtop) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_hb - b_vdd)), vecmax(abs(b_phi_hb - v({$bp}_gtop)))))
* xmcas
let boot_vds = max(boot_vds, vecmax(abs(b_gate - v({$bp}_mid))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_vdd - v({$bp}_mid))), vecmax(abs(b_vdd - b_gate))))
* xmdn
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_mid) - b_vss)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_phi_h - b_vss)), vecmax(abs(b_phi_h - v({$bp}_mid)))))
* xmup
let boot_vds = max(boot_vds, vecmax(abs(v({$bp}_mid) - b_vdd)))
let boot_vgs = max(boot_vgs, max(vecmax(abs(v({$bp}_enable) - b_vdd)), vecmax(abs(v({$bp}_enable) - v({$bp}_mid)))))
* xsw, the sampling switch on the boosted gate
let boot_vds = max(boot_vds, vecmax(abs(b_vin_sw - v(vhold))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_gate - v(vhold))), vecmax(abs(b_gate - b_vin_sw))))
* every node must exist, or the figures below are not printed as numbers
let boot_ok = vecmax(0*v(vhold) + 0*v({$bp}_boost) + 0*v({$bp}_boostb) + 0*v({$bp}_bot) + 0*v({$bp}_enable) + 0*v({$bp}_enb) + 0*v({$bp}_enmid) + 0*b_gate + 0*v({$bp}_gtop) + 0*v({$bp}_mid) + 0*b_phi_h + 0*b_phi_hb + 0*b_phi_t + 0*b_phi_tb + 0*v({$bp}_tbd) + 0*v({$bp}_tbn) + 0*v({$bp}_top) + 0*v({$bp}_vclamp) + 0*b_vdd + 0*b_vin_sw + 0*b_vss) + 1
let boot_vds_max_v = boot_vds * boot_ok
let boot_vgs_max_v = boot_vgs * boot_ok
echo boot_vds_max_v = $&boot_vds_max_v
echo boot_vgs_max_v = $&boot_vgs_max_v
.endc
.end
