cacfol settle bench
* ----------------------------------------------------------------------------
* settle.sp    held error after 0.2 V input steps
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param ramp       = 20n
.param hold_at    = 0.9u
.param clock_stop = 1

* steps land 3.25 ns into hold, up at 984.5 ns and down at 1084.5 ns
blevel base 0    v = v(lvl)
vstep  src  base pwl(0 -0.1 984.5n -0.1 984.6n 0.1 1084.5n 0.1 1084.6n -0.1)
.include $ROOT/benches/drive.inc

.save v(vin) v(xdut.vout)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 10p 1188.5n 0 30p
source $ROOT/benches/guard.ngs
wrdata settle.dat v(vhold) v(xdut.phi_t)
wrdata settle_vout.dat v(xdut.vout) v(xdut.phi_t)
.endc
.end
