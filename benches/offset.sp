cacfol offset bench
* ----------------------------------------------------------------------------
* offset.sp    held output at the input level against its replica
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 12.5n
.param edge   = 50p

vdd    vdd  0    pwl(0 0 20n {vdd})
iref   vdd  iref pwl(0 0 20n 50u)
vss    vss  0    0

vclk   clks 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk   clks clk  50

* DC input at the vcm level, set after a start-up run
vsrc   src  0    dc 0
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(vhold) v(xdut.phi_t) v(vdd) v(vcm) v(xdut.xcore.xbias.vtop)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* the bootstrap leaves nodes with no DC path, so the whole circuit has no
* reliable operating point, and the input level is read after a start-up run
tran 10p 600n 0 10p
meas tran level find v(vcm) at=599n
meas tran level_early find v(vcm) at=549n
let drift = abs(level - level_early)
if drift > 0.5m
  echo "error: vcm still moving by $&drift V at the end of start-up"
  quit
end
alter vsrc dc = $&level

* the replica predicts the buffer output at V(vtop), so the held value is
* compared with it 0.5 ns before the last track phase starts
tran 10p 800n 0 10p
meas tran vsupply find v(vdd) at=790n
let half = vsupply / 2
set half = "$&half"
meas tran track_start when v(xdut.phi_t)=$half rise=last
let sample_time = track_start - 0.5n
set sample_time = "$&sample_time"
meas tran held find v(vhold) at=$sample_time
meas tran replica find v(xdut.xcore.xbias.vtop) at=$sample_time
let offset_mv = 1e3 * (held - replica)
echo "offset_mv = $&offset_mv"
.endc
.end
