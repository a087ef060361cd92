cacfol power bench
* ----------------------------------------------------------------------------
* power.sp    mean supply power with the clock running
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 12.5n
.param edge   = 50p
.param fin    = 36.875e6

vdd    vdd  0    pwl(0 0 20n {vdd})
vss    vss  0    0

* the reference is drawn from vdd, so i(vdd) holds it
iref   vdd  iref pwl(0 0 20n 50u)

vclk   clks 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk   clks clk  50

* The driving stage takes its level from vcm through a 100 ns filter, because
* the bootstrap leaves the whole circuit with no operating point to read it
* from. The filter opens at 0.95 us and holds the level, so that kicks which
* the buffer couples into the replica never return through the input.
vfreeze hold 0    pwl(0 1 0.95u 1 0.951u 0)
sfreeze vcm  lvl  hold 0 freeze
clevel  lvl  0    1p
.model  freeze sw vt=0.5 vh=0 ron=100k roff=1e15
bsrc   src  0    v = v(lvl) + 0.1 * sin(2 * pi * {fin} * time)
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save i(vdd) v(vdd) v(vcm)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* 80 periods to settle, then the mean over 16 periods
tran 10p 1.2u 0 10p
meas tran isupply avg i(vdd) from=1u to=1.2u
meas tran vsupply avg v(vdd) from=1u to=1.2u

* a source current of the wrong sign would read as negative power, so none is printed
if isupply < 0
  let power = -1e3 * isupply * vsupply
  echo "power_mw = $&power"
else
  echo "error: supply current has the wrong sign"
end
.endc
.end
