cacfol trackbw bench
* ----------------------------------------------------------------------------
* trackbw.sp    track-mode bandwidth into the hold capacitor
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vdd    vdd  0    pwl(0 0 20n {vdd})
iref   vdd  iref pwl(0 0 20n 50u)
vss    vss  0    0

.param period = 12.5n
.param edge   = 50p

* 120 clock periods start the bias and charge the boost capacitor, then clk
* stays high in track. The gate switches over just after a rising edge, where
* both inputs are at vdd.
vclkp  clkp 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
bclk   clks 0    v = time < 1.50006u ? v(clkp) : {vdd}
rclk   clks clk  50

* The driving stage takes its level from vcm through a 100 ns filter, because
* the bootstrap leaves the whole circuit with no operating point to read it
* from. The filter opens at 1.45 us and holds the level, so that kicks which
* the buffer couples into the replica never return through the input.
vfreeze hold 0    pwl(0 1 1.45u 1 1.451u 0)
sfreeze vcm  lvl  hold 0 freeze
clevel  lvl  0    1p
.model  freeze sw vt=0.5 vh=0 ron=100k roff=1e15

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
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(src) v(vhold) v(vcm)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 10p 1.63u 0 10p

* mean level over 16 clock periods, twice before the level is held
meas tran level_early avg v(vcm) from=1.05u to=1.25u
meas tran level avg v(vcm) from=1.25u to=1.45u
let drift = abs(level - level_early)
if drift > 0.1m
  echo "error: vcm still moving by $&drift V when the level is held"
  quit
end
wrdata trackbw.dat v(src) v(vhold)
.endc
.end
