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

vsrc   src  0    dc 0 sin(0 0.1 {fin})
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save i(vdd) v(vdd) v(vcm)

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
alter @vsrc[sin] = [ $&level 0.1 36.875e6 ]

* 48 periods to settle, then the mean over 16 periods
tran 10p 800n 0 10p
meas tran isupply avg i(vdd) from=600n to=800n
meas tran vsupply avg v(vdd) from=600n to=800n

* a source current of the wrong sign would read as negative power, so none is printed
if isupply < 0
  let power = -1e3 * isupply * vsupply
  echo "power_mw = $&power"
else
  echo "error: supply current has the wrong sign"
end
.endc
.end
