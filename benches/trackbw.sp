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

* 48 clock periods start the bias and charge the boost capacitor, then clk
* stays high in track
vclk   clks 0    pwl(0 0 0.05n {vdd} 6.25n {vdd} 6.3n 0 12.5n 0 12.55n {vdd}
+                    18.75n {vdd} 18.8n 0 25n 0 25.05n {vdd} 31.25n {vdd} 31.3n 0
+                    37.5n 0 37.55n {vdd} 43.75n {vdd} 43.8n 0 50n 0 50.05n {vdd}
+                    56.25n {vdd} 56.3n 0 62.5n 0 62.55n {vdd} 68.75n {vdd} 68.8n 0
+                    75n 0 75.05n {vdd} 81.25n {vdd} 81.3n 0 87.5n 0 87.55n {vdd}
+                    93.75n {vdd} 93.8n 0 100n 0 100.05n {vdd} 106.25n {vdd} 106.3n 0
+                    112.5n 0 112.55n {vdd} 118.75n {vdd} 118.8n 0 125n 0 125.05n {vdd}
+                    131.25n {vdd} 131.3n 0 137.5n 0 137.55n {vdd} 143.75n {vdd}
+                    143.8n 0 150n 0 150.05n {vdd} 156.25n {vdd} 156.3n 0 162.5n 0
+                    162.55n {vdd} 168.75n {vdd} 168.8n 0 175n 0 175.05n {vdd}
+                    181.25n {vdd} 181.3n 0 187.5n 0 187.55n {vdd} 193.75n {vdd}
+                    193.8n 0 200n 0 200.05n {vdd} 206.25n {vdd} 206.3n 0 212.5n 0
+                    212.55n {vdd} 218.75n {vdd} 218.8n 0 225n 0 225.05n {vdd}
+                    231.25n {vdd} 231.3n 0 237.5n 0 237.55n {vdd} 243.75n {vdd}
+                    243.8n 0 250n 0 250.05n {vdd} 256.25n {vdd} 256.3n 0 262.5n 0
+                    262.55n {vdd} 268.75n {vdd} 268.8n 0 275n 0 275.05n {vdd}
+                    281.25n {vdd} 281.3n 0 287.5n 0 287.55n {vdd} 293.75n {vdd}
+                    293.8n 0 300n 0 300.05n {vdd} 306.25n {vdd} 306.3n 0 312.5n 0
+                    312.55n {vdd} 318.75n {vdd} 318.8n 0 325n 0 325.05n {vdd}
+                    331.25n {vdd} 331.3n 0 337.5n 0 337.55n {vdd} 343.75n {vdd}
+                    343.8n 0 350n 0 350.05n {vdd} 356.25n {vdd} 356.3n 0 362.5n 0
+                    362.55n {vdd} 368.75n {vdd} 368.8n 0 375n 0 375.05n {vdd}
+                    381.25n {vdd} 381.3n 0 387.5n 0 387.55n {vdd} 393.75n {vdd}
+                    393.8n 0 400n 0 400.05n {vdd} 406.25n {vdd} 406.3n 0 412.5n 0
+                    412.55n {vdd} 418.75n {vdd} 418.8n 0 425n 0 425.05n {vdd}
+                    431.25n {vdd} 431.3n 0 437.5n 0 437.55n {vdd} 443.75n {vdd}
+                    443.8n 0 450n 0 450.05n {vdd} 456.25n {vdd} 456.3n 0 462.5n 0
+                    462.55n {vdd} 468.75n {vdd} 468.8n 0 475n 0 475.05n {vdd}
+                    481.25n {vdd} 481.3n 0 487.5n 0 487.55n {vdd} 493.75n {vdd}
+                    493.8n 0 500n 0 500.05n {vdd} 506.25n {vdd} 506.3n 0 512.5n 0
+                    512.55n {vdd} 518.75n {vdd} 518.8n 0 525n 0 525.05n {vdd}
+                    531.25n {vdd} 531.3n 0 537.5n 0 537.55n {vdd} 543.75n {vdd}
+                    543.8n 0 550n 0 550.05n {vdd} 556.25n {vdd} 556.3n 0 562.5n 0
+                    562.55n {vdd} 568.75n {vdd} 568.8n 0 575n 0 575.05n {vdd}
+                    581.25n {vdd} 581.3n 0 587.5n 0 587.55n {vdd} 593.75n {vdd}
+                    593.8n 0 600n 0 600.05n {vdd})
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
alter vlevel dc = $&level

tran 10p 730n 0 10p
wrdata trackbw.dat v(src) v(vhold)
.endc
.end
