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

vdd    vdd  0    {vdd}
vss    vss  0    0

* the reference is drawn from vdd, so i(vdd) holds it
iref   vdd  iref 50u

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
op
let level = v(vcm)
alter @vsrc[sin] = [ $&level 0.1 36.875e6 ]

* 8 periods to settle, then the mean over 16 periods
tran 10p 300n 0 10p
meas tran isupply avg i(vdd) from=100n to=300n
meas tran vsupply avg v(vdd) from=100n to=300n

* a source current of the wrong sign would read as negative power, so none is printed
if isupply < 0
  let power = -1e3 * isupply * vsupply
  echo "power_mw = $&power"
else
  echo "error: supply current has the wrong sign"
end
.endc
.end
