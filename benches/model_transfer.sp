cacfol model transfer bench
* ----------------------------------------------------------------------------
* model_transfer.sp    held samples of a sine, a sweep, tones and steps
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param ramp       = 50n
.param hold_at    = 0.9u
.param clock_stop = 1
.param fin        = 36.875e6
.param amp        = 0.1
.param span       = 0.12
.param tone       = 0.02
.param level      = 0.08
.param step       = 0.02

* segment starts
.param record_end = 2.5635u
.param sweep_at   = 2.64u
.param sweep_time = 0.4u
.param tone_at    = 3.44u
.param tone_time  = 0.44u
.param steps_at   = 4.76u

bsrc   src  0    v = v(lvl) + v(sweep) + v(tonelevel) + v(steps)
+                    + (v(sineon) * {amp} + v(toneon) * {tone}) * sin(2 * pi * {fin} * time)
.include $ROOT/benches/drive.inc

* Up to record_end the stimulus and the times are those of the sfdr bench, so
* this part stands for its transistor record. The later segments are 128 clock
* periods, which are 59 periods of the tone, from where they were without it.
vsineon sineon 0 pwl(0 1 {record_end} 1 {record_end+1n} 0)

* slow triangle over the swing, up then down, so that the delay of the held
* samples shifts the two halves of the fit equally and opposite
vsweep sweep 0 pwl(0 0 {record_end} 0 {sweep_at} {-span}
+                  {sweep_at+sweep_time} {span} {sweep_at+2*sweep_time} {-span}
+                  {tone_at+1n} 0)

* three levels of the small tone, each held for 40 ns of settling and 32 samples
vtlevel tonelevel 0 pwl(0 0 {tone_at} 0 {tone_at+1n} {-level}
+                  {tone_at+tone_time} {-level} {tone_at+tone_time+1n} 0
+                  {tone_at+2*tone_time} 0 {tone_at+2*tone_time+1n} {level}
+                  {tone_at+3*tone_time} {level} {tone_at+3*tone_time+1n} 0)
vtoneon toneon 0 pwl(0 0 {tone_at} 0 {tone_at+1n} 1 {steps_at} 1 {steps_at+1n} 0)

* two small steps, each landing 3.25 ns into a hold phase, for the settling
* time constant
vsteps steps 0 pwl(0 0 {steps_at+49.5n} 0 {steps_at+49.6n} {step}
+                  {steps_at+99.5n} {step} {steps_at+99.6n} 0)

.save v(src) v(lvl)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* At 20 ps the fitted HD3 moves by up to 2.5 dB at ff_hot against 10 ps, and
* sfdr_error_db moved from 0.98 to 1.33 dB there and from 2.19 to 2.18 dB at
* ss_cold, inside its 3 dB.
tran 10p 4.92u 0 20p
source $ROOT/benches/guard.ngs
let input = v(src) - v(lvl)
wrdata model_held.dat v(vhold) v(xdut.phi_t)
wrdata model_input.dat input v(xdut.phi_t)
.endc
.end
