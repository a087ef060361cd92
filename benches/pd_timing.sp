cacfol pseudo-differential phase timing bench
* ----------------------------------------------------------------------------
* pd_timing.sp    bottom-plate lead and return of the phase generator
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_clockgen.spice
.include $ROOT/cells/cacfol_pd_phases.spice
.include $ROOT/cells/cacfol_bootstrap.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice
.include $ROOT/cells/cacfol_bottom_switch.spice

.param period = 12.5n
.param edge   = 50p
.param ramp   = 5n
.param vtop   = 0.42
.param swing  = 0.1

* the edges are read after the clock falls at 43.75 ns
.csparam half       = {vdd / 2}
.csparam start      = {ramp}
.csparam clock_fall = {3 * period + period / 2}
.csparam clock_rise = {4 * period}
.csparam next_fall  = {4 * period + period / 2}
.csparam power_from = {1 * period}
.csparam power_to   = {4 * period}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vdd     vdd  0    pwl(0 0 {ramp} {vdd})
vss     vss  0    0

* the phase generator's own supply current
vphase  vdd  vdd_phase 0

vclk    clks 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk    clks clk  50

* ----------------------------------------------------------------------------
* Buffer outputs
* ----------------------------------------------------------------------------

* The buffer output sits at vdd - Vtop, Vtop 0.38 to 0.45 V over the
* corners. The two slices stand at the two ends of the 0.2 Vpp swing, as the
* antiphase inputs do at a peak, so one run sees the high and the low level.
vlevelp lvlp 0    pwl(0 0 {ramp} {vdd-vtop+swing})
vleveln lvln 0    pwl(0 0 {ramp} {vdd-vtop-swing})
rsrcp   lvlp voutp 50
rsrcn   lvln voutn 50

* ----------------------------------------------------------------------------
* Phase generator and both slices' switches
* ----------------------------------------------------------------------------

xphase  vdd_phase vss clk phi_tp phi_tbp phi_hp phi_hbp phi_tn phi_tbn phi_hn phi_hbn
+       phi_b phi_bb                                           cacfol_pd_phases

xbootp  vdd vss voutp gatep phi_tp phi_tbp phi_hp phi_hbp      cacfol_bootstrap
xswp    voutp vholdp gatep vss                                 cacfol_switch
xholdp  vholdp botp                                            cacfol_hold_cap
xbotp   botp phi_b phi_bb vss                                  cacfol_bottom_switch
xquantp vholdp vss cap_cmim w=8.2u l=8.2u

xbootn  vdd vss voutn gaten phi_tn phi_tbn phi_hn phi_hbn      cacfol_bootstrap
xswn    voutn vholdn gaten vss                                 cacfol_switch
xholdn  vholdn botn                                            cacfol_hold_cap
xbotn   botn phi_b phi_bb vss                                  cacfol_bottom_switch
xquantn vholdn vss cap_cmim w=8.2u l=8.2u

* Estimated wiring. Each slice's phase lines take the single-ended top
* level's extracted wiring outside the bootstrap (bootstrap.sp). phi_b and
* phi_bb run to both slices, about twice the length of a phase line.
xcw_phi_tp  phi_tp  vss cparasitic c=24.8f
xcw_phi_tbp phi_tbp vss cparasitic c=10.5f
xcw_phi_hp  phi_hp  vss cparasitic c=27.7f
xcw_phi_hbp phi_hbp vss cparasitic c=7.4f
xcw_phi_tn  phi_tn  vss cparasitic c=24.8f
xcw_phi_tbn phi_tbn vss cparasitic c=10.5f
xcw_phi_hn  phi_hn  vss cparasitic c=27.7f
xcw_phi_hbn phi_hbn vss cparasitic c=7.4f
xcw_phi_b   phi_b   vss cparasitic c=50f
xcw_phi_bb  phi_bb  vss cparasitic c=50f
xcw_gatep   gatep   vss cparasitic c=9.4f
xcw_gaten   gaten   vss cparasitic c=9.4f

