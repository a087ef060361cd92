* ----------------------------------------------------------------------------
* cacfol_bias.spice    sink mirror bias and input level replica
* ----------------------------------------------------------------------------

.subckt cacfol_bias vdd vss iref vbn vcn vcm vbn_drive

* reference stack
* One unit of the buffer's sink, at its inversion coefficient
xmcr   iref   vcn   rtail  vss  sg13_lv_nmos w=20u    l=0.5u ng=4
xmbr   rtail  vbn   vss    vss  sg13_lv_nmos w=20u    l=0.5u ng=4

* vbn drive
* vbn and iref are separate pins, so a follower closes the reference loop in
* place of the usual gate-drain tie. Md draws 2 uA from it. The follower's
* output is its own port, joined to vbn in the core, so that the loop bench
* can open the reference loop there.
xmf    vdd    iref  vbn_drive vss  sg13_lv_nmos w=10u    l=0.5u ng=1
xmd    vbn_drive vbn_drive vss vss sg13_lv_nmos w=1u     l=0.5u ng=1

* reference loop compensation
* The follower's 2 uA puts a low pole on vbn, so the loop peaked near 100 MHz
* and the sink copied 15 x the reference noise into the buffer's band. Ci makes
* iref the dominant node and Rz adds the zero that damps the loop.
xci    iref   ciz   cap_cmim w=40u l=40u                             $ 2.4 pF
xrz    ciz    vss   vss    rppd w=1u     l=30u                       $ 7.8 kohm

* cascode gate
* Mcn runs in strong inversion at 2.7 uA. Its overdrive grows with temperature
* faster than the sink's gate voltage falls, so vcn is set low enough to leave
* the sink's cascode its room when hot, and the lower device sits near its
* saturation voltage when cold.
xmnp   pbias  vbn   vss    vss  sg13_lv_nmos w=1u     l=0.5u ng=1
xmpd   pbias  pbias vdd    vdd  sg13_lv_pmos w=4u     l=0.5u ng=1
xmps   vcn    pbias vdd    vdd  sg13_lv_pmos w=4u     l=0.5u ng=1
xmcn   vcn    vcn   vss    vss  sg13_lv_nmos w=1.5u   l=4u   ng=1

* input level replica
* Two fingers of M1 at its current density with gate and well tied, so
* vcm = vdd - Vtop - VSG1. Vtop is 12.5 uA in an rppd resistor, about 0.38 V
* at ff and 0.45 V at ss, which follows the larger VSD,sat of M2 at ss.
* The replica sink is cascoded so that its current tracks iref at every corner.
xrtop  vdd    vtop  vss    rppd w=0.5u l=66u
xmr    vcm    vcm   vtop   vcm  sg13_lv_pmos w=11.54u l=0.5u ng=2
xmcv   vcm    vcn   vtail  vss  sg13_lv_nmos w=5u     l=0.5u ng=1
xmbv   vtail  vbn   vss    vss  sg13_lv_nmos w=5u     l=0.5u ng=1

.ends cacfol_bias
