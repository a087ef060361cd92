cacfol settle bench
* ----------------------------------------------------------------------------
* settle.sp    held error after 0.2 V input steps
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 12.5n
.param edge   = 50p

vdd    vdd  0    pwl(0 0 20n {vdd})
iref   vdd  iref pwl(0 0 20n 50u)
vss    vss  0    0

vclk   clks 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk   clks clk  50

* steps land 3.25 ns into hold, up at 734.5 ns and down at 834.5 ns
vlevel lvl  0    dc 0
vstep  src  lvl  pwl(0 -0.1 734.5n -0.1 734.6n 0.1 834.5n 0.1 834.6n -0.1)
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(vhold) v(xdut.phi_t) v(vin) v(vcm)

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
echo "vcm_v = $&level"

tran 10p 938.5n 0 10p
wrdata settle.dat v(vhold) v(xdut.phi_t)
.endc
.end