* ----------------------------------------------------------------------------
* Switch threshold
* ----------------------------------------------------------------------------

* A copy of the switch device at each slice's level, with 50 mV across it and
* its gate ramped by 1 V over 20 ns. The gate voltage above the source at
* which it carries 0.1 uA times W/L (46 uA) is the switch's constant-current
* threshold at that bias, corner and temperature.
vdsp    dp   lvlp 50m
vdsn    dn   lvln 50m
vgp     gp   0    pwl(0 0 {ramp} {vdd-vtop+swing} {ramp+20n} {vdd-vtop+swing+1})
vgn     gn   0    pwl(0 0 {ramp} {vdd-vtop-swing} {ramp+20n} {vdd-vtop-swing+1})
xthp    dp   gp   lvlp vss sg13_lv_nmos w=60u l=0.13u ng=12
xthn    dn   gn   lvln vss sg13_lv_nmos w=60u l=0.13u ng=12

.save v(vdd) v(clk) v(phi_b) v(phi_bb) v(gatep) v(gaten) v(lvlp) v(lvln) v(gp) v(gn)
.save v(phi_tp) v(phi_hp) v(phi_tn) v(phi_hn) i(vdsp) i(vdsn) i(vphase)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* From 0 V everywhere, because the bootstraps have floating nodes at 0 V
tran 5p 56.5n 0 5p uic

* A failed meas keeps its old value, so each starts from a value that flags
* it, and every one is checked before anything is printed.
let t_on_p    = -1
let t_on_n    = -1
let t_b_fall  = -1
let t_b_rise  = -1
let t_open_p  = -1
let t_open_n  = -1
let t_tfall_p = -1
let t_tfall_n = -1
let t_hrise_p = -1
let t_hrise_n = -1
let t_hfall_p = -1
let t_hfall_n = -1
let t_trise_p = -1
let t_trise_n = -1
let t_hlow_p  = -1
let t_hlow_n  = -1
let t_tlow_p  = -1
let t_tlow_n  = -1

* Threshold of each switch at its level
let ion = -0.1e-6 * 60 / 0.13
meas tran t_on_p when i(vdsp) = $&ion fall = 1 td = $&start
meas tran t_on_n when i(vdsn) = $&ion fall = 1 td = $&start
let found = 1
foreach time t_on_p t_on_n
  if $time < 0
    echo "Error: $time not found"
    let found = 0
  end
end
if found = 0
  quit 1
end
meas tran gate_on_p find v(gp)   at = $&t_on_p
meas tran src_on_p  find v(lvlp) at = $&t_on_p
meas tran gate_on_n find v(gn)   at = $&t_on_n
meas tran src_on_n  find v(lvln) at = $&t_on_n
let vth_p = gate_on_p - src_on_p
let vth_n = gate_on_n - src_on_n
meas tran level_p find v(lvlp) at = $&clock_fall
meas tran level_n find v(lvln) at = $&clock_fall
let open_p = level_p + vth_p
let open_n = level_n + vth_n

