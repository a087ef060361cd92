cacfol_pd settle bench
* ----------------------------------------------------------------------------
* pd_settle.sp    differential held error after antiphase input steps
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_pd.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param ramp       = 20n
.param hold_at    = 0.9u
.param clock_stop = 1

* 0.2 V steps on each input in antiphase, 0.4 V on the difference, landing
* 3.25 ns into hold at 984.5 ns and back at 1084.5 ns
blevel base  0    v = v(lvl)
vstepp srcp  base pwl(0 -0.1 984.5n -0.1 984.6n 0.1 1084.5n 0.1 1084.6n -0.1)
vstepn srcn  base pwl(0 0.1 984.5n 0.1 984.6n -0.1 1084.5n -0.1 1084.6n 0.1)
.include $ROOT/benches/pd_drive.inc

.save v(vinp) v(vinn) v(xdut.voutp) v(xdut.voutn) v(xdut.phi_hp)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 10p 1188.5n 0 30p
source $ROOT/benches/guard.ngs
wrdata pd_settle.dat v(vholdp) v(vholdn) v(xdut.phi_tp)
* the feedthrough window opens 1 ns after phi_h rises, once the input switches are open
wrdata pd_settle_vout.dat v(xdut.voutp) v(xdut.voutn) v(xdut.phi_hp)
.endc
.end
