cacfol trackbw bench
* ----------------------------------------------------------------------------
* trackbw.sp    track-mode bandwidth into the hold capacitor
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 72 clock periods start the bias and charge the boost capacitor, then clk
* stays high in track. The gate switches over just after a rising edge, where
* both inputs are at vdd.
.param ramp       = 20n
.param hold_at    = 0.9u
.param clock_stop = 0.95006u

* 3 mV tones on 10 MHz multiples, so that 100 ns holds whole cycles of each
blevel t0   0    v = v(lvl)
vt1    t1   t0   sin(0 3m 10e6)
vt2    t2   t1   sin(0 3m 50e6)
vt3    t3   t2   sin(0 3m 100e6)
vt4    t4   t3   sin(0 3m 200e6)
vt5    t5   t4   sin(0 3m 300e6)
vt6    t6   t5   sin(0 3m 400e6)
vt7    t7   t6   sin(0 3m 500e6)
vt8    t8   t7   sin(0 3m 600e6)
vt9    t9   t8   sin(0 3m 800e6)
vt10   t10  t9   sin(0 3m 1000e6)
vt11   t11  t10  sin(0 3m 1300e6)
vt12   src  t11  sin(0 3m 1600e6)
.include $ROOT/benches/drive.inc

.save v(src)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 10p 1.08u 0 20p
source $ROOT/benches/guard.ngs
wrdata trackbw.dat v(src) v(vhold)
.endc
.end
