cacfol sfdr bench
* ----------------------------------------------------------------------------
* sfdr.sp    held-sample spectrum at 36.875 MHz, 80 MS/s
* ----------------------------------------------------------------------------

.include $ROOT/cells/cacfol_core.spice
.include $ROOT/cells/cacfol.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 12.5n
.param edge   = 50p
.param fin    = 36.875e6
.param amp    = 0.1

* the supply and reference ramp together so that the bootstrap sees its worst start
vdd    vdd  0   dc {vdd} pwl(0 0 50n {vdd})
iref   vdd  iref dc 50u  pwl(0 0 50n 50u)
vss    vss  0   0

vclk   clks 0   pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk   clks clk 50

* the sine's level is set to V(vcm) after the operating point
vsrc   src  0   dc 0 sin(0 {amp} {fin})
rsrc   src  vin 50

xdut   vdd vss vin vhold clk iref vcm cacfol

* quantizer input
xquant vhold vss cap_cmim w=8.2u l=8.2u

.save v(vhold) v(xdut.phi_t) v(vin) v(vcm) i(vdd)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
op
let level = v(vcm)
alter @vsrc[sin] = [ $&level 0.1 36.875e6 ]
echo "vcm_v = $&level"

* 200 ns of start-up, then 128 clock periods
tran 10p 1.8135u 0 10p
wrdata sfdr.dat v(vhold) v(xdut.phi_t)
.endc
.end
