cacfol iin bench
* ----------------------------------------------------------------------------
* iin.sp    input and substrate current of the buffer
* ----------------------------------------------------------------------------

* the drawn core stands for these blocks in the sign-off list, so the bench
* brings their schematics itself
.include $ROOT/cells/cacfol_bias.spice
.include $ROOT/cells/cacfol_fvf.spice
.include $ROOT/cells/cacfol_switch.spice
.include $ROOT/cells/cacfol_hold_cap.spice

* ----------------------------------------------------------------------------
* Buffer in track with its next stage
* ----------------------------------------------------------------------------

vdd    vdd  0    {vdd}
iref   vdd  iref 50u
vss    vss  0    0

vsrc   src  0    dc 0
rsrc   src  vin  50

xbias  vdd vss iref vbn vcn vcm vbn                 cacfol_bias
xfvf   vdd vss vin vout x x vbn vcn             cacfol_fvf
xsw    vout vhold gate vss                      cacfol_switch
xhold  vhold vss                                cacfol_hold_cap
xquant vhold vss cap_cmim w=8.2u l=8.2u
bgate  gate 0    v = 0.93 * (v(vdd) + v(vout))


* wire loads of the drawn core, each net's total from its extraction
* (make extract, then layout/net_caps.py, layout of commit 2cf766b)
xcw_vout      vout      vss cparasitic c=114.7f
xcw_vhold     vhold     vss cparasitic c=29.6f
xcw_x         x         vss cparasitic c=27.2f
xcw_vbn       vbn       vss cparasitic c=88.4f
xcw_vcn       vcn       vss cparasitic c=89.9f
xcw_iref      iref      vss cparasitic c=26.6f
xcw_vcm       vcm       vss cparasitic c=6.8f

* ----------------------------------------------------------------------------
* Parasitic vertical pnp of M1's source at equal current density
* ----------------------------------------------------------------------------

* M1's p+ source is the emitter, its n-well the base and the substrate the
* collector. The MOS model already sends the whole source junction current
* into the well, so this device only gives the share that leaves as collector
* current, at the same emitter current density and temperature.
xpnp   vss  base emitter pnpMPA a=2p p=6u
vbase  base vss  0
iemit  vss  emitter dc 1n

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* each op opens a new plot, so values that cross plots are kept as variables
op
set level = "$&v(vcm)"
set area = "$&@n.xfvf.xm1.nsg13_lv_pmos[as]"
set worst_in = 0
set worst_sub = 0

* bottom, middle and top of the input swing
foreach offset -0.1 0 0.1
  let vin_dc = $level + $offset
  alter vsrc dc = $&vin_dc
  op
  let junction = abs(@n.xfvf.xm1.nsg13_lv_pmos[ijsbot] + @n.xfvf.xm1.nsg13_lv_pmos[ijssti] + @n.xfvf.xm1.nsg13_lv_pmos[ijsgat])
  let into_pin = (v(src) - v(vin)) / 50
  let emitter = junction * 2e-12 / $area
  set junction = "$&junction"
  set into_pin = "$&into_pin"
  set emitter = "$&emitter"

  alter iemit dc = $emitter
  op
  let collector = $junction * (1 - abs(i(vbase)) / $emitter)
  let corrected = $into_pin + collector
  if abs(corrected) > abs($worst_in)
    set worst_in = "$&corrected"
  end
  if collector > $worst_sub
    set worst_sub = "$&collector"
  end
end

let iin_na = 1e9 * $worst_in
let isub_na = 1e9 * $worst_sub
echo "iin_na = $&iin_na"
echo "isub_na = $&isub_na"
.endc
.end
