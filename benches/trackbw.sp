cacfol trackbw bench
* ----------------------------------------------------------------------------
* trackbw.sp    track-mode bandwidth into the hold capacitor
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

* six clock periods charge the boost capacitor, then clk stays high in track
vclk   clks 0    pwl(0 0 0.05n {vdd} 6.25n {vdd} 6.3n 0 12.5n 0 12.55n {vdd} 18.75n {vdd}
+                    18.8n 0 25n 0 25.05n {vdd} 31.25n {vdd} 31.3n 0 37.5n 0 37.55n {vdd}
+                    43.75n {vdd} 43.8n 0 50n 0 50.05n {vdd} 56.25n {vdd} 56.3n 0 62.5n 0
+                    62.55n {vdd} 68.75n {vdd} 68.8n 0 75n 0 75.05n {vdd})
rclk   clks clk  50

* 3 mV tones on 10 MHz multiples, so that 100 ns holds whole cycles of each
vlevel t0   0    dc 0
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
op
let level = v(vcm)
alter vlevel dc = $&level

tran 10p 230n 0 10p
wrdata trackbw.dat v(src) v(vhold)
.endc
.end
