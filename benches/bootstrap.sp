cacfol bootstrap bench
* ----------------------------------------------------------------------------
* bootstrap.sp    gate level and device voltages of the bootstrap
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_clockgen.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 12.5n
.param edge   = 50p
.param ramp   = 50n
.param vtop   = 0.42
.param swing  = 0

* the supply ramps with the clock running, as in the sfdr bench; a clock started
* on a circuit already powered is not simulated (design review, finding 28)
vdd     vdd  0    pwl(0 0 {ramp} {vdd})
vss     vss  0    0

* clock through 50 ohm
vclk    clks 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk    clks clk  50

* The buffer output sits at vdd - Vtop, and Vtop is 0.38 to 0.45 V over the
* corners. A 50 ohm source at that level stands in for the buffer. Its
* closed-loop output resistance at low frequency is below 1/G (80 to 140
* ohm) divided by the loop gain, so the level recovers from the bootstrap's
* kicks here no faster than in the core. swing moves the level to either
* end of the 0.2 Vpp range.
vlevel  lvl  0    pwl(0 0 {ramp} {vdd-vtop+swing})
rsrc    lvl  vin_sw 50

* ----------------------------------------------------------------------------
* Bootstrap, its clock and its load
* ----------------------------------------------------------------------------

xclk    vdd vss clk phi_t phi_tb phi_h phi_hb      cacfol_clockgen
xboot   vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb      cacfol_bootstrap
xsw     vin_sw vhold gate vss                      cacfol_switch
xhold   vhold vss                                  cacfol_hold_cap
xquant  vhold vss cap_cmim w=8.2u l=8.2u

* Wiring outside the bootstrap: each net's total in the top level's
* extraction less the bootstrap's own (make extract, then layout/net_caps.py
* on cacfol.merged.spice and cacfol_bootstrap.merged.spice, layout of commit
* aac7a99). vin_sw carries the core's vout wiring, gate the gate line.
xcw_phi_t  phi_t  vss cparasitic c=24.8f
xcw_phi_tb phi_tb vss cparasitic c=10.5f
xcw_phi_h  phi_h  vss cparasitic c=27.7f
xcw_phi_hb phi_hb vss cparasitic c=7.4f
xcw_vin_sw vin_sw vss cparasitic c=118.8f
xcw_gate   gate   vss cparasitic c=9.4f

.save v(vdd) v(vss) v(vin_sw) v(gate) v(vhold) v(phi_t) v(phi_tb) v(phi_h) v(phi_hb)
.save v(xboot.boost) v(xboot.boostb) v(xboot.bot) v(xboot.enable) v(xboot.enb) v(xboot.enmid) v(xboot.gtop) v(xboot.mid) v(xboot.tbd) v(xboot.tbn) v(xboot.top) v(xboot.vclamp)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* supply ramp, then eight clock periods
tran 10p 150n 0 10p

* ----------------------------------------------------------------------------
* Gate level at the end of the last two track phases
* ----------------------------------------------------------------------------

* a failed meas keeps its old value, so each starts from a value that flags it
let half = v(vdd)[length(v(vdd)) - 1] / 2
let track_end = -1
let track_end_before = -1
meas tran track_end when v(phi_t) = $&half fall = last
let t_read = track_end - 50p
let t_before = t_read - 12.5n
let gate_end = -1
let vin_end = -1
let gate_before = -1
let vin_before = -1
meas tran gate_end find v(gate) at = $&t_read
meas tran vin_end find v(vin_sw) at = $&t_read
meas tran gate_before find v(gate) at = $&t_before
meas tran vin_before find v(vin_sw) at = $&t_before
if track_end < 100n | gate_end < 0 | vin_end < 0 | gate_before < 0 | vin_before < 0
  echo "Error: end of the track phase or the gate level not found"
  quit 1
end
* The gate reaches k (vdd + V(vin_sw)), so the switch sees k vdd - (1 - k)
* V(vin_sw) and not k vdd. Both are printed.
let gate_v = gate_end - vin_end
let k = gate_end / (2 * half + vin_end)
let k_before = gate_before / (2 * half + vin_before)
let vgs_over_vdd = gate_v / (2 * half)

* ----------------------------------------------------------------------------
* Device voltages over the whole run, supply ramp included
* ----------------------------------------------------------------------------

set bp = xboot
let b_vdd    = v(vdd)
let b_vss    = v(vss)
let b_vin_sw = v(vin_sw)
let b_gate   = v(gate)
let b_phi_t  = v(phi_t)
let b_phi_tb = v(phi_tb)
let b_phi_h  = v(phi_h)
let b_phi_hb = v(phi_hb)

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
* xmsw of the switch, whose gate the bootstrap drives
let boot_vds = max(boot_vds, vecmax(abs(b_vin_sw - v(vhold))))
let boot_vgs = max(boot_vgs, max(vecmax(abs(b_gate - v(vhold))), vecmax(abs(b_gate - b_vin_sw))))
* every node must exist, or the figures below are not printed as numbers
let boot_ok = vecmax(0*v({$bp}.boost) + 0*v({$bp}.boostb) + 0*v({$bp}.bot) + 0*v({$bp}.enable) + 0*v({$bp}.enb) + 0*v({$bp}.enmid) + 0*b_gate + 0*v({$bp}.gtop) + 0*v({$bp}.mid) + 0*b_phi_h + 0*b_phi_hb + 0*b_phi_t + 0*b_phi_tb + 0*v({$bp}.tbd) + 0*v({$bp}.tbn) + 0*v({$bp}.top) + 0*v({$bp}.vclamp) + 0*b_vdd + 0*b_vin_sw + 0*b_vss + 0*v(vhold)) + 1
let boot_vds_max_v = boot_vds * boot_ok
let boot_vgs_max_v = boot_vgs * boot_ok

echo "k = $&k"
echo "k_before = $&k_before"
echo "gate_v = $&gate_v"
echo "vgs_over_vdd = $&vgs_over_vdd"
echo "boot_vds_max_v = $&boot_vds_max_v"
echo "boot_vgs_max_v = $&boot_vgs_max_v"
.endc
.end
