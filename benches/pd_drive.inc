* ----------------------------------------------------------------------------
* pd_drive.inc    drive of the pseudo-differential whole-circuit benches
* ----------------------------------------------------------------------------

* The including bench sets ramp, hold_at and clock_stop as for drive.inc, and
* drives srcp and srcn about the held level lvl.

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

* Both driving stages take one level from vcm through the same 20 ns filter
* as drive.inc, held from hold_at, so that the kicks of two buffers on the
* shared replica never return through the inputs.
vfreeze hold 0    pwl(0 1 {hold_at} 1 {hold_at+1n} 0)
sfreeze vcm  lvl  hold 0 freeze
clevel  lvl  0    0.2p
.model  freeze sw vt=0.5 vh=0 ron=100k roff=1e15
rsrcp   srcp vinp 50
rsrcn   srcn vinn 50

* ----------------------------------------------------------------------------
* Track-and-hold and the quantizer's load on each output
* ----------------------------------------------------------------------------

xdut    vdd vss vinp vinn vholdp vholdn clk iref vcm cacfol_pd
xquantp vholdp vss cap_cmim w=8.2u l=8.2u
xquantn vholdn vss cap_cmim w=8.2u l=8.2u

.save v(hold) v(vcm) v(vholdp) v(vholdn) v(xdut.phi_tp)
