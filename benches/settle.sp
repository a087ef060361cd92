cacfol settle bench
* ----------------------------------------------------------------------------
* settle.sp    held error after 0.2 V input steps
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
blevel base 0    v = v(lvl)

* steps land 3.25 ns into hold, up at 1534.5 ns and down at 1634.5 ns
vstep  src  base pwl(0 -0.1 1534.5n -0.1 1534.6n 0.1 1634.5n 0.1 1634.6n -0.1)
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(vhold) v(xdut.phi_t) v(vin) v(vcm)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 10p 1738.5n 0 10p

* mean level over 16 clock periods, twice before the level is held
meas tran level_early avg v(vcm) from=1.05u to=1.25u
meas tran level avg v(vcm) from=1.25u to=1.45u
let drift = abs(level - level_early)
if drift > 0.1m
  echo "error: vcm still moving by $&drift V when the level is held"
  quit
end
echo "vcm_v = $&level"
wrdata settle.dat v(vhold) v(xdut.phi_t)
.endc
.end
