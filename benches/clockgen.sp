cacfol clock generator gap bench
* ----------------------------------------------------------------------------
* clockgen.sp    non-overlap gaps of the clock generator alone
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_bootstrap.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

.param period = 12.5n
.param edge   = 50p
.param ramp   = 20n
.param level  = 0.8

* gaps are read at the fall of clk at 81.25 ns and its rise at 87.5 ns
.csparam half       = {vdd / 2}
.csparam clock_fall = {6 * period + period / 2}
.csparam clock_rise = {7 * period}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vdd    vdd   0    pwl(0 0 {ramp} {vdd})
vss    vss   0    0

vclk   clks  0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk   clks  clk  50

* ----------------------------------------------------------------------------
* Generator and its load
* ----------------------------------------------------------------------------

xclk   vdd vss clk phi_t phi_tb phi_h phi_hb              cacfol_clockgen
xboot  vdd vss vin_sw gate phi_t phi_tb phi_h phi_hb      cacfol_bootstrap
xsw    vin_sw vhold gate vss                              cacfol_switch
xhold  vhold vss                                          cacfol_hold_cap

* buffer output level
vlevel lvl   0    {level}
rsrc   lvl   vin_sw 50

* Phase wiring outside the clock generator: each net's total in the top
* level's extraction less the clock generator's own (make extract, then
* layout/net_caps.py on cacfol.merged.spice and cacfol_clockgen.merged.spice,
* layout of commit aac7a99)
xcw_phi_t  phi_t  vss cparasitic c=38.0f
xcw_phi_tb phi_tb vss cparasitic c=23.7f
xcw_phi_h  phi_h  vss cparasitic c=28.8f
xcw_phi_hb phi_hb vss cparasitic c=10.7f

.save v(phi_t) v(phi_h)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* The bootstrap has floating nodes while the supply is at 0 V, so the run
* starts from 0 V everywhere instead of from an operating point.
tran 5p 95n 0 5p uic

* A failed meas keeps its old value, so every time starts from a value that
* flags it. Both edges of a gap are searched from the same clock edge, so an
* overlap reads as a negative gap.
let low  = 0.2 * half
let high = 1.8 * half
let t_track_fall   = -1
let t_hold_rise    = -1
let t_hold_fall    = -1
let t_track_rise   = -1
let t_hold_fall_a  = -1
let t_hold_fall_b  = -1
let t_track_rise_a = -1
let t_track_rise_b = -1
meas tran t_track_fall   when v(phi_t) = $&half fall = 1 td = $&clock_fall
meas tran t_hold_rise    when v(phi_h) = $&half rise = 1 td = $&clock_fall
meas tran t_hold_fall    when v(phi_h) = $&half fall = 1 td = $&clock_rise
meas tran t_track_rise   when v(phi_t) = $&half rise = 1 td = $&clock_rise
meas tran t_hold_fall_a  when v(phi_h) = $&high fall = 1 td = $&clock_rise
meas tran t_hold_fall_b  when v(phi_h) = $&low  fall = 1 td = $&clock_rise
meas tran t_track_rise_a when v(phi_t) = $&low  rise = 1 td = $&clock_rise
meas tran t_track_rise_b when v(phi_t) = $&high rise = 1 td = $&clock_rise

let found = 1
foreach time t_track_fall t_hold_rise t_hold_fall t_track_rise t_hold_fall_a t_hold_fall_b t_track_rise_a t_track_rise_b
  if $time < 0
    echo "Error: $time not found"
    let found = 0
  end
end
if found = 0
  quit 1
end

* gaps at half vdd, and the 10-90% edges that bound the shorter one
let gap_track_hold   = 1e12 * (t_hold_rise - t_track_fall)
let gap_hold_track   = 1e12 * (t_track_rise - t_hold_fall)
let edge_hold_fall   = 1e12 * (t_hold_fall_b - t_hold_fall_a)
let edge_track_rise  = 1e12 * (t_track_rise_b - t_track_rise_a)
echo "gap_track_hold_ps = $&gap_track_hold"
echo "gap_hold_track_ps = $&gap_hold_track"
echo "edge_hold_fall_ps = $&edge_hold_fall"
echo "edge_track_rise_ps = $&edge_track_rise"
.endc
.end
