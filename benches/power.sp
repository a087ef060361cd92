cacfol power bench
* ----------------------------------------------------------------------------
* power.sp    mean supply power with the clock running
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param ramp       = 20n
.param hold_at    = 0.5u
.param clock_stop = 1
.param fin        = 36.875e6

bsrc   src  0    v = v(lvl) + 0.1 * sin(2 * pi * {fin} * time)
.include $ROOT/benches/drive.inc

.save i(vdd) v(vdd) v(vcm)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* The level is held at 0.5 us, then the mean over 8 periods. The start-up
* guard is left out, because the power does not depend on the last 0.1 mV
* of the input level.
tran 10p 0.65u 0 20p
meas tran isupply avg i(vdd) from=0.55u to=0.65u
meas tran vsupply avg v(vdd) from=0.55u to=0.65u

* a source current of the wrong sign would read as negative power, so none is printed
if isupply < 0
  let power = -1e3 * isupply * vsupply
  echo "power_mw = $&power"
else
  echo "error: supply current has the wrong sign"
end
.endc
.end
