cacfol bootstrap load bench
* ----------------------------------------------------------------------------
* boot_load.sp    what the bootstrap draws from vout in track
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice

* the top level with a zero-volt probe between vout and the bootstrap input
.subckt cacfol vdd vss vin vhold clk iref vcm
xclk   vdd vss clk phi_t phi_tb phi_h phi_hb            cacfol_clockgen
xcore  vdd vss vin vhold iref vcm vout gate             cacfol_core
vprobe vout vin_sw 0
xboot  vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb    cacfol_bootstrap
.ends cacfol

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* the clock stops in track as in the trackbw bench
.param ramp       = 20n
.param hold_at    = 0.9u
.param clock_stop = 0.95006u
.csparam tone_low  = 100e6
.csparam tone_high = 500e6

blevel t0   0    v = v(lvl)
vtlow  t1   t0   sin(0 3m 100e6)
vthigh src  t1   sin(0 3m 500e6)
.include $ROOT/benches/drive.inc

.save v(xdut.vout) i(v.xdut.vprobe)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 10p 1.08u 0 20p
source $ROOT/benches/guard.ngs

* admittance at each tone over the last 100 ns, which holds whole cycles of both
linearize v(xdut.vout) i(v.xdut.vprobe)
let window = time ge 0.98u
let share = mean(window)
let wave = v(xdut.vout) - mean(v(xdut.vout) * window) / share
let drawn = i(v.xdut.vprobe) - mean(i(v.xdut.vprobe) * window) / share
let omega = vector(2)
let omega[0] = 2 * pi * tone_low
let omega[1] = 2 * pi * tone_high
let load_ff = vector(2)
let load_us = vector(2)
let index = 0
while index < 2
  let w = omega[index]
  let vc = mean(window * wave * cos(w * time))
  let vs = mean(window * wave * sin(w * time))
  let ic = mean(window * drawn * cos(w * time))
  let is = mean(window * drawn * sin(w * time))
  let scale = vc * vc + vs * vs
  let load_ff[index] = 1e15 * (ic * vs - is * vc) / scale / w
  let load_us[index] = 1e6 * (ic * vc + is * vs) / scale
  let index = index + 1
end
let load_low_ff = load_ff[0]
let load_high_ff = load_ff[1]
let conductance_low_us = load_us[0]
let conductance_high_us = load_us[1]
echo "load_low_ff = $&load_low_ff"
echo "load_high_ff = $&load_high_ff"
echo "conductance_low_us = $&conductance_low_us"
echo "conductance_high_us = $&conductance_high_us"
.endc
.end