* Edges after the clock falls, and back at its rise
meas tran t_b_fall  when v(phi_b)  = $&half   fall = 1 td = $&clock_fall
meas tran t_open_p  when v(gatep)  = $&open_p fall = 1 td = $&clock_fall
meas tran t_open_n  when v(gaten)  = $&open_n fall = 1 td = $&clock_fall
meas tran t_b_rise  when v(phi_b)  = $&half   rise = 1 td = $&clock_fall
meas tran t_tfall_p when v(phi_tp) = $&half   fall = 1 td = $&clock_fall
meas tran t_tfall_n when v(phi_tn) = $&half   fall = 1 td = $&clock_fall
meas tran t_hrise_p when v(phi_hp) = $&half   rise = 1 td = $&clock_fall
meas tran t_hrise_n when v(phi_hn) = $&half   rise = 1 td = $&clock_fall
meas tran t_hfall_p when v(phi_hp) = $&half   fall = 1 td = $&clock_rise
meas tran t_hfall_n when v(phi_hn) = $&half   fall = 1 td = $&clock_rise
meas tran t_trise_p when v(phi_tp) = $&half   rise = 1 td = $&clock_rise
meas tran t_trise_n when v(phi_tn) = $&half   rise = 1 td = $&clock_rise
let low = 0.2 * half
meas tran t_hlow_p  when v(phi_hp) = $&low    fall = 1 td = $&clock_rise
meas tran t_hlow_n  when v(phi_hn) = $&low    fall = 1 td = $&clock_rise
meas tran t_tlow_p  when v(phi_tp) = $&low    rise = 1 td = $&clock_rise
meas tran t_tlow_n  when v(phi_tn) = $&low    rise = 1 td = $&clock_rise

foreach time t_b_fall t_b_rise t_open_p t_open_n t_tfall_p t_tfall_n t_hrise_p t_hrise_n t_hfall_p t_hfall_n t_trise_p t_trise_n t_hlow_p t_hlow_n t_tlow_p t_tlow_n
  if $time < 0
    echo "Error: $time not found"
    let found = 0
  end
end
if found = 0
  quit 1
end

* phi_b must stay high from its return to the next sample window, with
* 0.5 ns for its rising edge
let high_from = t_b_rise + 0.5n
meas tran bp_high_min min v(phi_b) from = $&high_from to = $&next_fall

* Phase generator's supply power over whole periods
meas tran iphase avg i(vphase) from = $&power_from to = $&power_to
meas tran vphase avg v(vdd)    from = $&power_from to = $&power_to

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let bp_lead_p       = 1e12 * (t_open_p - t_b_fall)
let bp_lead_n       = 1e12 * (t_open_n - t_b_fall)
let bp_return_p     = 1e12 * (t_b_rise - t_open_p)
let bp_return_n     = 1e12 * (t_b_rise - t_open_n)
let bp_lead         = min(bp_lead_p, bp_lead_n)
let bp_return       = min(bp_return_p, bp_return_n)
let bp_delay        = 1e12 * (t_b_fall - max(t_tfall_p, t_tfall_n))
let gap_track_hold  = 1e12 * min(t_hrise_p - t_tfall_p, t_hrise_n - t_tfall_n)
let gap_hold_track  = 1e12 * min(t_trise_p - t_hfall_p, t_trise_n - t_hfall_n)
let gap_low         = 1e12 * min(t_tlow_p - t_hlow_p, t_tlow_n - t_hlow_n)
let vth_p_mv        = 1e3 * vth_p
let vth_n_mv        = 1e3 * vth_n
let bp_high_min_v   = bp_high_min
let phase_power_uw  = 1e6 * iphase * vphase

echo "vth_p_mv = $&vth_p_mv"
echo "vth_n_mv = $&vth_n_mv"
echo "bp_delay_ps = $&bp_delay"
echo "bp_lead_p_ps = $&bp_lead_p"
echo "bp_lead_n_ps = $&bp_lead_n"
echo "bp_lead_ps = $&bp_lead"
echo "bp_return_p_ps = $&bp_return_p"
echo "bp_return_n_ps = $&bp_return_n"
echo "bp_return_ps = $&bp_return"
echo "bp_high_min_v = $&bp_high_min_v"
echo "gap_track_hold_ps = $&gap_track_hold"
echo "gap_hold_track_ps = $&gap_hold_track"
echo "gap_hold_track_low_ps = $&gap_low"
* a supply current of the wrong sign would read as negative power
if iphase > 0
  echo "phase_power_uw = $&phase_power_uw"
else
  echo "Error: phase generator's supply current has the wrong sign"
end
.endc
.end
