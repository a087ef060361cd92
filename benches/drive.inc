* ----------------------------------------------------------------------------
* drive.inc    supply, clock and driving stage of whole-circuit benches
* ----------------------------------------------------------------------------

* The including bench sets ramp (supply ramp), hold_at (when the input level
* is held) and clock_stop (after which clk stays high), and drives src.

.param period = 12.5n
.param edge   = 50p

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

* the reference ramps with the supply and is drawn from vdd, so i(vdd) holds it
vdd     vdd  0    pwl(0 0 {ramp} {vdd})
iref    vdd  iref pwl(0 0 {ramp} 50u)
vss     vss  0    0

* ----------------------------------------------------------------------------
* Clock through 50 ohm
* ----------------------------------------------------------------------------

vclkp   clkp 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
bclk    clks 0    v = time < {clock_stop} ? v(clkp) : {vdd}
rclk    clks clk  50

* ----------------------------------------------------------------------------
* Input level
* ----------------------------------------------------------------------------

* The driving stage takes its level from vcm through a 20 ns filter, because
* the bootstrap leaves the whole circuit with no operating point to read it
* from. The filter opens at hold_at and holds the level, so that kicks which
* the buffer couples into the replica never return through the input. A
* 100 ns filter settled 0.4 us later, because the level loop through the
* buffer stretched it to about 135 ns.
vfreeze hold 0    pwl(0 1 {hold_at} 1 {hold_at+1n} 0)
sfreeze vcm  lvl  hold 0 freeze
clevel  lvl  0    0.2p
.model  freeze sw vt=0.5 vh=0 ron=100k roff=1e15
rsrc    src  vin  50

* ----------------------------------------------------------------------------
* Track-and-hold and its next stage
* ----------------------------------------------------------------------------

xdut    vdd vss vin vhold clk iref vcm cacfol
xquant  vhold vss cap_cmim w=8.2u l=8.2u

.save v(hold) v(vcm) v(vhold) v(xdut.phi_t)
