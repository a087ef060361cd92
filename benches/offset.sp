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

* The driving stage takes its level from vcm through a 100 ns filter, because
* the bootstrap leaves the whole circuit with no operating point to read it
* from. The filter opens at 1.45 us and holds the level, so that kicks which
* the buffer couples into the replica never return through the input.
vfreeze hold 0    pwl(0 1 1.45u 1 1.451u 0)
sfreeze vcm  lvl  hold 0 freeze
clevel  lvl  0    1p
.model  freeze sw vt=0.5 vh=0 ron=100k roff=1e15
bsrc   src  0    v = v(lvl)
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(vhold) v(xdut.phi_t) v(vdd) v(vcm) v(xdut.xcore.xbias.vtop)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* the replica predicts the buffer output at V(vtop), so the held value is
* compared with it 0.5 ns before the last track phase starts
tran 10p 1.7u 0 10p
meas tran vsupply find v(vdd) at=1.69u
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
