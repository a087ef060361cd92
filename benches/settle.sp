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

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

vclk   clks 0    pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk   clks clk  50

* steps land 3.25 ns into hold, up at 134.5 ns and down at 234.5 ns
vlevel lvl  0    dc 0
vstep  src  lvl  pwl(0 -0.1 134.5n -0.1 134.6n 0.1 234.5n 0.1 234.6n -0.1)
rsrc   src  vin  50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(vhold) v(xdut.phi_t) v(vin) v(vcm)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
let level = v(vcm)
alter vlevel dc = $&level
echo "vcm_v = $&level"

tran 10p 338.5n 0 10p
wrdata settle.dat v(vhold) v(xdut.phi_t)
.endc
.end
