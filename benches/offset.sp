cacfol offset bench
* ----------------------------------------------------------------------------
* offset.sp    held output at the input level against its replica
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param ramp       = 20n
.param hold_at    = 0.9u
.param clock_stop = 1

bsrc   src  0    v = v(lvl)
.include $ROOT/benches/drive.inc

* the top level is simulated from its flat extraction, which names the
* replica's node xcore_xbias_vtop
.save v(vdd) v(vin) v(xdut.xcore_xbias_vtop)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* the replica predicts the buffer output at V(vtop), so the held value is
* compared with it 0.5 ns before the last track phase starts
tran 10p 1.15u 0 20p
source $ROOT/benches/guard.ngs
meas tran vsupply find v(vdd) at=1.14u
let half = vsupply / 2
set half = "$&half"
meas tran track_start when v(xdut.phi_t)=$half rise=last
let sample_time = track_start - 0.5n
set sample_time = "$&sample_time"
meas tran held find v(vhold) at=$sample_time
meas tran replica find v(xdut.xcore_xbias_vtop) at=$sample_time
meas tran input find v(vin) at=$sample_time
let offset_mv = 1e3 * (held - replica)
let shift_mv = 1e3 * (held - input)
echo "offset_mv = $&offset_mv"
echo "vhold_v = $&held"
echo "shift_mv = $&shift_mv"
.endc
.end
